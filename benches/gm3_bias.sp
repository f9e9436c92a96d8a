spurcal gm3 bias points: CS drain currents of both stages at held codes

* corner.spice and cells.spice are written by tools/gm3_sweep.py into the
* working folder: kit models and corner parameters, and the standard cells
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
.param code_ps=32 code_drv=40 half=1 done=1

* the logic's driver code offset, written into corner.spice by the runner
voffset offset 0 {offset}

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
let offset = 0
let drv = 0
op
let offset = v(offset)
let w_ps = @m.xdut.xps.xcsp.msky130_fd_pr__nfet_01v8[w]
let w_drv = @m.xdut.xdrv.xcsp.msky130_fd_pr__nfet_01v8[w]
echo "w_ps = $&w_ps"
echo "w_drv = $&w_drv"

foreach code 24 32 55
  let drv = $code + offset
  alterparam code_ps = $code
  alterparam code_drv = $&drv
  reset
  op
  let id_ps_p = @m.xdut.xps.xcsp.msky130_fd_pr__nfet_01v8[id]
  let id_ps_n = @m.xdut.xps.xcsn.msky130_fd_pr__nfet_01v8[id]
  let id_drv_p = @m.xdut.xdrv.xcsp.msky130_fd_pr__nfet_01v8[id]
  let id_drv_n = @m.xdut.xdrv.xcsn.msky130_fd_pr__nfet_01v8[id]
  let id_ps_bias = @m.xdut.xbdp.xcs.msky130_fd_pr__nfet_01v8[id]
  let id_drv_bias = @m.xdut.xbdd.xcs.msky130_fd_pr__nfet_01v8[id]
  let vgs_ps = v(xdut.gp)
  let vds_ps = v(xdut.xps.sp)
  let vgs_drv = v(xdut.xdrv.gp)
  let vds_drv = v(xdut.xdrv.sp)
  let vcas = v(xdut.vcas)
  echo "code_drv_$code = $&drv"
  echo "id_ps_p_$code = $&id_ps_p"
  echo "id_ps_n_$code = $&id_ps_n"
  echo "id_drv_p_$code = $&id_drv_p"
  echo "id_drv_n_$code = $&id_drv_n"
  echo "id_ps_bias_$code = $&id_ps_bias"
  echo "id_drv_bias_$code = $&id_drv_bias"
  echo "vgs_ps_$code = $&vgs_ps"
  echo "vds_ps_$code = $&vds_ps"
  echo "vgs_drv_$code = $&vgs_drv"
  echo "vds_drv_$code = $&vds_drv"
  echo "vcas_$code = $&vcas"
end
quit 0
.endc

.end
