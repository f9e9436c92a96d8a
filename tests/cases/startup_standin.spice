* Stand-ins for the startup bench: the reference and vcas follow set waveforms.
* vcas starts at vv0, holds it until tv0, moves to vv1 at tv1 and to vv2 at tv2, and stays there.

.subckt bias_ref vdd vrf_aux vss iref ivcas icmp idacp idacd vrf_ok
vrs rs vss pwl(0 0 {ramp_us*1e-6} 0.1)
rivcas ivcas vss 1meg
rok vrf_ok vss 1meg
.ends bias_ref

.subckt vcas_gen ivcas vrf_aux vdd vss vcas vcas_ok
vvcas vcas vss pwl(0 {vv0} {tv0} {vv0} {tv1} {vv1} {tv2} {vv2})
rok vcas_ok vss 1meg
.ends vcas_gen

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rds d s 1meg
.ends sky130_fd_pr__pfet_01v8
