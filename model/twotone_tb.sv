`timescale 1ns / 1fs

// Two equal tones through spurcal_model, at +-SPACING/2 about the carrier.
// One period of SPACING/2 (40 ns) is logged as "t in_i in_q out_i out_q",
// t in seconds, followed by the over-range and sample counts.
module twotone_tb;
  parameter real SPACING = 50e6;
  parameter integer SAMPLES = 4096;

  localparam real PI = 3.14159265358979323846;

  real in_i, in_q, out_i, out_q;
  real tone_dbm, amplitude, offset, step, t;
  string log_path;
  integer file;

  spurcal_model dut (.in_i(in_i), .in_q(in_q), .out_i(out_i), .out_q(out_q));

  initial begin
    if (!$value$plusargs("tone_dbm=%f", tone_dbm))
      $fatal(1, "twotone_tb: no +tone_dbm, the available input power of each tone");
    if (!$value$plusargs("log=%s", log_path))
      $fatal(1, "twotone_tb: no +log file");
    file = $fopen(log_path, "w");
    if (file == 0)
      $fatal(1, "twotone_tb: cannot write %s", log_path);

    amplitude = dut.dbm_to_volts(tone_dbm);
    offset = SPACING / 2.0;
    step = 1.0 / offset / SAMPLES;
    wait (dut.loaded);

    // The upper tone leads the lower by a quarter turn at t = 0, so the
    // envelope has a quadrature part and both halves of the model are used.
    for (int k = 0; k < SAMPLES; k++) begin
      t = k * step;
      in_i = amplitude * ($cos(2.0 * PI * offset * t) + $cos(2.0 * PI * offset * t + PI / 2.0));
      in_q = amplitude * (-$sin(2.0 * PI * offset * t) + $sin(2.0 * PI * offset * t + PI / 2.0));
      #(step * 1e9);
      $fdisplay(file, "%.15e %.12e %.12e %.12e %.12e", t, in_i, in_q, out_i, out_q);
    end
    $fdisplay(file, "overrange = %0d", dut.overrange);
    $fdisplay(file, "samples = %0d", SAMPLES);
    $fclose(file);
    $finish;
  end
endmodule
