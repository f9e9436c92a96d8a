* bias_ref: self-biased reference and iref mirrors
.subckt bias_ref vdd vrf_aux vss iref ivcas icmp idacp idacd vrf_ok

* beta multiplier
xpa pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short L keeps Vsg low at ss_cold
xpb ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches pa
xna ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 12 uA
xnb0 pg ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight copies of na, K = 8
xnb1 pg ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight copies of na, K = 8
xnb2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight copies of na, K = 8
xnb3 pg ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight copies of na, K = 8
xnb4 pg ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight copies of na, K = 8
xnb5 pg ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight copies of na, K = 8
xnb6 pg ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight copies of na, K = 8
xnb7 pg ng rs vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ eight copies of na, K = 8
xrref rs vss vss sky130_fd_pr__res_high_po w=1 l=20 $ sets 12 uA, probed for start-up

* start-up, off once ng is up
xsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, well below su3
xsu2 vdd su ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks ng from vdd
xsu3 su ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of na, holds su low

* cascode gate of the iref mirrors
xpn vcn pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of pa
xrcn vcn nq vss sky130_fd_pr__res_high_po w=1 l=80 $ about 0.3 V of main-device Vds
xnq nq nq vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode density at 12 uA

* iref mirrors, low-voltage cascode
xnmin sin iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror unit, 20 um2 for matching
xncin iref vcn sin vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide cascode, low Vdsat
xnmcmp scmp iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror unit, 20 um2 for matching
xnccmp icmp vcn scmp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide cascode, low Vdsat
xnmdp sdp iref vss vss sky130_fd_pr__nfet_01v8 w=7.84 l=1 ad=2.274 as=2.274 pd=16.26 ps=16.26 $ 0.39 of a unit for the 35 um copy, trimmed to the array current
xncdp idacp vcn sdp vss sky130_fd_pr__nfet_01v8 w=7.84 l=0.5 ad=2.274 as=2.274 pd=16.26 ps=16.26 $ cascode at the unit's density
xnmdd sdd iref vss vss sky130_fd_pr__nfet_01v8 w=2.54 l=1 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ about 0.11 x iref, sets the driver current
xncdd idacd vcn sdd vss sky130_fd_pr__nfet_01v8 w=2.54 l=0.5 ad=0.737 as=0.737 pd=5.66 ps=5.66 $ cascode at the unit's density

* vrf_aux detector
* The sensed current (vrf_aux - Vgs) / R is set against a 10 uA copy of iref,
* so the trip point is near 2.8 V. While vrf_ok is low a further 1 uA copy
* is added, which gives about 0.2 V of hysteresis.
* The sense pairs are 4/2: at 2/1 their mismatch alone gave 0.12 V of trip
* sigma, and 6 of 20 slow-cold samples never tripped below 3.0 V.
xrok vrf_aux okd vss sky130_fd_pr__res_high_po w=0.35 l=168 $ about 170 kohm, trips near 2.8 V at ss and 2.55 V at tt
xnokd okd okd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense diode
xnokm okm okd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of okd
xpokd okm okm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns the sense current up
xpokm okc okm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of pokd
xnoks sok iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, a fifth of a mirror unit
xnoksc okc vcn sok vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
xnokh sokh iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA of hysteresis
xnokhs okc okn sokh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on while vrf_ok is low
xpoki1 okn okc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnoki1 okn okc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpoki2 vrf_ok okn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnoki2 vrf_ok okn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* sink current for the cascode gate generator
xnv nvd iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ iref mirror unit, 50 uA
xnvc ivcas vdd nvd vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ keeps vrf_aux off nv
.ends bias_ref
