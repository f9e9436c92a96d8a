"""The SystemVerilog envelope model in Icarus, against nonlinearities with closed-form IMD3."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from meas import MeasError, envelope  # noqa: E402

CASES = Path(__file__).parent / "cases"
DENSE_DBM = np.arange(-40.0, 12.0, 0.1)


def cubic_table(path, a1, a3):
    """Table of y = a1 x + a3 |x|^2 x, which has no AM-PM when a1 and a3 are real."""
    x = envelope.volts(DENSE_DBM)
    envelope.write_table(path, DENSE_DBM, 10 * np.log10(np.abs(a1 * x + a3 * x ** 3) ** 2 / 0.1),
                         np.zeros_like(x), "cubic")


def cubic_imd3(a1, a3, tone_dbm):
    # Two equal tones of envelope amplitude A: each tone comes out as
    # (a1 + 3 a3 A^2) A and each product as a3 A^3.
    amplitude = envelope.volts(tone_dbm)
    return 20 * np.log10(abs(a3) * amplitude ** 3 / abs((a1 + 3 * a3 * amplitude ** 2) * amplitude))


def bessel(order, z):
    tau = np.linspace(0, np.pi, 20001)
    return np.trapezoid(np.cos(order * tau - z * np.sin(tau)), tau) / np.pi


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    work = tmp_path_factory.mktemp("model")
    return work


@pytest.mark.parametrize("a3", [-2.0, 2.0])
def test_cubic_imd3(binary, a3):
    table = binary / f"cubic{a3:+g}.txt"
    cubic_table(table, 10.0, a3)
    lower, upper, _ = model_bench.model_twotone(binary, table, 0.0, f"cubic{a3:+g}")
    assert lower == pytest.approx(cubic_imd3(10.0, a3, 0.0), abs=0.05)
    assert upper == pytest.approx(lower, abs=0.01)


def test_cubic_imd3_follows_level(binary):
    table = binary / "cubic_level.txt"
    cubic_table(table, 10.0, -2.0)
    low, _, _ = model_bench.model_twotone(binary, table, -6.0, "cubic_low")
    high, _, _ = model_bench.model_twotone(binary, table, 0.0, "cubic_high")
    # third order: about 2 dB more product against the tone for each dB of drive
    assert high - low == pytest.approx(cubic_imd3(10.0, -2.0, 0.0) - cubic_imd3(10.0, -2.0, -6.0), abs=0.05)
    assert 11.5 < high - low < 13.5


def test_pure_am_pm(binary):
    # phase = k r^2 with a flat gain. For two tones of amplitude A the phase
    # swings as 2 k A^2 cos(2 w t) about its mean, so the tones carry J0 and
    # J1 and the products J1 and J2 of z = 2 k A^2.
    k = 0.8
    x = envelope.volts(DENSE_DBM)
    table = binary / "ampm.txt"
    envelope.write_table(table, DENSE_DBM, DENSE_DBM + 20.0, np.degrees(k * x ** 2), "am-pm")
    tone_dbm = 0.0
    z = 2 * k * envelope.volts(tone_dbm) ** 2
    expected = 10 * np.log10((bessel(1, z) ** 2 + bessel(2, z) ** 2) / (bessel(0, z) ** 2 + bessel(1, z) ** 2))
    lower, upper, total = model_bench.model_twotone(binary, table, tone_dbm, "ampm")
    assert lower == pytest.approx(expected, abs=0.05)
    assert upper == pytest.approx(expected, abs=0.05)
    assert total == pytest.approx(tone_dbm + 20.0 + 10 * np.log10(2) + 20 * np.log10(
        np.hypot(bessel(0, z), bessel(1, z))), abs=0.02)


def test_linear_gain_and_no_products(binary):
    table = binary / "linear.txt"
    envelope.write_table(table, [-40.0, 10.0], [-20.0, 30.0], [5.0, 5.0], "linear")
    lower, upper, total = model_bench.model_twotone(binary, table, -3.0, "linear")
    assert total == pytest.approx(-3.0 + 20.0 + 10 * np.log10(2), abs=0.01)
    assert max(lower, upper) < -150


def test_drive_beyond_the_table_fails(binary):
    table = binary / "short.txt"
    envelope.write_table(table, [-40.0, -10.0], [-20.0, 10.0], [0.0, 0.0], "short")
    with pytest.raises(MeasError, match="beyond the top"):
        model_bench.model_twotone(binary, table, 0.0, "short")


@pytest.mark.parametrize("case", ["model_table_garbled.txt", "model_table_extra.txt", "model_table_order.txt",
                                  "model_table_one_row.txt", "model_table_absent.txt"])
def test_bad_table_stops_the_model(binary, case):
    with pytest.raises(MeasError, match="failed"):
        model_bench.model_twotone(binary, CASES / case, -20.0, case)
    log = (binary / f"{case}.vvp.log").read_text()
    assert "FATAL" in log and "spurcal_model" in log


def test_plusarg_names_the_table(binary):
    table = binary / "named.txt"
    envelope.write_table(table, [-40.0, 10.0], [-20.0, 30.0], [0.0, 0.0], "named")
    work = binary / "plain"
    work.mkdir()
    source = work / "tb.sv"
    source.write_text("module tb; real i, q, oi, oq;\n"
                      "spurcal_model dut(.in_i(i), .in_q(q), .out_i(oi), .out_q(oq));\n"
                      "initial begin i = 0.1; q = 0.0; #1 $display(\"out = %.6f\", oi); $finish; end\n"
                      "endmodule\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "tb.vvp"), str(ROOT / "model" / "spurcal_model.sv"),
                    str(source)], check=True)
    result = subprocess.run(["vvp", "-n", str(work / "tb.vvp"), f"+model_table={table}"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "out = 1.000000" in result.stdout
    result = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True)
    assert result.returncode != 0 and "no table" in result.stdout + result.stderr
