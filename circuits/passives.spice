* spurcal lumped transformers: interstage and output balun, Q = 10 at 2.5 GHz, k = 0.7
* Each primary is two centre-tapped halves coupled at 0.9. The half-to-half coupling across
* the balun (0.682) and the interstage (0.665) gives k = 0.7 between whole windings, and the series
* loss of each half is w0 x L_diff / (2 Q), so the whole winding has Q = 10.

.subckt passives drvp drvn vrf_drv gp gn vbps psp psn vrf_ps rf_out vss

* interstage, 4 nH : 3.63 nH differential; the secondary is 0.907 of the primary so
* that the varactors of gate_comp replace the gates' fixed MIMs and the trim stays centred
lip drvp nip 1.053n
rip nip vrf_drv 3.14
lin vrf_drv nin 1.053n
rin nin drvn 3.14
lsp gp nsp 0.955n
rsp nsp vgct 2.848
lsn vgct nsn 0.955n
rsn nsn gn 2.848
kiab lip lin 0.9
kisn lsp lsn 0.9
kipp lip lsp 0.665
kipn2 lip lsn 0.665
kinp lin lsp 0.665
kinn lin lsn 0.665

* interstage damping across the power-stage gates
* The loaded Q falls to about 4, so the power stage's swing-dependent gate capacitance
* moves the phase less, and the driver works into a lower impedance.
xrdamp gp gn vss sky130_fd_pr__res_high_po w=2 l=3.5 $ 769 ohm at tt, 650 to 890 ohm over the corners

* interstage tuning, with the driver drains
xcip drvp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcin drvn vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* power-stage bias to the interstage centre tap, RC low-pass
* The gates' even-order charge puts the two-tone's 50 MHz beat on the centre tap, and that
* ripple on the gate bias lifts the lower IM3 product. 20 pF holds it to 0.4 mV (RC near 220 ns).
xrct vbps vgct vss sky130_fd_pr__res_high_po_0p35 l=10
xcct vgct vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ about 20 pF

* output balun, 4.8 nH differential primary to 1.5 nH secondary into 50 ohm
* The primary sees about 160 ohm drain to drain at 2.5 GHz, so 13 dBm needs
* about 1.5 V a side and the 5.5 V drain peak at 3.6 V leaves room.
lop psp nop 1.270n
rop nop vrf_ps 3.79
lon vrf_ps non 1.270n
ron non psn 3.79
los rf_out nos 1.5n
ros nos vss 2.36
kopn lop lon 0.9
kops lop los 0.682
kons lon los 0.682

* balun tuning
xcop psp vss sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
xcon psn vss sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
xcos rf_out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends passives
