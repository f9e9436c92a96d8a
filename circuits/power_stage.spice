* spurcal power stage: differential cascode array with its replica
* Fingers are 5 um wide with shared diffusion, so ad/as = 0.15 um x W and pd/ps = W + 0.3 um x nf.

.subckt power_stage gp gn dp dn vcas ibias irep cal_done cal_done_n vaux vss

* common-source array, 5.87 x replica width
* 440 um a side carries the peak current of 13 dBm into the 160 ohm load at a
* cascode gate near 2.0 V.
xcsp sp gp vss vss sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=66 as=66 pd=466.4 ps=466.4
xcsn sn gn vss vss sky130_fd_pr__nfet_01v8 w=440 l=0.15 nf=88 ad=66 as=66 pd=466.4 ps=466.4

* cascodes, thick oxide for the 5.5 V drain peak
xcap dp vcas sp vss sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=88 ad=66 as=66 pd=466.4 ps=466.4
xcan dn vcas sn vss sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=88 ad=66 as=66 pd=466.4 ps=466.4

* replica, 150 um for 22 um2 of gate area: 30 x iref in it puts the array at
* 10 uA/um, where the IM3 of both stages balances at 6 dB back-off
xrcs rs ibias vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22.5 as=22.5 pd=159.0 ps=159.0
xrca irep rcg rs vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=30 ad=22.5 as=22.5 pd=159.0 ps=159.0

* replica cascode gate: series switch from vcas, shunt to vss once calibrated
* vcas is a weak node, so nothing here may draw DC current from it. The series
* pfet's gate swings from vss to vaux, which is above vcas, so it is fully off
* while the shunt holds rcg at vss.
xrser rcg swg vcas vaux sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ passes a gate node only
xrsh rcg cal_done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ holds a gate node only
xlsn swg cal_done_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ level shift, beats the pull-up
xlsp swg vss vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.126 as=0.126 pd=1.44 ps=1.44 $ about 2 uA pull-up, only while calibrating

.ends power_stage
