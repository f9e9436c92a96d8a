* spurcal interstage tank trim: one bit of switched MIM on both power-stage gates

* The bottom plates idle at vmid (about vdd/2) through 100 kohm, so with the
* switch off a plate swings about 0.9 V and its drain junction stays reversed.
.subckt tank_trim gp gn bit vmid vss mim=9.75 nf=4

* switched capacitance, 0.19 pF a side at mim=9.75 (2 fF/um2 at tt)
xcp gp ap sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}
xcn gn an sky130_fd_pr__cap_mim_m3_1 w={mim} l={mim}

* switches, 6 um fingers; about 16 ohm at nf=4 (Q near 20 against 0.19 pF)
xsp ap bit vss vss sky130_fd_pr__nfet_01v8 w={6*nf} l=0.15 nf={nf}
+ ad={0.87*nf} as={0.87*nf} pd={6.3*nf} ps={6.3*nf}
xsn an bit vss vss sky130_fd_pr__nfet_01v8 w={6*nf} l=0.15 nf={nf}
+ ad={0.87*nf} as={0.87*nf} pd={6.3*nf} ps={6.3*nf}

* plate bias, high enough to load neither the tank nor vmid
xrp ap vmid vss sky130_fd_pr__res_high_po_0p35 l=110
xrn an vmid vss sky130_fd_pr__res_high_po_0p35 l=110
.ends tank_trim
