* comparator: replica current over M = 30 against iref
.subckt comparator vdd vrf_aux vss irep icmp cmp

* thick pfet mirror on irep, 30 units, low-voltage cascode
xpm0 sm0 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc0 irep vbt sm0 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm1 sm1 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc1 irep vbt sm1 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm2 sm2 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc2 irep vbt sm2 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm3 sm3 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc3 irep vbt sm3 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm4 sm4 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc4 irep vbt sm4 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm5 sm5 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc5 irep vbt sm5 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm6 sm6 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc6 irep vbt sm6 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm7 sm7 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc7 irep vbt sm7 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm8 sm8 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc8 irep vbt sm8 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm9 sm9 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc9 irep vbt sm9 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm10 sm10 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc10 irep vbt sm10 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm11 sm11 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc11 irep vbt sm11 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm12 sm12 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc12 irep vbt sm12 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm13 sm13 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc13 irep vbt sm13 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm14 sm14 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc14 irep vbt sm14 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm15 sm15 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc15 irep vbt sm15 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm16 sm16 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc16 irep vbt sm16 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm17 sm17 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc17 irep vbt sm17 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm18 sm18 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc18 irep vbt sm18 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm19 sm19 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc19 irep vbt sm19 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm20 sm20 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc20 irep vbt sm20 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm21 sm21 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc21 irep vbt sm21 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm22 sm22 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc22 irep vbt sm22 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm23 sm23 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc23 irep vbt sm23 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm24 sm24 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc24 irep vbt sm24 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm25 sm25 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc25 irep vbt sm25 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm26 sm26 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc26 irep vbt sm26 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm27 sm27 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc27 irep vbt sm27 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm28 sm28 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc28 irep vbt sm28 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpm29 sm29 irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ mirror unit, irep above 1.5 V at 2 mA
xpc29 irep vbt sm29 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xpmo so irep vrf_aux vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ output unit, 50 um2
xpco so2 vbt so vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
* The second cascode holds so2 near irep, so pco sees the Vsd of the input
* cascodes and the 1:30 ratio does not drift with the 1.4 V drop down to y.
xpco2 y vf so2 vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ cascode unit
xnf vrf_aux irep vf vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, gate only on irep

* protection cascode and thin diode
xnt y vg x vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ triode at 50 uA, clamps x
xrg1 vrf_aux vg vss sky130_fd_pr__res_high_po w=0.35 l=80 $ vg near 2.5 V at 10 uA
xrg2 vg vss vss sky130_fd_pr__res_high_po w=0.35 l=250 $ lower leg of the divider
xn1_0 sn1_0 x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, x below 0.7 V at ss_cold
xnc1_0 x vbn sn1_0 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, long for output resistance
xn1_1 sn1_1 x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, x below 0.7 V at ss_cold
xnc1_1 x vbn sn1_1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, long for output resistance
xn1_2 sn1_2 x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, x below 0.7 V at ss_cold
xnc1_2 x vbn sn1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, long for output resistance
xn1_3 sn1_3 x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, x below 0.7 V at ss_cold
xnc1_3 x vbn sn1_3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, long for output resistance

* nfet copy into the decision node
xn2_0 sn2_0 x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches n1
xnc2_0 dec vbn sn2_0 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches nc1
xn2_1 sn2_1 x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches n1
xnc2_1 dec vbn sn2_1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches nc1
xn2_2 sn2_2 x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches n1
xnc2_2 dec vbn sn2_2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches nc1
xn2_3 sn2_3 x vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches n1
xnc2_3 dec vbn sn2_3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches nc1

* pfet diode at icmp and its copy into the decision node
xp1_0 sp1_0 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ short L, icmp above 0.7 V at ss_cold
xpc1_0 icmp vbp sp1_0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xp1_1 sp1_1 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ short L, icmp above 0.7 V at ss_cold
xpc1_1 icmp vbp sp1_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xp1_2 sp1_2 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ short L, icmp above 0.7 V at ss_cold
xpc1_2 icmp vbp sp1_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xp1_3 sp1_3 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ short L, icmp above 0.7 V at ss_cold
xpc1_3 icmp vbp sp1_3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
xp2_0 sp2_0 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ matches p1
xpc2_0 dec vbp sp2_0 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches pc1
xp2_1 sp2_1 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ matches p1
xpc2_1 dec vbp sp2_1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches pc1
xp2_2 sp2_2 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ matches p1
xpc2_2 dec vbp sp2_2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches pc1
xp2_3 sp2_3 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ matches p1
xpc2_3 dec vbp sp2_3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches pc1

* cascode bias, 12.5 uA per branch
xp3 sp3 icmp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ one p1 unit
xpc3 vbn vbp sp3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pc1 unit
xrbn vbn nqd vss sky130_fd_pr__res_high_po w=1 l=60 $ sets nfet main Vds
xnqc nqd vbn snq vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one nc1 unit
xnq snq nqd vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one n1 unit
* start-up of the cascode bias loop
* The loop can rest with no current, vbp at vdd and icmp pulled to vss by its
* sink, which the ss_cold power-up of the whole circuit found. This long pfet
* is off at the normal icmp level and feeds vbn only while icmp is low.
xsu vbn icmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold at long L
xn4 vbp nqd vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sink for vbp
xrbp vdd pq vss sky130_fd_pr__res_high_po w=1 l=80 $ sets pfet main Vsd
xpq vbp vbp pq vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pc1 unit
xn5 n5d nqd vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sink for vbt
xn5c vbt vdd n5d vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ keeps vrf_aux off n5
xrbt vrf_aux pt vss sky130_fd_pr__res_high_po w=1 l=120 $ sets thick main Vsd
xptq vbt vbt pt vrf_aux sky130_fd_pr__pfet_g5v0d10v5 w=12.5 l=1 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ pc density at 12.5 uA
xn7 n7d nqd vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sink for the follower
xn7c vf vdd n7d vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ keeps vrf_aux off n7

* first stage, a p1 unit that trips with dec at the icmp level
xp5 sp5 dec vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ one p1 unit
xpc5 d0 vbp sp5 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one pc1 unit
xn6 sn6 nqd vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 12.5 uA load
xnc6 d0 vbn sn6 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode for gain

* output inverters, cmp high when irep / 30 exceeds icmp
xi1p d1 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xi1n d1 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xi2p cmp d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the logic input
xi2n cmp d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic input
.ends comparator
