import numpy as np
import pytest

import meas


def test_pae_with_ngspice_signs():
    supplies = [(1.8, -10e-3), (3.3, -2e-3)]
    assert meas.dc_power(supplies) == pytest.approx(24.6e-3)
    assert meas.pae_pct(10e-3, 1e-3, supplies) == pytest.approx(100 * 9 / 24.6)


def test_idle_supply_within_tolerance():
    assert meas.pae_pct(10e-3, 1e-3, [(1.8, -10e-3), (1.2, 1e-12)]) == pytest.approx(50.0)


@pytest.mark.parametrize("supplies, message", [
    ([(1.8, 10e-3)], "check the current signs"),
    ([(1.8, -10e-3), (3.3, 2e-3)], "supply 1 absorbs"),
    ([], "no supplies"),
    ([(1.8,)], "expected \\(volts, amps\\)"),
    ([(1.8, np.nan)], "not finite"),
])
def test_bad_supplies_fail(supplies, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.pae_pct(10e-3, 1e-3, supplies)


@pytest.mark.parametrize("pout, pin, message", [
    (0, 1e-3, "pout_w: must be positive"),
    (10e-3, -1e-3, "pin_w: must not be negative"),
    (np.nan, 1e-3, "not finite"),
    ("ten", 1e-3, "not a number"),
])
def test_bad_powers_fail(pout, pin, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.pae_pct(pout, pin, [(1.8, -10e-3)])


def test_dbm_and_watts():
    assert meas.dbm(1e-3) == pytest.approx(0)
    assert meas.dbm(2e-3) == pytest.approx(3.0103, abs=1e-4)
    assert meas.watts(30) == pytest.approx(1.0)
    assert meas.watts(-10) == pytest.approx(1e-4)
    levels = np.array([-20.0, 3.0, 17.5])
    assert meas.dbm(meas.watts(levels)) == pytest.approx(levels)


@pytest.mark.parametrize("power", [0, -1e-3, np.nan, [1e-3, 0]])
def test_dbm_of_non_positive_fails(power):
    with pytest.raises(meas.MeasError, match="positive and finite"):
        meas.dbm(power)


def test_watts_of_nan_fails():
    with pytest.raises(meas.MeasError, match="finite"):
        meas.watts([0, np.nan])


def test_sine_power():
    assert meas.sine_power(1.0, 50) == pytest.approx(0.01)
    assert meas.sine_power(0.6 + 0.8j, 50) == pytest.approx(0.01)
    assert meas.sine_power(-2.0, 100) == pytest.approx(0.02)
    with pytest.raises(meas.MeasError, match="r_ohm"):
        meas.sine_power(1.0, 0)
