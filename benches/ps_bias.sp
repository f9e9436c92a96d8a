spurcal ps_bias: power-stage array current against N times the replica held at 1.5 mA

* gate drive shared by the replica and both array sides, each through its own resistor
vg gsrc 0 dc 0.6
rgb gsrc ibias 1k
rgp gsrc gp 2k
rgn gsrc gn 2k

* cascode gate, replica drain as the comparator's mirror holds it, array drains at vrf
vvcas vcsrc 0 2.2
rvcas vcsrc vcas 1k
virep irepsrc 0 1.5
rirep irepsrc irep 10
vdp dp 0 {vrf}
vdn dn 0 {vrf}

* calibrating: cal_done low, so the replica's cascode gate follows vcas
vdone cal_done 0 0
vdonen cal_done_n 0 {vdd}
vaux vaux 0 {vrf}

xdut gp gn dp dn vcas ibias irep cal_done cal_done_n vaux 0 power_stage

.control
set num_threads=1

* bisect the gate voltage for 1.5 mA in the replica
set low = 0.2
set high = 1.4
repeat 30
  let gate = ($low + $high) / 2
  alter vg dc = $&gate
  op
  if -i(virep) > 1.5m
    set high = "$&gate"
  else
    set low = "$&gate"
  end
  destroy all
end

let gate = ($low + $high) / 2
alter vg dc = $&gate
op
let i_replica = -i(virep)
let i_array = -(i(vdp) + i(vdn))
let miss = abs(i_replica - 1.5m) / 1.5m
if miss > 1e-4
  echo "ps_bias: the search did not reach 1.5 mA in the replica (v(ibias) = $&gate V)"
  quit 1
end
if i_array < 1m
  echo "ps_bias: the array carries no current"
  quit 1
end
let n_ratio = 5.866667
let iq_error = 100 * abs(i_array - n_ratio * i_replica) / (n_ratio * i_replica)
let i_array_ma = i_array * 1e3
let v_irep = v(irep)
echo "iq_error_pct = $&iq_error"
echo "ps_array_ma = $&i_array_ma"
echo "ps_gate_v = $&gate"
echo "ps_irep_v = $&v_irep"
quit 0
.endc

.end
