"""Tests of the gm3 sweep measurements on known curves and stored runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gm3_sweep  # noqa: E402
from meas import MeasError  # noqa: E402

CASES = Path(__file__).parent / "cases"
WIDTH = 300e-6


# known curves

@pytest.mark.parametrize("a", [2e-3, -5e-4])
def test_cubic_gives_constant_gm3(a):
    v = np.arange(0.5, 1.0, 1e-3)
    fit = gm3_sweep.taylor_coefficients(v, a * (v - 0.3) ** 3)
    x = fit["v"] - 0.3
    assert fit["gm3"] == pytest.approx(np.full(x.size, a), rel=1e-6)
    assert fit["gm2"] == pytest.approx(3 * a * x, rel=1e-6)
    assert fit["gm1"] == pytest.approx(3 * a * x ** 2, rel=1e-6)
    assert fit["i"] == pytest.approx(a * x ** 3, rel=1e-6)


def test_crossing_of_quartic():
    # gm3 = -k (v - 0.6), so it falls through zero at 0.6 V, where i = 1.9 mA
    v = np.arange(0.3, 0.9, 5e-4)
    i = 3e-3 * v - 2e-3 * (v - 0.6) ** 4 / 4 + 1e-4
    fit = gm3_sweep.taylor_coefficients(v, i)
    assert fit["gm3"] == pytest.approx(-2e-3 * (fit["v"] - 0.6), abs=1e-9)
    assert gm3_sweep.zero_crossing(fit["i"], fit["gm3"]) == pytest.approx(1.9e-3, rel=1e-6)


def test_rising_gm3_has_no_crossing():
    v = np.arange(0.3, 0.9, 5e-4)
    i = 3e-3 * v + 2e-3 * (v - 0.6) ** 4 / 4
    fit = gm3_sweep.taylor_coefficients(v, i)
    with pytest.raises(MeasError, match="never falls from positive to negative"):
        gm3_sweep.zero_crossing(fit["i"], fit["gm3"])


def test_crossing_interpolates_between_samples():
    assert gm3_sweep.zero_crossing([1.0, 2.0, 3.0, 4.0], [3.0, 1.0, -3.0, -1.0]) == pytest.approx(2.25)


# bad inputs

def test_uneven_step_refused():
    v = np.arange(0.5, 1.0, 1e-3)
    v[50] += 2e-4
    with pytest.raises(MeasError, match="not uniform"):
        gm3_sweep.taylor_coefficients(v, v ** 3)


def test_short_sweep_refused():
    v = np.arange(0.5, 0.55, 1e-3)
    with pytest.raises(MeasError, match="fewer than the window"):
        gm3_sweep.taylor_coefficients(v, v ** 3)


def test_nan_refused():
    v = np.arange(0.5, 1.0, 1e-3)
    i = v ** 3
    i[100] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        gm3_sweep.taylor_coefficients(v, i)


# stored files

def test_sweep_file():
    sweep = gm3_sweep.read_sweep(CASES / "gm3_sweep_quartic.dat", WIDTH)
    crossing = gm3_sweep.zero_crossing(sweep["density"], sweep["gm3"])
    assert crossing == pytest.approx(2.2e-3 / WIDTH, rel=1e-5)
    assert sweep["vds"].size == sweep["density"].size


def test_garbled_sweep_file():
    with pytest.raises(MeasError, match="gm3_sweep_garbled.dat: data row 120 does not parse"):
        gm3_sweep.read_sweep(CASES / "gm3_sweep_garbled.dat", WIDTH)


def test_missing_sweep_file():
    with pytest.raises(MeasError, match="cannot read"):
        gm3_sweep.read_sweep(CASES / "gm3_sweep_absent.dat", WIDTH)


def test_bias_log():
    points = gm3_sweep.bias_points((CASES / "gm3_bias_tt.log").read_text())
    assert points["ps"][32] == pytest.approx(3.05117e-3 / 300e-6)
    assert points["drv"][55] == pytest.approx(3.43145e-3 / 80e-6)


def test_bias_log_missing_value():
    text = "\n".join(line for line in (CASES / "gm3_bias_tt.log").read_text().splitlines()
                     if not line.startswith("id_drv_n_24"))
    with pytest.raises(MeasError, match="id_drv_n_24: not printed"):
        gm3_sweep.bias_points(text)


def test_bias_log_wrong_offset():
    text = (CASES / "gm3_bias_tt.log").read_text().replace("code_drv_55 = 63", "code_drv_55 = 62")
    with pytest.raises(MeasError, match="driver code 62 at code 55, expected 63"):
        gm3_sweep.bias_points(text)
