import numpy as np
import pytest

import meas


def rapp_sweep(gain_db=20.0, psat_dbm=20.0, smoothness=2.0, step=0.25):
    pin = np.arange(-40, 10 + step / 2, step)
    drive = 10 ** ((pin + gain_db - psat_dbm) / 10)
    pout = pin + gain_db - 10 / smoothness * np.log10(1 + drive**smoothness)
    return pin, pout


def test_rapp_model():
    pin, pout = rapp_sweep()
    x = (10 ** 0.2 - 1) ** 0.5
    expected_in = 20 - 20 + 10 * np.log10(x)
    p1db_out, p1db_in, gain_ss = meas.p1db(pin, pout)
    assert gain_ss == pytest.approx(20.0, abs=1e-3)
    assert p1db_in == pytest.approx(expected_in, abs=0.02)
    assert p1db_out == pytest.approx(expected_in + 19, abs=0.02)


def test_expansion_then_compression():
    pin = np.array([-20, -18, -16, -14, -12, -10, -8, -6, -4.0])
    gain = np.array([15, 15, 15.3, 15.6, 15.2, 14.5, 13.8, 14.5, 13.0])
    p1db_out, p1db_in, gain_ss = meas.p1db(pin, pin + gain)
    assert gain_ss == 15
    assert p1db_in == pytest.approx(-10 + 2 * 0.5 / 0.7)
    assert p1db_out == pytest.approx(p1db_in + 14)


def test_small_signal_gain_is_mean_of_first_two():
    pin = np.arange(4.0)
    p1db_out, p1db_in, gain_ss = meas.p1db(pin, pin + [10.0, 10.1, 9.5, 8.55])
    assert gain_ss == pytest.approx(10.05)
    assert p1db_in == pytest.approx(2 + 0.45 / 0.95)


def test_first_crossing_counts():
    pin = np.arange(8.0)
    first = meas.p1db(pin, pin + [10, 10, 9.5, 8.5, 10, 10, 8, 7])
    later = meas.p1db(pin, pin + [10, 10, 10, 10, 10, 9.5, 8.5, 7])
    assert first[1] == pytest.approx(2.5)
    assert later[1] == pytest.approx(5.5)


@pytest.mark.parametrize("pin, pout, message", [
    ([0, 2, 1, 3, 4], [10, 12, 11, 12, 12], "not strictly increasing"),
    ([0, 1, 2, 3, 4], [10, 11, 12, 12.5, 13.5], "never falls 1 dB"),
    ([0, 1, 2, 3, 4], [10, 11, np.nan, 11, 11], "NaN"),
    ([0, 1, 2, 3], [10, 11, 11], "lengths differ"),
    ([0, 1], [10, 9], "at least 3"),
    ([0, 1, 2, 3], [10, 10.5, 10, 10], "small-signal region"),
    ([], [], "empty"),
])
def test_bad_sweeps_fail(pin, pout, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.p1db(pin, pout)
