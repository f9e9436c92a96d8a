`timescale 1ns / 1ps

// The whole IP for the chip's simulations: cal_ctrl as drawn, the bias loop
// of spurcal_bias and the envelope model of spurcal_model. The envelope passes only
// once cal_done is high, because the stages carry no bias before the search
// ends. iq_ps and iq_drv are the stages' quiescent currents (A) at the codes
// that the calibration found or the register port set.
module spurcal_ip #(
  parameter TABLE = ""
) (
  input  logic clk,
  input  logic rst_n,
  input  real  iref,
  input  real  vrf_aux,
  input  logic reg_sel,
  input  logic reg_din,
  output logic reg_dout,
  output logic cal_done,
  output logic cal_err,
  output logic [1:0] trim_is,
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q,
  output real  iq_ps,
  output real  iq_drv
);

  logic [5:0] code_ps, code_drv;
  logic half_en, cmp, bias_ok;
  real amp_i, amp_q;

  cal_ctrl logic_core (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .bias_ok(bias_ok),
    .code_ps(code_ps), .code_drv(code_drv), .half_en(half_en),
    .cal_done(cal_done), .cal_err(cal_err),
    .reg_sel(reg_sel), .reg_din(reg_din), .reg_dout(reg_dout), .trim_is(trim_is)
  );

  spurcal_bias bias (
    .code_ps(code_ps), .code_drv(code_drv), .half_en(half_en), .cal_done(cal_done),
    .iref(iref), .vrf_aux(vrf_aux), .cmp(cmp), .bias_ok(bias_ok),
    .iq_ps(iq_ps), .iq_drv(iq_drv)
  );

  spurcal_model #(.TABLE(TABLE)) rf (.in_i(in_i), .in_q(in_q), .out_i(amp_i), .out_q(amp_q));

  assign out_i = cal_done ? amp_i : 0.0;
  assign out_q = cal_done ? amp_q : 0.0;

endmodule
