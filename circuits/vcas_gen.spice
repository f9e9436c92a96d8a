* spurcal vcas_gen: RF cascode gate from a thick pfet diode and a poly resistor
* Multi-finger devices have shared diffusion (ad/as = 0.15 um x W, pd/ps = W + 0.3 um x nf);
* single fingers have 0.29 um of diffusion each side.

.subckt vcas_gen ivcas vrf_aux vdd vss vcas vcas_ok

* current mirror on vrf_aux, 12.5 uA a finger
* L = 4 um keeps the mirror's output current within 1% from 3.0 to 3.6 V.
xpdio ivcas ivcas vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=12 as=12 pd=81.2 ps=81.2 $ takes the iref copy, 50 uA
xpmain1 vrep ivcas vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=12 as=12 pd=81.2 ps=81.2
xpmain2 vrep ivcas vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=12 as=12 pd=81.2 ps=81.2
xpmain3 vrep ivcas vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=12 as=12 pd=81.2 ps=81.2
xpref nref ivcas vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 12.5 uA comparator tail

* level stack, 150 uA
* The pfet diode runs at about 7 uA/um with L = 2 um. Its Vsg is highest at ss_hot and
* lowest at ff_cold, but by less than a short diode at 30 uA/um with a larger resistor:
* ff_cold sits 0.065 V below tt here against 0.095 V there, which P1dB at ff_cold needs,
* while tt stays low enough for its drain peak at 3.6 V (doc/vcas_gen.md). Its well is
* tied to its source, so it has no body effect. The short resistor trims the level.
xprd pmid pmid vrep vrep sky130_fd_pr__pfet_g5v0d10v5 w=22 l=2 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16 $ about 1.99 V at tt with the resistor
xrlev pmid vss vss sky130_fd_pr__res_high_po_1p41 l=1 $ about 300 ohm

* vrf compensation
* The iref copy from bias_ref rises about 1% from vrf 3.0 to 3.6 V. This device, gated from
* the mirror's diode node, takes a few microamperes more from vrep as vrf rises, so vcas
* falls slightly with vrf instead.
xnvrf vrep ivcas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* series resistor to the decoupled vcas
* It carries only the decoupling cap's charging current, so vrep - vcas shows how far vcas
* still has to go, with no copy of the stack to mismatch against.
xrser vrep vcas vss sky130_fd_pr__res_high_po_0p35 l=6 $ about 5 kohm, vcas settles in under 1 us

* settle comparator, okx high once vcas is within about 2% of vrep
* The vcas side is 3/2 as wide, so the pair balances with vcas about 15 mV below vrep,
* which puts the trip 0.6 to 1.8% below the final vcas.
xndio nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntail tail nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnin1 cmd vcas tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3 fingers against 2
xnin2 cmd vcas tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnin3 cmd vcas tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnin4 okx vrep tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnin5 okx vrep tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpld cmd cmd vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xplo okx cmd vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnhold okx vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 1 uA, holds okx low with no iref

* buffer on vrf_aux, so the level shifter sees a clean low
* okx cannot fall below the comparator's tail (up to 1 V), which would half turn on xnls.
xpb1 okxb okx vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb1 okxb okx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2 okhv okxb vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb2 okhv okxb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level shift to vdd and output
xnls okn okhv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate swings to vrf_aux
xpls okn vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, loses to xnls
xpi1 okb okn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 okb okn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi2 okc okb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 okc okb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi3 vcas_ok okc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni3 vcas_ok okc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vcas_gen
