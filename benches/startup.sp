spurcal bias_ref start-up: settling of the self-biased reference after the vdd ramp

xdut vdd vrf vss iref ivcas icmp idacp idacd vrf_ok bias_ref
xvcg ivcas vrf vdd vss vcas vcas_ok vcas_gen

* supplies
vss vss 0 0
vdd vdd 0 pwl(0 0 {ramp_us*1e-6} {vdd})
vrf vrf 0 {vrf}

* reference current from the bench, ramping with vdd
iref vdd iref pwl(0 0 {ramp_us*1e-6} 50u)
rref iref vss 5meg
cref iref vss 2p

* loads: pfet diodes as in the comparator and DACs, decoupled cascode gate
xlcmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=3.19 as=3.48 pd=72.9 ps=83.5
xlp idacp idacp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=3.19 as=3.48 pd=72.9 ps=83.5
xld idacd idacd vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=6.09 as=6.38 pd=124.2 ps=134.8
ccas vcas vss 10p

* end of the ramp, as a vector for the control block
vtend tend 0 {ramp_us*1e-6}

.tran 10n {ramp_us*1e-6 + 20e-6}

.control
set num_threads=1
run
let ir = v(xdut.rs) - v(vss)
let last = length(ir) - 1
let final = ir[last]
let tend = v(tend)[0]
if final < 0.03
  echo "startup: reference did not start, v(rs) = $&final"
  quit 1
end
let dev = abs(ir - final) / final
let t_in_band = -1
meas tran t_in_band when dev=0.02 cross=last
if t_in_band < 0
  echo "startup: settling measure failed"
  quit 1
end
let settle = (t_in_band - tend) * 1e6
if settle < 0
  let settle = 0
end
echo "settle_us = $&settle"

* cascode gate, within 1% of its final value
let vcas = v(vcas) - v(vss)
let vcas_final = vcas[last]
if vcas_final < 1
  echo "startup: vcas did not come up, v(vcas) = $&vcas_final"
  quit 1
end
let vcas_dev = abs(vcas - vcas_final) / vcas_final
let t_vcas = -1
meas tran t_vcas when vcas_dev=0.01 cross=last
if t_vcas < 0
  echo "startup: vcas settling measure failed"
  quit 1
end
let vcas_settle = (t_vcas - tend) * 1e6
if vcas_settle < 0
  let vcas_settle = 0
end
echo "vcas_settle_us = $&vcas_settle"
quit 0
.endc

.end
