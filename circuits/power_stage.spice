* spurcal power stage: differential cascode array with its replica
* Fingers are 5 um wide with shared diffusion, so ad/as = 0.15 um x W and pd/ps = W + 0.3 um x nf.

.subckt power_stage gp gn dp dn vcas ibias irep cal_done cal_done_n vaux vss

* common-source array, 4 x replica width
xcsp sp gp vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=45 as=45 pd=318 ps=318
xcsn sn gn vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60 ad=45 as=45 pd=318 ps=318

* cascodes, thick oxide for the 5.5 V drain peak
xcap dp vcas sp vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=45 as=45 pd=318 ps=318
xcan dn vcas sn vss sky130_fd_pr__nfet_g5v0d10v5 w=300 l=0.5 nf=60 ad=45 as=45 pd=318 ps=318

* replica, 150 um for 22 um2 of gate area
xrcs rs ibias vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 nf=30 ad=22.5 as=22.5 pd=159 ps=159
xrca irep rcg rs vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=30 ad=22.5 as=22.5 pd=159 ps=159

* replica cascode gate: series switch from vcas, shunt to vss once calibrated
* vcas is a weak node, so nothing here may draw DC current from it. The series
* pfet's gate swings from vss to vaux, which is above vcas, so it is fully off
* while the shunt holds rcg at vss.
xrser rcg swg vcas vaux sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ passes a gate node only
xrsh rcg cal_done vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ holds a gate node only
xlsn swg cal_done_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ level shift, beats the pull-up
xlsp swg vss vaux vaux sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.126 as=0.126 pd=1.44 ps=1.44 $ about 2 uA pull-up, only while calibrating

.ends power_stage
