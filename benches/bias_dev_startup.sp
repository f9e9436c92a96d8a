spurcal bias_dev start-up: both follower loops from zero supplies, then code steps

* corner.spice and cells.spice are written by the runner into the working
* folder: kit models and corner parameters, and the standard cells
.include corner.spice
.include cells.spice
.include ../circuits/bias_ref.spice
.include ../circuits/vcas_gen.spice
.include ../circuits/idac6.spice
.include ../circuits/bias_dev.spice
.include ../circuits/driver.spice
.include ../circuits/power_stage.spice
.include ../circuits/passives.spice
.include ../circuits/gate_comp.spice

* supplies and reference
vvdd vdd 0 pwl(0 0 1u {vdd})
vvrf vrf 0 pwl(0 0 1u {vrf})
iiref 0 iref pwl(0 0 1u 50u)
riref iref 0 10meg
vhigh high 0 {vdd}
vlow low 0 0

* bias as in spurcal_core
xref vdd vrf 0 iref ivcas icmp idacp idacd vrf_ok bias_ref
xvcg ivcas vrf vdd 0 vcas vcas_ok vcas_gen
xcvcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xlcmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=3.19 as=3.48 pd=72.9 ps=83.5

* codes held from power-up: 32 with the half cell and 48; the power-stage
* code steps to 40 at 6 us, the search's step after the MSB
* From 8 us the power-stage code runs the SAR's end checks as main does: 0
* (the wait), 1 at 11 us and 63 at 11.4 us. Leaving code 1 is the largest
* step the bias line takes, and the replica must be well above its target
* by the time the comparator is read.
vb0 b0 0 pwl(0 0 11u 0 11.001u {vdd})
vb3 b3 0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0 11.4u 0 11.401u {vdd})
vb5 b5 0 pwl(0 {vdd} 8u {vdd} 8.001u 0 11.4u 0 11.401u {vdd})
vbmid bmid 0 pwl(0 0 11.4u 0 11.401u {vdd})
vbh bh 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
xdacp vdd 0 idacp b0 bmid bmid b3 bmid b5 bh dacps idac6
xdacd vdd 0 idacd low low low low high high low dacdrv idac6

* loops closed as in the top netlist
xbdp dacps dacps ibps vcas vdd 0 bias_dev w=35 nf=7 shift=3.5 load=10
xbdd dacdrv dacdrv ibdrv vcas vdd 0 bias_dev w=5 nf=1 shift=34 load=80

* both stages and the gate varactors as the gate loads, replica on as while
* calibrating, its drain held at vrf through a current probe
vdone done 0 0
vdonen donen 0 {vdd}
xdrv rf_in rf_in ddp ddn vcas ibdrv 0 driver
xps gp gn pdp pdn vcas ibps irep done donen vrf 0 power_stage
xpas ddp ddn vrf gp gn ibps pdp pdn vrf rf_out 0 passives
xgc gp gn ibps vrf 0 gate_comp
rin rf_in 0 25
rout rf_out 0 50
virep vrf irep 0

* wire loads as in the top netlist
cw_ibps ibps 0 20f
cw_ibdrv ibdrv 0 20f
cw_dacps dacps 0 20f
cw_dacdrv dacdrv 0 20f

.control
set num_threads=1
save i(virep) i(vvrf) v(dacps) v(dacdrv) v(ibps) v(ibdrv)
tran 2n 11.8u 0 5n
let irep = i(virep)
let idrv = -i(vvrf) - irep

* settling after the supply ramp, to 1 % of the value just before the step
meas tran rep_before find irep at=5.9u
meas tran drv_final find idrv at=5.9u
let rep_dev = abs(irep / rep_before - 1)
let drv_dev = abs(idrv / drv_final - 1)
* Both start from zero current, so the last fall through 1 % always exists; a
* device already in band by the end of the 1 us ramp reads 0.
meas tran rep_in_band when rep_dev=0.01 fall=last to=5.9u
meas tran drv_in_band when drv_dev=0.01 fall=last to=5.9u
let startup_rep_us = (rep_in_band - 1u) * 1e6
let startup_drv_us = (drv_in_band - 1u) * 1e6
if startup_rep_us < 0
  let startup_rep_us = 0
end
if startup_drv_us < 0
  let startup_drv_us = 0
end

* code step 32 to 40: the replica within 1 % of its new value
meas tran rep_after find irep at=7.9u
let step_dev = abs(irep / rep_after - 1)
meas tran step_in_band when step_dev=0.01 fall=last from=6u to=7.9u
let step_settle_ns = (step_in_band - 6u) * 1e9
let step_ratio = rep_after / rep_before

* end check at code 63: shortfall of the replica 150 ns after the step,
* against the settled current at 40 and the half cell scaled to 63
meas tran rep_end find irep at=11.55u
let end_short_pct = 100 * (1 - rep_end / (rep_after * 63 / 40.5))
let replica_ma = rep_before * 1e3
echo "replica_ma = $&replica_ma"
echo "startup_rep_us = $&startup_rep_us"
echo "startup_drv_us = $&startup_drv_us"
echo "step_ratio = $&step_ratio"
echo "step_settle_ns = $&step_settle_ns"
echo "end_short_pct = $&end_short_pct"
.endc
.end
