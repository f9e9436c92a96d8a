* spurcal bias device: a stage's CS device, cascoded from vcas so it sits at the array's drain voltage
* Fingers are 5 um wide, as in the arrays, so both fall in the same model bin. Diffusion is shared
* (ad/as = 0.15 um x W, pd/ps = W + 0.3 um x nf).

.subckt bias_dev dac sense gate vcas vdd vss w=100 nf=20 shift=4 load=10

* CS copy and its cascode, both at the array's current density
xcs cs gate vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf={nf} ad={0.15*w} as={0.15*w} pd={w+0.3*nf} ps={w+0.3*nf}
xca dac vcas cs vss sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5 nf={nf} ad={0.15*w} as={0.15*w} pd={w+0.3*nf} ps={w+0.3*nf}

* follower from the cascode drain to the CS gate
* The DAC output on vdd and the cascode's knee leave dac a window of about
* 0.2 V at ss. A native follower alone puts dac too low and an lvt one too
* high, so the follower drops a share of the gate voltage across rsh, set
* per stage by shift (its length in um) against the load of length load.
* sense is tied to dac at the instance, which lets a testbench open the loop
* there.
xfo vdd sense fs vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2 ad=1.5 as=1.5 pd=10.6 ps=10.6 $ native, Vgs near 0.1 V
xrsh fs gate vss sky130_fd_pr__res_high_po w=1 l={shift} $ level shift, a ratio of rld
xcsh fs gate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ bypasses rsh inside the loop
xrld gate vss vss sky130_fd_pr__res_high_po w=1 l={load} $ follower load, 220 uA at 10 um

* dominant pole of the loop
xcc dac vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF

.ends bias_dev
