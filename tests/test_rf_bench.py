"""Tests of the power-sweep figures on synthetic staircase records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rf_bench  # noqa: E402
from meas import MeasError  # noqa: E402

VRF = 3.3
VOLTS = {"vvdd": 1.8, "vvdrv": VRF, "vvps": VRF, "vvaux": VRF}
PS_CURRENT = 0.020


def gain_db(pin):
    # flat 20 dB, then 0.5 dB less for every dB above -16 dBm: 1 dB down at -14 dBm in
    return 20.0 - 0.5 * max(0.0, pin + 16.0)


def gate_shift_deg(pin):
    # the gates lag by 0.4 degrees for every dB above -24 dBm in
    return -0.4 * max(0.0, pin + 24.0)


def write_sweep(folder, ps_current=PS_CURRENT, stop=None, phase_sign=1.0, source=1.0, drains=(0.0, 0.0, 0.0, 0.0)):
    """A staircase record: each level settles to its answer only over the bench's window at its end.

    Before the window the output is at half amplitude, the supply draws twice
    the current, a drain rings 1 V higher and the gates turn three times as far, so
    a window that is too long or misplaced reads a different figure.
    """
    ends = rf_bench.staircase_ends()
    window = rf_bench.STEP_PERIODS / rf_bench.TONE
    t = np.arange(0, ends[-1] + 1e-15, 10e-12)
    if stop is not None:
        t = t[t <= stop]
    level = np.searchsorted(ends, t - 1e-15)
    settled = t >= ends[np.minimum(level, ends.size - 1)] - window - 1e-15
    pins = np.concatenate([rf_bench.SWEEP_DBM, [rf_bench.SWEEP_DBM[-1]]])[level]
    pins[t < ends[0] - rf_bench.HOLD] = rf_bench.SWEEP_DBM[0] - 1.5
    phase = 2 * np.pi * rf_bench.TONE * t
    amplitude = np.sqrt(2 * 50.0 * 1e-3 * 10 ** ((pins + np.array([gain_db(pin) for pin in pins])) / 10))
    amplitude = np.where(settled, amplitude, 0.5 * amplitude)
    peak = VRF + 0.2 * (pins + 30.0)
    shift = np.radians(phase_sign * np.array([gate_shift_deg(pin) for pin in pins]))
    shift = np.where(settled, shift, 3 * shift)
    columns = {
        "v(rf_out)": amplitude * np.cos(phase),
        "v(srcp)": 0.05 * source * np.cos(phase + 0.3),
        "v(srcn)": -0.05 * source * np.cos(phase + 0.3),
        "i(vvdd)": np.zeros_like(t),
        "i(vvdrv)": np.zeros_like(t),
        "i(vvps)": np.where(settled, -ps_current, -2 * ps_current),
        "i(vvaux)": np.zeros_like(t),
        "v(xdut.gp)": 0.5 + 0.2 * np.cos(phase + 1.0 + shift),
        "v(xdut.gn)": 0.5 - 0.2 * np.cos(phase + 1.0 + shift),
    }
    for node, offset in zip(rf_bench.DRAINS, drains):
        swing = np.where(settled, peak - VRF + offset, peak - VRF + 1.0)
        columns[f"v({node})"] = VRF + swing * np.cos(phase)
    names = ["v(rf_out)", "v(srcp)", "v(srcn)"] + [f"i({name})" for name in rf_bench.SUPPLIES] \
        + [f"v({node})" for node in rf_bench.DRAINS + rf_bench.GATES]
    table = np.column_stack([t] + [columns[name] for name in names])
    np.savetxt(folder / "power.dat", table, header=" ".join(["time"] + names), comments="")


def pae_at(pin):
    pout = 1e-3 * 10 ** ((pin + gain_db(pin)) / 10)
    return 100 * (pout - 1e-3 * 10 ** (pin / 10)) / (VRF * PS_CURRENT)


def test_known_compression(tmp_path):
    write_sweep(tmp_path)
    p1db, pae, peak, p1db_in = rf_bench.compression_figures(tmp_path, VOLTS)
    assert p1db == pytest.approx(5.0, abs=0.02)
    # PAE is interpolated between the sweep points either side of -14 dBm in
    grid = rf_bench.SWEEP_DBM
    expected = np.interp(-14.0, grid, [pae_at(pin) for pin in grid])
    assert pae == pytest.approx(expected, rel=0.01)
    assert 4.6 < pae < 4.9
    assert peak == pytest.approx(VRF + 0.2 * 16.0, abs=0.01)
    assert p1db_in == pytest.approx(-14.0, abs=0.02)


def test_supply_power_scales_pae(tmp_path):
    write_sweep(tmp_path, ps_current=2 * PS_CURRENT)
    _, pae, _, _ = rf_bench.compression_figures(tmp_path, VOLTS)
    assert 2.3 < pae < 2.45


def test_supply_sign_mistake_fails(tmp_path):
    write_sweep(tmp_path, ps_current=-PS_CURRENT)
    with pytest.raises(MeasError, match="check the current signs"):
        rf_bench.compression_figures(tmp_path, VOLTS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasError, match="power.dat"):
        rf_bench.compression_figures(tmp_path, VOLTS)


def test_truncated_record_fails(tmp_path):
    write_sweep(tmp_path, stop=rf_bench.staircase_ends()[-1] - 1e-9)
    with pytest.raises(MeasError, match="record ends"):
        rf_bench.compression_figures(tmp_path, VOLTS)
    with pytest.raises(MeasError, match="record ends"):
        rf_bench.sweep_curves(tmp_path, VOLTS)


def test_drain_peak_takes_the_highest_drain(tmp_path):
    write_sweep(tmp_path, drains=(0.0, 0.3, 0.0, 0.1))
    high_second = rf_bench.compression_figures(tmp_path, VOLTS)[2]
    write_sweep(tmp_path, drains=(0.1, 0.0, 0.0, 0.3))
    high_fourth = rf_bench.compression_figures(tmp_path, VOLTS)[2]
    assert high_second == pytest.approx(VRF + 0.2 * 16.0 + 0.3, abs=0.01)
    assert high_fourth == pytest.approx(high_second, abs=1e-6)


def test_levels_end_on_the_staircase():
    ends = rf_bench.staircase_ends()
    assert ends.size == rf_bench.SWEEP_DBM.size
    assert np.allclose(np.diff(ends), rf_bench.HOLD)
    assert rf_bench.HOLD >= 2 * rf_bench.STEP_PERIODS / rf_bench.TONE


def resonance(freq, f0, q=5.0, scale=10.0):
    # parallel-tank voltage gain: peak `scale` at f0
    return scale / (1 + 1j * q * (freq / f0 - f0 / freq))


def test_band_centred_has_no_tilt():
    freq = np.linspace(1.5e9, 3.5e9, 201)
    gain, tilt, peak = rf_bench.band_figures(freq, resonance(freq, 2.5e9))
    assert gain == pytest.approx(20.0, abs=1e-3)
    assert abs(tilt) < 0.01
    assert peak == pytest.approx(2.5e9)


def test_band_tilt_sign_follows_the_peak():
    freq = np.linspace(1.5e9, 3.5e9, 201)
    q = 5.0
    high = rf_bench.band_figures(freq, resonance(freq, 2.6e9, q))
    low = rf_bench.band_figures(freq, resonance(freq, 2.4e9, q))

    def expected(f0):
        at = lambda f: -10 * np.log10(1 + (q * (f / f0 - f0 / f)) ** 2)  # noqa: E731
        return at(2.55e9) - at(2.45e9)

    assert high[1] == pytest.approx(expected(2.6e9), abs=0.01)
    assert high[1] > 1.0
    assert low[1] == pytest.approx(expected(2.4e9), abs=0.01)
    assert low[1] < -1.0
    assert high[2] == pytest.approx(2.6e9)
    assert low[2] == pytest.approx(2.4e9)


def test_band_edge_peak_fails():
    freq = np.linspace(1.5e9, 3.5e9, 201)
    with pytest.raises(MeasError, match="band edge"):
        rf_bench.band_figures(freq, resonance(freq, 4.0e9))


def test_band_short_record_fails():
    freq = np.linspace(2.46e9, 3.5e9, 105)
    with pytest.raises(MeasError, match="tilt span"):
        rf_bench.band_figures(freq, resonance(freq, 2.5e9))


def test_gate_phase_known_shift(tmp_path):
    write_sweep(tmp_path)
    # -14 dBm in is the P1dB of the synthetic sweep; 3 dB below it the gates lag 2.8 degrees
    top = -14.0 - rf_bench.PHASE_BACKOFF_DB
    expected = abs(gate_shift_deg(max(p for p in rf_bench.SWEEP_DBM if p <= top)))
    assert rf_bench.gate_phase_figure(tmp_path, top) == pytest.approx(expected, abs=0.01)
    assert 2.0 < expected < 3.0


def test_gate_phase_lead_counts_as_much_as_a_lag(tmp_path):
    write_sweep(tmp_path, phase_sign=-1.0)
    lead = rf_bench.gate_phase_figure(tmp_path, -17.0)
    write_sweep(tmp_path)
    assert lead == pytest.approx(rf_bench.gate_phase_figure(tmp_path, -17.0), abs=0.01)
    assert lead > 2.0


def test_gate_phase_needs_two_levels(tmp_path):
    write_sweep(tmp_path)
    with pytest.raises(MeasError, match="fewer than two"):
        rf_bench.gate_phase_figure(tmp_path, -35.0)


def test_gate_phase_without_source_fails(tmp_path):
    write_sweep(tmp_path, source=0.0)
    with pytest.raises(MeasError, match="no source tone"):
        rf_bench.gate_phase_figure(tmp_path, -17.0)
