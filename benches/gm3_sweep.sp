spurcal gm3 sweep: one power-stage CS group under its thick-oxide cascode

* corner.spice is written by tools/gm3_sweep.py into the working folder: kit
* models, temperature and the vdd and vrf parameters of one corner. The tool
* puts the circuit's own vcas at that corner in place of the default below.
.include corner.spice
.param vcas=2.2

* CS group of one power-stage side, with its cascode
xcs d g s 0 sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=66 as=66 pd=466.4 ps=466.4
xca drain cas d 0 sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=88 ad=66 as=66 pd=466.4 ps=466.4

* bias, current measured at the CS source
vg g 0 0
vmeas s 0 0
vcas cas 0 {vcas}
vrf drain 0 {vrf}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The sweep starts at 0.2 V because below that both devices are off, the
* node between them floats and single points can fail to converge.
dc vg 0.2 1.2 0.5m
let id = i(vmeas)
let vds = v(d)
let w_cs = @m.xcs.msky130_fd_pr__nfet_01v8[w]
wrdata gm3_sweep.dat id vds
echo "w_cs = $&w_cs"
quit 0
.endc

.end
