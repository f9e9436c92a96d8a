.subckt bias_ref vdd vrf_aux vss iref vcas icmp idacp idacd
r1 vdd vss 1k
.ends
