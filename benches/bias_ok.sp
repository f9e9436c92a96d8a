spurcal bias_ok bench: calibration held by bias_ok, then a small 2.5 GHz tone
.include $ROOT/circuits/spurcal.spice
.include $ROOT/circuits/cal_ctrl.spice

* vdd in 1 us, the RF supplies over rf_ramp_us from reset release at 1.5 us
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdrv vrf_drv 0 pwl(0 0 1.5u 0 {1.5e-6 + rf_ramp_us*1e-6} {vrf})
vvps vrf_ps 0 pwl(0 0 1.5u 0 {1.5e-6 + rf_ramp_us*1e-6} {vrf})
vvaux vrf_aux 0 pwl(0 0 1.5u 0 {1.5e-6 + rf_ramp_us*1e-6} {vrf})

* reference current, full iref_delay_us after reset release after a 1 us
* ramp; 10 Mohm and 2 pF of its own
iiref 0 irefs pwl(0 0 {0.5e-6 + iref_delay_us*1e-6} 0 {1.5e-6 + iref_delay_us*1e-6} 50u)
riref irefs 0 10meg
ciref irefs 0 2p
viref irefs iref 0

* 10 MHz clock and reset through 100 ohm; 2 ns clock edges, as from a pad,
* since after every edge ngspice restarts its step at a tenth of the edge
* and doubles it: a half period of the wait took 15.6 time points with 300 ps
* edges and 12.6 with 2 ns ones (bias_ok at ff_cold, RF supplies over 100 us)
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 48n 100n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 1.5u 0 1.5003u {vdd})
rrst rsts rst_n 100

* tone timer: 1 V/us from cal_done, so the tone starts 0.5 us after it and
* the run stops 30 ns later, wherever bias_ok has put cal_done
btimer 0 timer i = 1u * (0.5 + 0.5*tanh(50*(v(cal_done) - {vdd/2})))
ctimer timer 0 1p
rtimer timer 0 1g

* DC-coupled 50 ohm differential source, 5 mV per side once the timer passes 0.5 V
bsp srcp 0 v = 5m * (0.5 + 0.5*tanh(500*(v(timer) - 0.5))) * sin(2*pi*2.5g*time)
bsn srcn 0 v = -5m * (0.5 + 0.5*tanh(500*(v(timer) - 0.5))) * sin(2*pi*2.5g*time)
* time-step guide: a 5 GHz tone into an RC, gated just before the tone, holds
* the step near 12 ps through it, where the bench has no fixed breakpoints
bguide guide 0 v = (0.5 + 0.5*tanh(500*(v(timer) - 0.49))) * sin(2*pi*5g*time)
rguide guide guided 1k
cguide guided 0 40f
rsp srcp rf_inp 25
rsn srcn rf_inn 25
rload rf_out 0 50

* register port idle
vsel sels 0 0
rsel sels reg_sel 100
vdin dins 0 0
rdin dins reg_din 100

xdut rf_inp rf_inn rf_out vrf_drv vrf_ps vrf_aux vdd 0 clk rst_n iref cal_done cal_err
+ reg_sel reg_din reg_dout spurcal

* a 25 ns step limit: the step still falls to 30 ps at every clock edge,
* and the 100 us ramp takes 22 % fewer points than with 5 ns
.tran 1n {(rf_ramp_us + iref_delay_us + 25)*1e-6} 0 25n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rst_n) v(cal_done) v(cal_err) v(timer) v(xdut.bias_ok) v(rf_out) v(srcp) v(srcn) i(viref) i(vvdd) i(vvdrv) i(vvps) i(vvaux) v(xdut.lp0) v(xdut.lp1) v(xdut.lp2) v(xdut.lp3) v(xdut.lp4) v(xdut.lp5)
stop when v(timer) > 0.53
run
wrdata bias_ok.dat v(rst_n) v(cal_done) v(cal_err) v(timer) v(xdut.bias_ok) v(rf_out) v(srcp) v(srcn) i(viref) i(vvdd) i(vvdrv) i(vvps) i(vvaux) v(xdut.lp0) v(xdut.lp1) v(xdut.lp2) v(xdut.lp3) v(xdut.lp4) v(xdut.lp5)
.endc
.end
