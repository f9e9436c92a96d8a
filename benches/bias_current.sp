spurcal bias current: supply currents of spurcal_core after calibration, codes held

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
.param code_ps=35 code_drv=43 half=1 done=1

* supplies and reference
vvdd vdd 0 {vdd}
vvdrv vrf_drv 0 {vrf}
vvps vrf_ps 0 {vrf}
vvaux vrf_aux 0 {vrf}
iiref 0 iref 50u
riref iref 0 10meg

* quiet 50 ohm source and load
rsp rf_inp 0 25
rsn rf_inn 0 25
rload rf_out 0 50

* codes held as logic levels
vlp0 lp0 0 {vdd*(floor(code_ps/1)-2*floor(code_ps/2))}
vlp1 lp1 0 {vdd*(floor(code_ps/2)-2*floor(code_ps/4))}
vlp2 lp2 0 {vdd*(floor(code_ps/4)-2*floor(code_ps/8))}
vlp3 lp3 0 {vdd*(floor(code_ps/8)-2*floor(code_ps/16))}
vlp4 lp4 0 {vdd*(floor(code_ps/16)-2*floor(code_ps/32))}
vlp5 lp5 0 {vdd*(floor(code_ps/32)-2*floor(code_ps/64))}
vld0 ld0 0 {vdd*(floor(code_drv/1)-2*floor(code_drv/2))}
vld1 ld1 0 {vdd*(floor(code_drv/2)-2*floor(code_drv/4))}
vld2 ld2 0 {vdd*(floor(code_drv/4)-2*floor(code_drv/8))}
vld3 ld3 0 {vdd*(floor(code_drv/8)-2*floor(code_drv/16))}
vld4 ld4 0 {vdd*(floor(code_drv/16)-2*floor(code_drv/32))}
vld5 ld5 0 {vdd*(floor(code_drv/32)-2*floor(code_drv/64))}
vlhalf lhalf 0 {vdd*half}
vldone ldone 0 {vdd*done}

xdut rf_inp rf_inn rf_out vrf_drv vrf_ps vrf_aux vdd 0 iref cmp bias_ok
+ lp0 lp1 lp2 lp3 lp4 lp5 ld0 ld1 ld2 ld3 ld4 ld5 lhalf ldone 0 vdd spurcal_core

.control
set num_threads=1
op

* supplies, mA
let i_vdd = -1000 * i(vvdd)
let i_vrf_drv = -1000 * i(vvdrv)
let i_vrf_ps = -1000 * i(vvps)
let i_vrf_aux = -1000 * i(vvaux)
echo "i_vdd_ma = $&i_vdd"
echo "i_vrf_drv_ma = $&i_vrf_drv"
echo "i_vrf_ps_ma = $&i_vrf_ps"
echo "i_vrf_aux_ma = $&i_vrf_aux"

* vdd by branch, mA
let dac_ps_in = 1000 * @m.xdut.xref.xncdp.msky130_fd_pr__nfet_01v8[id]
let dac_ps_out = 1000 * @m.xdut.xbdp.xca.msky130_fd_pr__nfet_g5v0d10v5[id]
let dac_drv_in = 1000 * @m.xdut.xref.xncdd.msky130_fd_pr__nfet_01v8[id]
let dac_drv_out = 1000 * @m.xdut.xbdd.xca.msky130_fd_pr__nfet_g5v0d10v5[id]
let follower_ps = 1000 * @m.xdut.xbdp.xfo.msky130_fd_pr__nfet_03v3_nvt[id]
let follower_drv = 1000 * @m.xdut.xbdd.xfo.msky130_fd_pr__nfet_03v3_nvt[id]
let cmp_icmp = 1000 * @m.xdut.xref.xnccmp.msky130_fd_pr__nfet_01v8[id]
let rest = i_vdd - dac_ps_in - dac_ps_out - dac_drv_in - dac_drv_out - follower_ps - follower_drv
echo "dac_ps_in_ma = $&dac_ps_in"
echo "dac_ps_out_ma = $&dac_ps_out"
echo "dac_drv_in_ma = $&dac_drv_in"
echo "dac_drv_out_ma = $&dac_drv_out"
echo "follower_ps_ma = $&follower_ps"
echo "follower_drv_ma = $&follower_drv"
echo "cmp_icmp_ma = $&cmp_icmp"
echo "rest_ma = $&rest"

* stage currents, mA
let ps_array = 1000 * (@m.xdut.xps.xcsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xps.xcsn.msky130_fd_pr__nfet_01v8[id])
let drv_stage = 1000 * (@m.xdut.xdrv.xcsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xdrv.xcsn.msky130_fd_pr__nfet_01v8[id])
let ibps = v(xdut.ibps)
let ibdrv = v(xdut.ibdrv)
let vcas = v(xdut.vcas)
echo "ps_array_ma = $&ps_array"
echo "drv_stage_ma = $&drv_stage"
echo "gate_ps = $&ibps"
echo "gate_drv = $&ibdrv"
echo "vcas = $&vcas"
quit 0
.endc

.end
