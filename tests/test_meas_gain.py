import pytest

import meas


def test_available_power():
    assert meas.available_power(1.0, 100) == pytest.approx(1 / 800)


def test_matched_load_is_unity_gain():
    assert meas.transducer_gain_db(1.0, 100, 0.5, 100) == pytest.approx(0.0, abs=1e-12)


def test_gain_values():
    assert meas.transducer_gain_db(1.0, 100, 1.0, 100) == pytest.approx(6.0206, abs=1e-4)
    assert meas.transducer_gain_db(0.2, 100, 2.0, 50) == pytest.approx(29.0309, abs=1e-4)
    assert meas.transducer_gain_db(1j, 100, 0.3 - 0.4j, 100) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("args, message", [
    ((0.0, 100, 0.5, 100), "zero amplitude"),
    ((1.0, 100, 0.0, 100), "zero amplitude"),
    ((1.0, 0, 0.5, 100), "rs_ohm"),
    ((1.0, 100, 0.5, -50), "r_ohm"),
    ((float("nan"), 100, 0.5, 100), "vs_peak"),
])
def test_bad_arguments_fail(args, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.transducer_gain_db(*args)
