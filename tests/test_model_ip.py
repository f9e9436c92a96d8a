"""The whole-IP model: cal_ctrl, the bias loop and the envelope in one Icarus run."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import envelope  # noqa: E402

SOURCES = [ROOT / "rtl" / "cal_ctrl.sv", ROOT / "model" / "spurcal_bias.sv", ROOT / "model" / "spurcal_model.sv",
           ROOT / "model" / "spurcal_ip.sv"]

BENCH = """\
`timescale 1ns / 1ps
module tb;
  // Icarus sees no negedge of a reset that is low from time 0.
  logic clk = 0, rst_n = 1;
  real iref = IREF, vrf_aux = 3.3, in_i = 0.01, in_q = 0.0;
  real out_i, out_q, iq_ps, iq_drv;
  logic reg_dout, cal_done, cal_err;
  logic [1:0] trim_is;
  spurcal_ip #(.TABLE("TABLE_PATH")) dut (
    .clk(clk), .rst_n(rst_n), .iref(iref), .vrf_aux(vrf_aux), .reg_sel(1'b0), .reg_din(1'b0),
    .reg_dout(reg_dout), .cal_done(cal_done), .cal_err(cal_err), .trim_is(trim_is),
    .in_i(in_i), .in_q(in_q), .out_i(out_i), .out_q(out_q), .iq_ps(iq_ps), .iq_drv(iq_drv));
  always #50 clk = ~clk;
  initial begin
    #1 rst_n = 0;
    #19 $display("before: done %b out %.6f", cal_done, out_i);
    #280 rst_n = 1;
    #CYCLES_NS;
    $display("after: done %b err %b out %.6f iq_ps %.6e iq_drv %.6e trim %0d", cal_done, cal_err, out_i,
             iq_ps, iq_drv, trim_is);
    $finish;
  end
endmodule
"""


def run(tmp_path, iref, cycles):
    table = tmp_path / "table.txt"
    # 20 dB of gain, no AM-PM
    envelope.write_table(table, [-40.0, 10.0], [-20.0, 30.0], [0.0, 0.0], "flat")
    bench = tmp_path / "tb.sv"
    bench.write_text(BENCH.replace("IREF", repr(iref)).replace("TABLE_PATH", str(table))
                     .replace("CYCLES_NS", str(cycles * 100)))
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(binary)] + [str(path) for path in SOURCES]
                   + [str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    before = re.search(r"before: done (\S) out (\S+)", result.stdout)
    after = re.search(r"after: done (\S) err (\S) out (\S+) iq_ps (\S+) iq_drv (\S+) trim (\d+)", result.stdout)
    assert before and after, result.stdout
    return before.groups(), after.groups()


def test_calibrates_then_amplifies(tmp_path):
    (done, out), after = run(tmp_path, 50e-6, 250)
    assert done == "0" and float(out) == 0.0
    done, err, out, iq_ps, iq_drv, trim = after
    assert (done, err, trim) == ("1", "0", "2")
    assert float(out) == pytest.approx(0.1, rel=1e-3)
    # N x M x iref, 8.8 mA, within half an LSB; the driver at code 35 + 8,
    # 43 units of 0.175 x iref times its gain of 10.87
    assert float(iq_ps) == pytest.approx(8.8e-3, rel=0.03)
    assert float(iq_drv) == pytest.approx(43 * 0.175 * 50e-6 * 10.87, rel=0.05)


def test_missing_reference_never_amplifies(tmp_path):
    _, after = run(tmp_path, 0.0, 4200)
    done, err, out, _, _, _ = after
    assert (done, err) == ("0", "1")
    assert float(out) == 0.0
