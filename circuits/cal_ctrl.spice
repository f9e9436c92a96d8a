* Calibration controller: Icarus model of rtl/cal_ctrl.sv in d_cosim

* The bridges stand in for sky130_fd_sc_hd cells at 1.8 V. Inputs switch at
* vdd/2 after an input buffer delay, the d_cosim delay is the rest of a dfrtp
* clock-to-Q, and outputs ramp rail to rail in 100 ps, so a clk edge reaches
* the middle of an output edge about 350 ps later. Simulation time of the
* Verilog model is 1 ps.

.subckt cal_ctrl vdd vss clk rst_n cmp bias_ok cp0 cp1 cp2 cp3 cp4 cp5 cd0 cd1
+ cd2 cd3 cd4 cd5 half_en cal_done cal_err reg_sel reg_din reg_dout ti0 ti1

* Start-up reset
* Icarus misses a reset that is already low at time 0, and the logic would
* stay unknown until a clock edge came during reset. The logic therefore sees
* rst_n high for the first nanosecond and low for the next, then rst_n itself.
vboot_set boot_set vss pwl(0 {vdd} 1n {vdd} 1.01n 0)
vboot_clear boot_clear vss pwl(0 {vdd} 1n {vdd} 1.01n 0 2n 0 2.01n {vdd})
brst_boot rst_boot vss v = max(v(boot_set, vss), min(v(boot_clear, vss),
+ v(rst_n, vss)))

* Inputs
ain [%vd(clk vss) %vd(rst_boot vss) %vd(cmp vss) %vd(bias_ok vss)
+ %vd(reg_sel vss) %vd(reg_din vss)]
+ [clk_d rst_n_d cmp_d bias_ok_d reg_sel_d reg_din_d] cal_ctrl_in

* Logic
* Each Verilog vector enters the d_cosim ports MSB first.
alogic [clk_d rst_n_d cmp_d bias_ok_d reg_sel_d reg_din_d]
+ [cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d cd5_d cd4_d cd3_d cd2_d cd1_d cd0_d
+ half_en_d cal_done_d cal_err_d reg_dout_d ti1_d ti0_d] cal_ctrl_vvp

* Outputs
aout [cp0_d cp1_d cp2_d cp3_d cp4_d cp5_d cd0_d cd1_d cd2_d cd3_d cd4_d cd5_d
+ half_en_d cal_done_d cal_err_d reg_dout_d ti0_d ti1_d]
+ [%vd(cp0 vss) %vd(cp1 vss) %vd(cp2 vss) %vd(cp3 vss) %vd(cp4 vss)
+ %vd(cp5 vss) %vd(cd0 vss) %vd(cd1 vss) %vd(cd2 vss) %vd(cd3 vss)
+ %vd(cd4 vss) %vd(cd5 vss) %vd(half_en vss) %vd(cal_done vss)
+ %vd(cal_err vss) %vd(reg_dout vss) %vd(ti0 vss) %vd(ti1 vss)] cal_ctrl_out

.model cal_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=80p fall_delay=80p
.model cal_ctrl_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/cal_ctrl.vvp"] delay=200p
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends cal_ctrl
