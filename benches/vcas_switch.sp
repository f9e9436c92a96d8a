spurcal vcas switch check: vcas with the replica on and off

* corner.spice and cells.spice are written by the runner into the working
* folder: kit models and corner parameters, and the standard cells
.include corner.spice
.include cells.spice
.include ../circuits/bias_ref.spice
.include ../circuits/vcas_gen.spice
.include ../circuits/idac6.spice
.include ../circuits/comparator.spice
.include ../circuits/driver.spice
.include ../circuits/power_stage.spice
.include ../circuits/bias_dev.spice
.include ../circuits/passives.spice
.include ../circuits/tank_trim.spice
.include ../circuits/gate_comp.spice
.include ../circuits/spurcal.spice
.param done=0

* supplies and reference
vvdd vdd 0 {vdd}
vvrf vrf 0 {vrf}
iiref 0 iref 50u
riref iref 0 10meg

* codes 32 and 40 held, cal_done from the parameter
vhigh high 0 {vdd}
vlow low 0 0
vdone ldone 0 {vdd*done}
xdut rf_in rf_in rf_out vrf vrf vrf vdd 0 iref cmp bias_ok
+ low low low low low high low low low high low high ldone ldone low high spurcal_core
rin rf_in 0 25
rout rf_out 0 50

.control
set num_threads=1
let vcas_low = 0
let vcas_high = 0
op
let vcas_low = v(xdut.vcas)
alterparam done = 1
reset
op
let vcas_high = v(xdut.vcas)
let shift = 100 * abs(vcas_high - vcas_low) / vcas_low
echo "vcas_done_low_v = $&vcas_low"
echo "vcas_done_high_v = $&vcas_high"
echo "vcas_shift_pct = $&shift"
echo "replica_gate_done_high_v = $&v(xdut.xps.rcg)"
.endc
.end
