* spurcal vcas_gen: RF cascode gate from vrf_aux
.subckt vcas_gen ivcas vrf_aux vcas vss
xpv1a ivcas ivcas vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ long L, flat over vrf_aux
xpv1b ivcas ivcas vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half of the diode
xpv2 vcas ivcas vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of the sink current
xnd1 vcas vcas nd vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density near the flat-TC point
xnd2 nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches nd1
.ends vcas_gen
