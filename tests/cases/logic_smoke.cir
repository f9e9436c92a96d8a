* cal_ctrl through d_cosim with a comparator stand-in

.param vdd = 1.8
.param target = 21.5
.param period = 100n
.param t_release = 20n

.include "$ROOT/circuits/cal_ctrl.spice"

vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 100p 100p {period/2 - 100p} {period})
* Reset is released before the first clock edge, the case that needs the
* start-up reset in cal_ctrl.spice.
vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 100p} {vdd})

vsel reg_sel 0 0
vdin reg_din 0 0

xdut vdd 0 clk rst_n cmp vdd cp0 cp1 cp2 cp3 cp4 cp5 cd0 cd1 cd2 cd3 cd4 cd5
+ half_en cal_done cal_err reg_sel reg_din reg_dout ti0 ti1 cal_ctrl

* Output loads, about one buffer input each
ccp0 cp0 0 2f
ccp1 cp1 0 2f
ccp2 cp2 0 2f
ccp3 cp3 0 2f
ccp4 cp4 0 2f
ccp5 cp5 0 2f
ccd0 cd0 0 2f
ccd1 cd1 0 2f
ccd2 cd2 0 2f
ccd3 cd3 0 2f
ccd4 cd4 0 2f
ccd5 cd5 0 2f
chalf half_en 0 2f
cdone cal_done 0 2f
cerr cal_err 0 2f
cdout reg_dout 0 2f
cti0 ti0 0 2f
cti1 ti1 0 2f

* Comparator stand-in
* The replica follows the code through a 20 ns bias settling time, and the
* comparator output is a steep tanh so it never steps between timepoints.
bcode code_now 0 v = (v(cp0) + 2*v(cp1) + 4*v(cp2) + 8*v(cp3) + 16*v(cp4)
+ + 32*v(cp5)) / {vdd}
rsettle code_now replica 1k
csettle replica 0 20p
bcmp cmp 0 v = {vdd} * (0.5 + 0.5*tanh(20*(v(replica) - {target})))

* Codes read back as numbers
bps code_ps 0 v = (v(cp0) + 2*v(cp1) + 4*v(cp2) + 8*v(cp3) + 16*v(cp4)
+ + 32*v(cp5)) / {vdd}
bdrv code_drv 0 v = (v(cd0) + 2*v(cd1) + 4*v(cd2) + 8*v(cd3) + 16*v(cd4)
+ + 32*v(cd5)) / {vdd}
btrim trim 0 v = (v(ti0) + 2*v(ti1)) / {vdd}

.tran 1n 11u

* Exactly 98 clock edges after reset release, cal_done rises one clock-to-Q
* after the last of them, so an early or late finish shows in clk_to_q.
.meas tran t_edge1 when v(clk)={vdd/2} rise=1 td={t_release}
.meas tran t_edge2 when v(clk)={vdd/2} rise=2 td={t_release}
.meas tran t_edge98 when v(clk)={vdd/2} rise=98 td={t_release}
.meas tran t_done when v(cal_done)={vdd/2} rise=1
.meas tran t_done_10 when v(cal_done)={0.1*vdd} rise=1
.meas tran t_done_90 when v(cal_done)={0.9*vdd} rise=1
.meas tran period param='t_edge2 - t_edge1'
.meas tran done_delay param='t_done - t_edge1'
.meas tran clk_to_q param='t_done - t_edge98'
.meas tran done_rise param='t_done_90 - t_done_10'
.meas tran drv_before find v(code_drv) at=9.7u
.meas tran half_before find v(half_en) at=9.7u
.meas tran code_ps_final find v(code_ps) at=10.9u
.meas tran code_drv_final find v(code_drv) at=10.9u
.meas tran half_final find v(half_en) at=10.9u
.meas tran done_final find v(cal_done) at=10.9u
.meas tran err_max max v(cal_err) from=0 to=11u
.meas tran trim_first find v(trim) at=0.5u
.meas tran trim_final find v(trim) at=10.9u
.meas tran dout_max max v(reg_dout) from=0 to=11u

.control
set num_threads=1
.endc

.end
