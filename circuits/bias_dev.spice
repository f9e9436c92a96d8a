* spurcal bias device: diode-connected copy of a stage's CS device, fed by its DAC
* Fingers are 4 um wide with shared diffusion (ad/as = 0.15 um x W, pd/ps = W + 0.3 um x nf).

.subckt bias_dev ibias vss w=96 nf=24
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 nf={nf} ad={0.15*w} as={0.15*w} pd={w+0.3*nf} ps={w+0.3*nf}
.ends bias_dev
