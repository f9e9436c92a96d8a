import numpy as np
import pytest

import meas


def attenuator(loss):
    return 0.0, loss, loss, 0.0


UNSTABLE = (0.9, 0.2, 5.0, 0.9)


def test_matched_attenuator():
    for loss in [0.5, 0.9, 0.1j]:
        k, delta = meas.rollett(*([s] for s in attenuator(loss)))
        a = abs(loss)
        assert k[0] == pytest.approx((1 + a**4) / (2 * a**2))
        assert delta[0] == pytest.approx(a**2)


def test_potentially_unstable():
    k, delta = meas.rollett(*([s] for s in UNSTABLE))
    assert delta[0] == pytest.approx(0.19)
    assert k[0] == pytest.approx((1 - 0.81 - 0.81 + 0.19**2) / 2)
    assert k[0] < 1


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_over_band(order):
    points = [UNSTABLE, attenuator(0.9), attenuator(0.5)]
    columns = [np.array([points[i][port] for i in order], dtype=complex) for port in range(4)]
    k_min, delta_max = meas.stability_figures([1e9, 2e9, 3e9], *columns)
    assert k_min == pytest.approx((1 - 0.81 - 0.81 + 0.19**2) / 2)
    assert delta_max == pytest.approx(0.81)


@pytest.mark.parametrize("freq, s, message", [
    ([1e9, 2e9], ([0, 0], [0.5, 0.5], [0.5, 0.5], [0, 0]), None),
    ([1e9, 2e9, 3e9], ([0, 0], [0.5, 0.5], [0.5, 0.5], [0, 0]), "lengths differ"),
    ([2e9, 1e9], ([0, 0], [0.5, 0.5], [0.5, 0.5], [0, 0]), "not strictly increasing"),
    ([1e9, 2e9], ([0, 0], [0.5, 0], [0.5, 0.5], [0, 0]), "S12\\*S21 = 0"),
    ([1e9, 2e9], ([0, np.nan], [0.5, 0.5], [0.5, 0.5], [0, 0]), "s11: contains NaN"),
    ([1e9, 2e9], ([0, 0], [0.5, 0.5], [0.5], [0, 0]), "lengths differ"),
])
def test_input_checks(freq, s, message):
    if message is None:
        assert meas.stability_figures(freq, *s) == pytest.approx((2.125, 0.25))
        return
    with pytest.raises(meas.MeasError, match=message):
        meas.stability_figures(freq, *s)


def three_port(sdd, sds, ssd, s33, scc=0.0):
    """Three-port of a differential input and single-ended output built from its modes."""
    root2 = np.sqrt(2)
    return {
        "11": (sdd + scc) / 2, "12": (scc - sdd) / 2, "21": (scc - sdd) / 2, "22": (sdd + scc) / 2,
        "13": np.full_like(sdd, sds / root2), "23": np.full_like(sdd, -sds / root2),
        "31": np.full_like(sdd, ssd / root2), "32": np.full_like(sdd, -ssd / root2),
        "33": np.full_like(sdd, s33),
    }


def test_differential_modes_recovered():
    sdd = np.array([0.5 + 0.1j, -0.2j])
    s = three_port(sdd, 0.01, 5.0 - 2.0j, 0.3)
    s11, s12, s21, s22 = meas.differential_to_single(s)
    assert np.allclose(s11, sdd)
    assert np.allclose(s12, 0.01)
    assert np.allclose(s21, 5.0 - 2.0j)
    assert np.allclose(s22, 0.3)


def test_swapped_input_pins_flip_the_sign():
    s = three_port(np.array([0.5]), 0.01, 5.0, 0.3)
    s["31"], s["32"] = s["32"], s["31"]
    assert np.allclose(meas.differential_to_single(s)[2], -5.0)


def test_missing_term_fails():
    s = three_port(np.array([0.5]), 0.01, 5.0, 0.3)
    del s["23"]
    with pytest.raises(meas.MeasError, match="lacks"):
        meas.differential_to_single(s)
