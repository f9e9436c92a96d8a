import numpy as np
import pytest

import meas


def ramp():
    t = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    return t, v


def test_rising_and_falling_crossings():
    t, v = ramp()
    assert meas.crossing(t, v, 0.9) == pytest.approx(2.0)
    assert meas.crossing(t, v, 0.9, edge="fall") == pytest.approx(5.0)


def test_crossing_after_a_time():
    t = np.linspace(0, 4, 401)
    v = np.where((t % 2) > 1, 1.0, 0.0)
    assert meas.crossing(t, v, 0.5, after=1.5) == pytest.approx(3.005, abs=0.01)


def test_missing_crossing_fails():
    t, v = ramp()
    with pytest.raises(meas.MeasError, match="no rise"):
        meas.crossing(t, v, 2.0)
    with pytest.raises(meas.MeasError, match="edge"):
        meas.crossing(t, v, 0.9, edge="up")


def test_window_mean_on_uneven_steps():
    t = np.array([0.0, 0.1, 1.0, 3.0, 4.0])
    v = 2.0 * t
    assert meas.window_mean(t, v, 1.0, 3.0) == pytest.approx(4.0)
    assert meas.window_mean(t, -v, 0.0, 4.0) == pytest.approx(-4.0)


def test_window_outside_record_fails():
    t, v = ramp()
    with pytest.raises(meas.MeasError, match="not inside"):
        meas.window_mean(t, v, 5.0, 7.0)
    with pytest.raises(meas.MeasError, match="NaN"):
        meas.window_mean(t, np.full(5, np.nan), 1.0, 2.0)


@pytest.mark.parametrize("levels, code", [
    ([1.8, 0, 0, 0, 0, 0], 1),
    ([0, 0, 0, 0, 0, 1.8], 32),
    ([1.8, 0, 1.8, 0, 0, 1.8], 37),
])
def test_logic_code_lsb_first(levels, code):
    assert meas.logic_code(levels, 0.9) == code


def test_undecided_level_fails():
    with pytest.raises(meas.MeasError, match="too near"):
        meas.logic_code([1.8, 0.88, 0], 0.9)
