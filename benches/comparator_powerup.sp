spurcal comparator power-up: bias_ref and comparator from zero supplies

* corner.spice and cells.spice are written by the runner into the working
* folder: kit models and corner parameters, and the standard cells
.include corner.spice
.include cells.spice
.include ../circuits/bias_ref.spice
.include ../circuits/vcas_gen.spice
.include ../circuits/comparator.spice

xbias vdd vrf vss iref ivcas icmp idacp idacd vrf_ok bias_ref
xvcg ivcas vrf vdd vss vcas vcas_ok vcas_gen
xcmp vdd vrf vss irep icmp cmp comparator

* supplies and reference ramp together in 1 us
vss vss 0 0
vdd vdd 0 pwl(0 0 1u {vdd})
vrf vrf 0 pwl(0 0 1u {vrf})
iiref 0 iref pwl(0 0 1u 50u)
riref iref 0 10meg

* replica stand-in: no current until 5 us, then 1.6 mA
irep irep vss pwl(0 0 5u 0 5.01u 1.6m)

* other bias_ref loads
xlp idacp idacp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=3.19 as=3.48 pd=72.9 ps=83.5
xld idacd idacd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=6.09 as=6.38 pd=124.2 ps=134.8
ccas vcas vss 10p

.control
set num_threads=1
save v(cmp) v(icmp) v(vdd) @m.xcmp.xsu.msky130_fd_pr__pfet_01v8[id]
tran 5n 8u
let isu = abs(@m.xcmp.xsu.msky130_fd_pr__pfet_01v8[id])
meas tran cmp_idle find v(cmp) at=4.9u
meas tran cmp_on find v(cmp) at=7.9u
meas tran icmp_idle find v(icmp) at=4.9u
meas tran startup_idle find isu at=4.9u
meas tran vdd_final find v(vdd) at=7.9u
let cmp_idle_frac = cmp_idle / vdd_final
let cmp_on_short_frac = 1 - cmp_on / vdd_final
let startup_idle_na = startup_idle * 1e9
echo "icmp_idle_v = $&icmp_idle"
echo "cmp_idle_frac = $&cmp_idle_frac"
echo "cmp_on_short_frac = $&cmp_on_short_frac"
echo "startup_idle_na = $&startup_idle_na"
.endc
.end
