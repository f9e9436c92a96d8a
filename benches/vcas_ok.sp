spurcal vcas_ok check: vcas and vcas_ok when the reference arrives 2 us after the supplies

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

* supplies up, reference from the bench rising 2 us late
vvdd vdd 0 {vdd}
vvrf vrf 0 {vrf}
iiref 0 iref pwl(0 0 2u 0 2.1u 50u)
riref iref 0 10meg

* codes 32 and 40 held while calibrating
vhigh high 0 {vdd}
vlow low 0 0
xdut rf_in rf_in rf_out vrf vrf vrf vdd 0 iref cmp bias_ok
+ low low low low low high low low low high low high low low low high spurcal_core
rin rf_in 0 25
rout rf_out 0 50

.tran 2n 8u

.control
set num_threads=1
save v(xdut.vcas) v(xdut.vcas_ok) v(vdd)
run

let vcas = v(xdut.vcas)
let ok = v(xdut.vcas_ok)
let last = length(vcas) - 1
let final = vcas[last]
let vdd_v = v(vdd)[last]
let half = vdd_v / 2
if final < 1
  echo "vcas_ok: vcas did not come up, final $&final V"
  quit 1
end
let dev = abs(vcas - final) / final

* every measure starts negative, so one that fails stays visible
let t_band2 = -1
let t_band1 = -1
let t_ok = -1
let ok_early = -1
let vcas_at_ok = -1
meas tran t_band2 when dev=0.02 cross=last
meas tran t_band1 when dev=0.01 cross=last
meas tran t_ok when v(xdut.vcas_ok)=$&half rise=1
if t_band2 < 0 or t_band1 < 0 or t_ok < 0
  echo "vcas_ok: a crossing measure failed"
  quit 1
end
meas tran ok_early max v(xdut.vcas_ok) from=0 to=$&t_band2
meas tran vcas_at_ok find v(xdut.vcas) at=$&t_ok
if ok_early < 0 or vcas_at_ok < 0
  echo "vcas_ok: a level measure failed"
  quit 1
end

let settle_us = (t_band1 - 2e-6) * 1e6
let lead_ns = (t_band2 - t_ok) * 1e9
let at_ok_pct = 100 * (final - vcas_at_ok) / final
let early_frac = ok_early / vdd_v
let short_frac = 1 - ok[last] / vdd_v
echo "vcas_final_v = $&final"
echo "vcas_settle_us = $&settle_us"
echo "vcas_at_ok_pct = $&at_ok_pct"
echo "vcas_ok_lead_ns = $&lead_ns"
echo "vcas_ok_early_frac = $&early_frac"
echo "vcas_ok_short_frac = $&short_frac"
quit 0
.endc
.end
