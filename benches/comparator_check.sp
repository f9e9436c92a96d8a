spurcal comparator check: decisions half an LSB either side of 30 x iref

* corner.spice is written by the runner into the working folder: kit models,
* temperature and the vdd and vrf parameters of one corner
.include corner.spice
.include ../circuits/bias_ref.spice
.include ../circuits/vcas_gen.spice
.include ../circuits/comparator.spice

xbias vdd vrf vss iref ivcas icmpb idacp idacd vrf_ok bias_ref
xvcg ivcas vrf vdd vss vcas vcas_ok vcas_gen
vmcmp icmp icmpb 0
xcmp vdd vrf vss irep icmp cmp comparator

* supplies
vss vss 0 0
vdd vdd 0 {vdd}
vrf vrf 0 {vrf}

* reference current, measured at the pin
iref vdd irefs 50u
rref irefs vss 10meg
vmref irefs iref 0

* replica: sink with 1 Mohm output resistance, measured at the pin
.param ihi=1.512m ilo=1.488m istart=1.8m
vmrep irep irx 0
irep irx vss pwl(0 {istart} 2u {istart} 2.001u {ilo} 4u {ilo} 4.001u {ihi} 6u {ihi} 6.001u {ilo})
rrep irx vss 1meg

* other bias_ref loads
xlp idacp idacp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=3.19 as=3.48 pd=72.9 ps=83.5
xld idacd idacd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=6.09 as=6.38 pd=124.2 ps=134.8
ccas vcas vss 10p

.control
set num_threads=1

* Trim the sink so that the pin current is (1 +- 0.008) x 30 x iref. Values
* are kept in variables because every analysis starts a new plot.
op
let icmp_error_pct = 100 * (i(vmcmp) / i(vmref) - 1)
let trim_hi = 30 * i(vmref) * 1.008 - (i(vmrep) - 1.8m)
let trim_lo = 30 * i(vmref) * 0.992 - (i(vmrep) - 1.8m)
let vhalf = v(vdd) / 2
set icmp_error_pct = "$&icmp_error_pct"
set trim_hi = "$&trim_hi"
set trim_lo = "$&trim_lo"
set vhalf = "$&vhalf"

* static decisions
alterparam istart = $trim_hi
reset
op
let ratio = 100 * (i(vmrep) / (30 * i(vmref)) - 1)
set ratio_hi_pct = "$&ratio"
set cmp_hi_v = "$&v(cmp)"
alterparam istart = $trim_lo
reset
op
let ratio = 100 * (i(vmrep) / (30 * i(vmref)) - 1)
set ratio_lo_pct = "$&ratio"
set cmp_lo_v = "$&v(cmp)"

* code steps: from far above to just below, just above, just below
alterparam ihi = $trim_hi
alterparam ilo = $trim_lo
alterparam istart = 1.8m
reset
tran 2n 8u
let t_fall1 = -1
let t_rise = -1
let t_fall2 = -1
meas tran t_fall1 when v(cmp)=$vhalf fall=1 from=2.001u
meas tran t_rise when v(cmp)=$vhalf rise=1 from=4.001u
meas tran t_fall2 when v(cmp)=$vhalf fall=1 from=6.001u
if t_fall1 < 0 or t_rise < 0 or t_fall2 < 0
  echo "comparator_check: a decision edge is missing"
  quit 1
end
let delay_fall_ns = (t_fall1 - 2.001u) * 1e9
let delay_rise_ns = (t_rise - 4.001u) * 1e9
let delay_fall2_ns = (t_fall2 - 6.001u) * 1e9

echo "icmp_error_pct = $icmp_error_pct"
echo "ratio_hi_pct = $ratio_hi_pct"
echo "cmp_hi_v = $cmp_hi_v"
echo "ratio_lo_pct = $ratio_lo_pct"
echo "cmp_lo_v = $cmp_lo_v"
echo "vhalf_v = $vhalf"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall2_ns = $&delay_fall2_ns"
quit 0
.endc

.end
