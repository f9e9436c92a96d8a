* gate_comp: pfet varactors across the power-stage gates, against their AM-PM
* The power stage sits at about 10 uA/um, so its gates are inverted at rest and
* the swing's low half turns them off: their mean capacitance falls as the drive
* rises, which detunes the interstage and turns the phase. Each pfet here has its
* source, drain and well at vpc, a little less than a pfet threshold above the
* gates' rest level, so it is off at rest and the swing's low half turns it on:
* its mean capacitance rises with the drive and cancels part of the fall.
.subckt gate_comp gp gn ibps vrf_aux vss

* varactors, 400 um a side: the width that gave the best two-tone at ss_hot
* among 200 and 400 um (design runs with vpc from a fixed source)
xvarp vpc gp vpc vpc sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=60 as=60 pd=424 ps=424 $ short L, the channel follows 2.5 GHz
xvarn vpc gn vpc vpc sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=60 as=60 pd=424 ps=424 $ mirror of xvarp

* vpc = ibps + 0.64 x Vsg of a pfet diode near its threshold
* ibps is the gates' rest level (no DC flows in the centre tap's resistor), and
* the diode's Vsg follows the varactors' threshold over process and temperature.
* The fraction puts vpc 0.43 to 0.45 V above the gates at tt (schematic operating point of
* this block with ibps held, design deck not kept), about 0.3 V short of a pfet threshold.
xrfeed vrf_aux top vss sky130_fd_pr__res_high_po_0p35 l=150 $ about 12 uA at tt, Vsg moves 30 to 60 mV over vrf 3.0 to 3.6 V
xpdio top ibps ibps top sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ near threshold at a few uA
xrdiv1 top vpc vss sky130_fd_pr__res_high_po_0p35 l=36 $ upper leg, 0.36 of the divider
xrdiv2 vpc ibps vss sky130_fd_pr__res_high_po_0p35 l=64 $ lower leg, 0.64
* holds vpc against the varactors' even-order charge, as the centre tap's 20 pF
* holds the gate bias against the two-tone's 50 MHz beat
xcvpc vpc vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ about 20 pF
.ends gate_comp
