spurcal bias_dev loop gain: both follower loops opened at their sense ports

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
vvdd vdd 0 {vdd}
vvrf vrf 0 {vrf}
iiref 0 iref 50u
riref iref 0 10meg
vhigh high 0 {vdd}
vlow low 0 0

* bias as in spurcal_core
xref vdd vrf 0 iref ivcas icmp idacp idacd vrf_ok bias_ref
xvcg ivcas vrf vdd 0 vcas vcas_ok vcas_gen
xcvcas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xlcmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=3.19 as=3.48 pd=72.9 ps=83.5

* codes 40 with the half cell and 48, near the calibrated codes
xdacp vdd 0 idacp low low low high low high high dacps idac6
xdacd vdd 0 idacd low low low low high high low dacdrv idac6

* loops opened at the follower gates: closed for DC through 1 GH, driven
* through 1 F in the AC runs
xbdp dacps fbp ibps vcas vdd 0 bias_dev w=35 nf=7 shift=3.5 load=10
xbdd dacdrv fbd ibdrv vcas vdd 0 bias_dev w=5 nf=1 shift=34 load=80
lbrp dacps fbp 1g
cbrp fbp injp 1
vinjp injp 0 dc 0 ac 0
lbrd dacdrv fbd 1g
cbrd fbd injd 1
vinjd injd 0 dc 0 ac 0

* both stages and the gate varactors as the gate loads, replica off as after calibration
vdone done 0 {vdd}
vdonen donen 0 0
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
op
echo "ps_dac_v = $&v(dacps)"
echo "ps_gate_v = $&v(ibps)"
echo "drv_dac_v = $&v(dacdrv)"
echo "drv_gate_v = $&v(ibdrv)"

* Loop gain T = -v(dac)/v(sense), positive at DC; the phase margin is 180
* degrees plus its phase where |T| falls through 1.
alter vinjp acmag=1
ac dec 40 1k 10g
let loop = -v(dacps)/v(fbp)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let ps_dc_gain_db = db(loop_mag[0])
meas ac ps_unity_hz when loop_mag=1 fall=1
meas ac ps_unity_phase find loop_phase at=ps_unity_hz
let ps_pm_deg = 180 + ps_unity_phase
let ps_phase_lag_deg = -ps_unity_phase
let ps_unity_mhz = ps_unity_hz / 1e6
echo "ps_dc_gain_db = $&ps_dc_gain_db"
echo "ps_unity_mhz = $&ps_unity_mhz"
echo "ps_pm_deg = $&ps_pm_deg"
echo "ps_phase_lag_deg = $&ps_phase_lag_deg"

alter vinjp acmag=0
alter vinjd acmag=1
ac dec 40 1k 10g
let loop = -v(dacdrv)/v(fbd)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let drv_dc_gain_db = db(loop_mag[0])
meas ac drv_unity_hz when loop_mag=1 fall=1
meas ac drv_unity_phase find loop_phase at=drv_unity_hz
let drv_pm_deg = 180 + drv_unity_phase
let drv_phase_lag_deg = -drv_unity_phase
let drv_unity_mhz = drv_unity_hz / 1e6
echo "drv_dc_gain_db = $&drv_dc_gain_db"
echo "drv_unity_mhz = $&drv_unity_mhz"
echo "drv_pm_deg = $&drv_pm_deg"
echo "drv_phase_lag_deg = $&drv_phase_lag_deg"
.endc
.end
