import numpy as np
import pytest

import meas


@pytest.mark.parametrize("current", [6.3e-3, 5.7e-3])
def test_error_both_signs(current):
    assert meas.iq_error_pct(current, 4, 30, 50e-6) == pytest.approx(5.0)


def test_negative_reference():
    assert meas.iq_error_pct(-6.3e-3, 4, 30, -50e-6) == pytest.approx(5.0)


@pytest.mark.parametrize("entries", [
    [(6.3e-3, 4, 30, 50e-6), (6.06e-3, 4, 30, 50e-6)],
    [(6.06e-3, 4, 30, 50e-6), (6.3e-3, 4, 30, 50e-6)],
])
def test_worst_in_either_order(entries):
    assert meas.worst_iq_error(entries) == pytest.approx(5.0)


@pytest.mark.parametrize("args, message", [
    ((6e-3, 0, 30, 50e-6), "n_ratio: must be positive"),
    ((6e-3, 4, -30, 50e-6), "m_ratio: must be positive"),
    ((6e-3, 4, 30, 0), "iref: must not be zero"),
    ((np.nan, 4, 30, 50e-6), "i_measured"),
    ((6e-3, 4, 30, "x"), "iref: not a number"),
])
def test_bad_arguments_fail(args, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.iq_error_pct(*args)


@pytest.mark.parametrize("entries, message", [
    ([], "no entries"),
    ([(6e-3, 4, 30)], "entry 0: expected"),
    ([(6e-3, 4, 30, 50e-6), (6e-3, 4, 0, 50e-6)], "m_ratio"),
])
def test_bad_entries_fail(entries, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.worst_iq_error(entries)
