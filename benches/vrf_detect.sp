spurcal vrf_aux detector: trip points of vrf_ok rising and falling

* corner.spice and cells.spice are written by the runner into the working
* folder: kit models and corner parameters, and the standard cells
.include corner.spice
.include cells.spice
.include ../circuits/bias_ref.spice

* supplies and reference; vrf_aux ramps up and down at 20 mV/us
vvdd vdd 0 {vdd}
vaux vrf_aux 0 pwl(0 1.5 105u 3.6 210u 1.5)
iiref 0 iref 50u
riref iref 0 10meg
xref vdd vrf_aux 0 iref ivcas icmp idacp idacd vrf_ok bias_ref

* the other bias_ref loads: cascode-gate sink, comparator and DAC diodes
rivcas ivcas vdd 100k
xlcmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=3.19 as=3.48 pd=72.9 ps=83.5
xlp idacp idacp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=3.19 as=3.48 pd=72.9 ps=83.5
xld idacd idacd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=6.09 as=6.38 pd=124.2 ps=134.8

.control
set num_threads=1
* A slow transient rather than two DC sweeps, because the sweeps showed no
* hysteresis at all in the HSPICE-compatible mode that sign-off uses.
tran 20n 210u
meas tran rise_at when v(vrf_ok)=0.9 rise=1
meas tran fall_at when v(vrf_ok)=0.9 fall=1
meas tran rise_v find v(vrf_aux) at=rise_at
meas tran fall_v find v(vrf_aux) at=fall_at
let hysteresis_v = rise_v - fall_v
let rise_below_3v0 = 3.0 - rise_v
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_v = $&hysteresis_v"
echo "rise_below_3v0 = $&rise_below_3v0"
.endc
.end
