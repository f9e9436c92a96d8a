spurcal main bench: power-up, calibration, then a small 2.5 GHz tone
.include $ROOT/circuits/spurcal.spice
.include $ROOT/circuits/cal_ctrl.spice

* supplies, 1 us ramps
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdrv vrf_drv 0 pwl(0 0 1u {vrf})
vvps vrf_ps 0 pwl(0 0 1u {vrf})
vvaux vrf_aux 0 pwl(0 0 1u {vrf})

* reference current: 50 uA source with 10 Mohm and 2 pF of its own
iiref 0 irefs pwl(0 0 1u 50u)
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

* DC-coupled 50 ohm differential source, 5 mV per side from 12.11 us: the
* tanks (time constants near 1 ns) settle for 12 ns before the gain's window,
* the last 20 periods
vsp srcp 0 dc 0 sin(0 5m 2.5g 12.11u)
vsn srcn 0 dc 0 sin(0 -5m 2.5g 12.11u)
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

* time-step guide for the measured window: a 6 GHz tone into an RC from
* 12.12 us holds the step near 10 ps there, with no breakpoints of its own
* (a PWL guide's corners each cut the step, to about 3 ps)
vguide guide 0 sin(0 1 6g 12.12u)
rguide guide guided 1k
cguide guided 0 40f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rst_n) v(cal_done) v(cal_err) v(rf_out) v(srcp) v(srcn) i(viref) i(vvdd) i(vvdrv) i(vvps) i(vvaux) v(xdut.lp0) v(xdut.lp1) v(xdut.lp2) v(xdut.lp3) v(xdut.lp4) v(xdut.lp5)
* a 25 ns step limit; the step still falls to 30 ps at every clock edge
tran 1n 12.13u 0 25n
wrdata main.dat v(rst_n) v(cal_done) v(cal_err) v(rf_out) v(srcp) v(srcn) i(viref) i(vvdd) i(vvdrv) i(vvps) i(vvaux) v(xdut.lp0) v(xdut.lp1) v(xdut.lp2) v(xdut.lp3) v(xdut.lp4) v(xdut.lp5)
.endc
.end
