* spurcal top: analog core with its logic buffers, and the whole IP with cal_ctrl

.subckt spurcal rf_inp rf_inn rf_out vrf_drv vrf_ps vrf_aux vdd vss clk rst_n iref cal_done cal_err
+ reg_sel reg_din reg_dout
xcore rf_inp rf_inn rf_out vrf_drv vrf_ps vrf_aux vdd vss iref cmp bias_ok
+ lp0 lp1 lp2 lp3 lp4 lp5 ld0 ld1 ld2 ld3 ld4 ld5 lhalf cal_done lti0 lti1 spurcal_core
xlogic vdd vss clk rst_n cmp bias_ok lp0 lp1 lp2 lp3 lp4 lp5 ld0 ld1 ld2 ld3
+ ld4 ld5 lhalf cal_done cal_err reg_sel reg_din lreg_dout lti0 lti1
+ cal_ctrl

* register read-back
xbrd lreg_dout vss vss vdd vdd reg_dout sky130_fd_sc_hd__buf_2
.ends spurcal

* The RF benches drive lp*, ld*, lhalf, ldone and lt* from held logic levels in place of cal_ctrl.
.subckt spurcal_core rf_inp rf_inn rf_out vrf_drv vrf_ps vrf_aux vdd vss iref cmp
+ bias_ok lp0 lp1 lp2 lp3 lp4 lp5 ld0 ld1 ld2 ld3 ld4 ld5 lhalf ldone lt0 lt1

* bias
xref vdd vrf_aux vss iref ivcas icmp idacp idacd vrf_ok bias_ref
xvcg ivcas vrf_aux vdd vss vcas vcas_ok vcas_gen
* 20 pF: a code step of the search swings the cascode sources, and with
* less the coupled dip on vcas dropped vcas_ok at the cold corners
xcvcas vcas vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias_ok holds the calibration until vrf_aux and vcas are up
xbiasok vrf_ok vcas_ok vss vss vdd vdd bias_ok sky130_fd_sc_hd__and2_1

* logic buffers to the DAC switches
xbp0 lp0 vss vss vdd vdd bp0 sky130_fd_sc_hd__buf_2
xbp1 lp1 vss vss vdd vdd bp1 sky130_fd_sc_hd__buf_2
xbp2 lp2 vss vss vdd vdd bp2 sky130_fd_sc_hd__buf_2
xbp3 lp3 vss vss vdd vdd bp3 sky130_fd_sc_hd__buf_2
xbp4 lp4 vss vss vdd vdd bp4 sky130_fd_sc_hd__buf_2
xbp5 lp5 vss vss vdd vdd bp5 sky130_fd_sc_hd__buf_2
xbph lhalf vss vss vdd vdd bph sky130_fd_sc_hd__buf_2
xbd0 ld0 vss vss vdd vdd bd0 sky130_fd_sc_hd__buf_2
xbd1 ld1 vss vss vdd vdd bd1 sky130_fd_sc_hd__buf_2
xbd2 ld2 vss vss vdd vdd bd2 sky130_fd_sc_hd__buf_2
xbd3 ld3 vss vss vdd vdd bd3 sky130_fd_sc_hd__buf_2
xbd4 ld4 vss vss vdd vdd bd4 sky130_fd_sc_hd__buf_2
xbd5 ld5 vss vss vdd vdd bd5 sky130_fd_sc_hd__buf_2
xbdn ldone vss vss vdd vdd bdone sky130_fd_sc_hd__buf_2
xbdi bdone vss vss vdd vdd bdone_n sky130_fd_sc_hd__inv_2
xbt0 lt0 vss vss vdd vdd bt0 sky130_fd_sc_hd__buf_2
xbt1 lt1 vss vss vdd vdd bt1 sky130_fd_sc_hd__buf_2

* DACs; the driver's runs from about 0.11 x iref and has no half cell
xdacp vdd vss idacp bp0 bp1 bp2 bp3 bp4 bp5 bph dacps idac6
xdacd vdd vss idacd bd0 bd1 bd2 bd3 bd4 bd5 vss dacdrv idac6

* bias devices, mirroring 1:25 into the power-stage array and 1:32 into the driver
* Both copies are below the 10 um2 wanted for matching, to keep vdd under 1 mA.
* The power stage's mismatch only moves its code. The driver's moves its
* current, which no row holds to a few per cent.
* The power-stage follower keeps a 10 um load: its bias line also charges the
* centre tap's 20 pF, and a weaker follower failed the end check at ss_cold.
xbdp dacps dacps ibps vcas vdd vss bias_dev w=35 nf=7 shift=3.5 load=10
xbdd dacdrv dacdrv ibdrv vcas vdd vss bias_dev w=5 nf=1 shift=34 load=80

* calibration comparator
xcmp vdd vrf_aux vss irep icmp cmp comparator

* RF path
xdrv rf_inp rf_inn ddp ddn vcas ibdrv vss driver
xps gp gn pdp pdn vcas ibps irep bdone bdone_n vrf_aux vss power_stage
xpas ddp ddn vrf_drv gp gn ibps pdp pdn vrf_ps rf_out vss passives
* varactors on the power-stage gates against the stage's AM-PM
xgc gp gn ibps vrf_aux vss gate_comp

* interstage tank trim, 0.25 and 0.5 pF a side; the benches pick code 1 at tt, and code 2 is the reset value
* The switches are twice the width that their Q alone asks: with less, the loss of the
* switched MIMs pulled the most-gain pick one code low at the cap-low corner, and the
* in-band tilt there reached +1.5 dB.
xtrim0 gp gn bt0 vmid vss tank_trim mim=11.2 nf=10
xtrim1 gp gn bt1 vmid vss tank_trim mim=15.8 nf=20
xrmidh vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=110
xrmidl vmid vss vss sky130_fd_pr__res_high_po_0p35 l=110
xcmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads, 0.1 fF/um of route
cw_ibps ibps vss 20f
cw_ibdrv ibdrv vss 20f
cw_dacps dacps vss 20f
cw_dacdrv dacdrv vss 20f
cw_bias_ok bias_ok vss 10f
cw_icmp icmp vss 20f
cw_idacp idacp vss 20f
cw_idacd idacd vss 20f
cw_vcas vcas vss 50f
cw_cmp cmp vss 10f
cw_ddp ddp vss 30f
cw_ddn ddn vss 30f
* routes from the drawn power stage to the transformers and the comparator,
* which its extraction does not cover
cw_gp gp vss 30f
cw_gn gn vss 30f
cw_pdp pdp vss 30f
cw_pdn pdn vss 30f
cw_irep irep vss 20f

* supply decoupling
xcdvdd vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdrd vrf_drv vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdrp vrf_ps vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcdra vrf_aux vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
.ends spurcal_core
