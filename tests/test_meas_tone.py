import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import meas

CASES = Path(__file__).parent / "cases"
F = 2.5e9


def uneven_time(periods, per_period, seed=1):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, int(periods * per_period))
    t = np.concatenate([[0], np.cumsum(steps)])
    return t * periods / F / t[-1]


def test_sine_with_dc_and_harmonic():
    t = uneven_time(20.37, 400)
    v = 0.3 + 0.8 * np.cos(2 * np.pi * F * t + 0.4) + 0.25 * np.cos(2 * np.pi * 2 * F * t)
    phasor = meas.tone_phasor(t, v, F)
    assert abs(phasor) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-3)
    assert abs(meas.tone_phasor(t, v, 2 * F)) == pytest.approx(0.25, rel=1e-3)


@pytest.mark.parametrize("phase", [0.7, -0.7])
def test_phase_sign(phase):
    t = uneven_time(10, 300) + 3.3e-9
    v = np.cos(2 * np.pi * F * t + phase)
    assert np.angle(meas.tone_phasor(t, v, F, periods=4)) == pytest.approx(phase, abs=1e-3)


def test_sine_lags_cosine():
    t = uneven_time(5, 300)
    assert meas.tone_phasor(t, np.sin(2 * np.pi * F * t), F) == pytest.approx(-1j, abs=1e-3)


@pytest.mark.parametrize("periods", [1.0, 3.5, 7.999, 12.25])
def test_record_lengths(periods):
    t = uneven_time(periods, 300)
    v = 0.5 + np.cos(2 * np.pi * F * t)
    assert abs(meas.tone_phasor(t, v, F)) == pytest.approx(1.0, rel=1e-3)


def test_window_is_at_the_end():
    t = uneven_time(10, 300)
    v = np.where(t < 5 / F, 3.0, 1.0) * np.cos(2 * np.pi * F * t)
    assert abs(meas.tone_phasor(t, v, F, periods=5)) == pytest.approx(1.0, rel=1e-3)
    assert abs(meas.tone_phasor(t, v, F)) == pytest.approx(2.0, rel=1e-2)


def test_two_tones():
    f1, f2 = 2.495e9, 2.505e9
    spacing = 5e6
    t = np.linspace(0, 2 / spacing, 200001)
    v = 0.6 * np.cos(2 * np.pi * f1 * t) + 0.2 * np.sin(2 * np.pi * f2 * t)
    low, high, between = meas.tone_phasors(t, v, [f1, f2, 2.5e9], spacing)
    assert low == pytest.approx(0.6, abs=1e-3)
    assert high == pytest.approx(-0.2j, abs=1e-3)
    assert abs(between) < 1e-3


@pytest.mark.parametrize("t, v, message", [
    (np.linspace(0, 0.9 / F, 100), np.zeros(100), "shorter than one period"),
    (np.linspace(0, 4 / F, 100), np.zeros(100), "need 32 per period"),
    (np.array([0, 2, 1, 3]) / F, np.zeros(4), "not strictly increasing"),
    (np.linspace(0, 4 / F, 100), np.full(100, np.nan), "NaN"),
    (np.linspace(0, 4 / F, 100), np.zeros(99), "lengths differ"),
    (np.array([]), np.array([]), "empty"),
    (np.linspace(0, 4 / F, 100), ["x"] * 100, "not numeric"),
])
def test_bad_records_fail(t, v, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.tone_phasor(t, v, F)


@pytest.mark.parametrize("periods", [0, 5, 2.5])
def test_bad_period_count_fails(periods):
    t = uneven_time(4.5, 100)
    with pytest.raises(meas.MeasError, match="whole number from 1 to 4"):
        meas.tone_phasor(t, np.cos(2 * np.pi * F * t), F, periods=periods)


def test_tone_off_the_grid_fails():
    t = uneven_time(10, 100)
    with pytest.raises(meas.MeasError, match="not whole multiples"):
        meas.tone_phasors(t, np.zeros_like(t), [F, 1.5 * F], F)


def test_rc_lowpass_from_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    subprocess.run(["ngspice", "-b", str(CASES / "meas_tone_rc.cir")], cwd=tmp_path,
                   check=True, capture_output=True)
    data = meas.read_wrdata(tmp_path / "rc_tran.txt", ["v(in)", "v(out)"])
    t = data["time"]
    assert len(np.unique(np.round(np.diff(t), 15))) > 2

    expected = -1j / (1 + 2j * np.pi * 1e6 * 1e3 * 100e-12)
    measured = meas.tone_phasor(t, data["v(out)"], 1e6, periods=10)
    assert abs(measured) == pytest.approx(abs(expected), rel=1e-3)
    assert np.angle(measured / expected) == pytest.approx(0, abs=1e-3)
