* spurcal driver: differential common source with thick-oxide cascode
* Fingers are 5 um wide with shared diffusion (ad/as = 0.15 um x W, pd/ps = W + 0.3 um x nf).

.subckt driver inp inn dp dn vcas ibias vss

* input DC blocks, 2 pF
xcbp inp gp sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcbn inn gn sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* gate bias resistors, above 2 kohm to keep the source off the bias node
xrgp ibias gp vss sky130_fd_pr__res_high_po_0p35 l=3
xrgn ibias gn vss sky130_fd_pr__res_high_po_0p35 l=3

* common source, light class AB above the gm3 zero crossing
xcsp sp gp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12 as=12 pd=84.8 ps=84.8
xcsn sn gn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=12 as=12 pd=84.8 ps=84.8

* cascodes
xcap dp vcas sp vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=16 ad=12 as=12 pd=84.8 ps=84.8
xcan dn vcas sn vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=16 ad=12 as=12 pd=84.8 ps=84.8

.ends driver
