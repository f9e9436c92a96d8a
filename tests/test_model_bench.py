"""Staircase sweep, crossing fit and P1dB of the model bench, on records with known answers."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import tones  # noqa: E402
from meas import MeasError, envelope  # noqa: E402

F = 2.5e9


def pwl_points(line):
    values = [float(token) for token in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_staircase_holds_each_level():
    line, ends = tones.staircase([-20.0, -18.0, -16.0], 5e-9, settle=10e-9)
    t, value = pwl_points(line)
    assert ends == pytest.approx([15e-9, 20e-9, 25e-9])
    # lead-in one step below the first level, then each level flat up to its end
    assert value[0] == pytest.approx(tones.source_volts(-22.0))
    for end, level in zip(ends, [-20.0, -18.0, -16.0]):
        assert np.interp(end - 1e-12, t, value) == pytest.approx(tones.source_volts(level))
        assert np.interp(end - 5e-9 + tones.STEP_RISE + 1e-12, t, value) == pytest.approx(
            tones.source_volts(level), rel=1e-3)


def test_staircase_needs_rising_levels():
    with pytest.raises(MeasError):
        tones.staircase([-20.0, -22.0], 5e-9)
    with pytest.raises(MeasError):
        tones.staircase([-20.0], 5e-9)


def test_staircase_phasors_read_each_level():
    ends = np.array([4e-9, 8e-9, 12e-9])
    t = np.arange(0, 12e-9 + 1e-15, 2e-12)
    amplitude = np.select([t <= 4e-9, t <= 8e-9], [1.0, 2.0], 3.0)
    phase = np.select([t <= 4e-9, t <= 8e-9], [0.0, 0.2], -0.3)
    v = amplitude * np.cos(2 * np.pi * F * t + phase)
    phasors = tones.staircase_phasors(t, v, ends)
    assert np.abs(phasors) == pytest.approx([1.0, 2.0, 3.0], rel=2e-3)
    assert np.angle(phasors) == pytest.approx([0.0, 0.2, -0.3], abs=2e-3)


def test_staircase_record_too_short_fails():
    t = np.arange(0, 8e-9, 2e-12)
    with pytest.raises(MeasError, match="before the level"):
        tones.staircase_phasors(t, np.cos(2 * np.pi * F * t), np.array([4e-9, 12e-9]))


def test_crossing_fit():
    vcas = np.arange(1.5, 2.65, 0.1)
    crossing = 2.0 + 9.0 * vcas - 1.5 * vcas ** 2
    assert model_bench.fit_crossing(vcas, crossing) == pytest.approx((2.0, 9.0, -1.5), rel=1e-6)


def test_crossing_fit_refuses_a_poor_fit():
    vcas = np.arange(1.5, 2.65, 0.1)
    crossing = 13.0 + np.where(vcas > 2.0, 3.0, 0.0)
    with pytest.raises(MeasError, match="quadratic"):
        model_bench.fit_crossing(vcas, crossing)


def test_compression_of_a_table():
    # Rapp-like limiter: gain 20 dB, output P1dB known from the closed form
    pin = np.arange(-30.0, 0.1, 0.5)
    x = envelope.volts(pin)
    saturation = envelope.volts(12.0)
    y = 10 * x / (1 + (10 * x / saturation) ** 4) ** 0.25
    pout = 10 * np.log10(y ** 2 / 0.1)
    p1db_out, p1db_in, gain = model_bench.compression((pin, pout, np.zeros_like(pin)))
    # gain is 1 dB down where (1 + r^4)^(1/4) = 10^(1/20)
    ratio = (10 ** (4 / 20) - 1) ** 0.25
    assert gain == pytest.approx(20.0, abs=0.01)
    assert p1db_out == pytest.approx(12.0 + 20 * np.log10(ratio) - 1.0, abs=0.05)
    assert p1db_in == pytest.approx(p1db_out - 19.0, abs=0.01)


def test_pieces_cut_a_staircase():
    levels = np.arange(-27.0, -2.0, 1.5)
    lower, upper = model_bench.pieces(levels, 2)
    assert (lower.size, upper.size) == (9, 8)
    assert np.concatenate([lower, upper]) == pytest.approx(levels)
    # the upper piece's lead-in, one step below its first level, is the lower piece's last level
    assert 2 * upper[0] - upper[1] == pytest.approx(lower[-1])
    lower, upper = model_bench.pieces(np.arange(-30.0, -2.0, 1.5), 2)
    assert (lower.size, upper.size) == (10, 9)
    (whole,) = model_bench.pieces(levels, 1)
    assert whole == pytest.approx(levels)


def test_pieces_refuse_few_or_falling_levels():
    with pytest.raises(MeasError, match="too few"):
        model_bench.pieces(np.arange(-10.0, -3.0, 1.5), 2)
    with pytest.raises(MeasError, match="too few"):
        model_bench.pieces(np.arange(-10.0, -3.0, 1.5), 0)
    with pytest.raises(MeasError):
        model_bench.pieces(np.arange(-3.0, -30.0, -1.5), 1)


def write_record(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[name] for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_part_phasors_read_a_half(tmp_path):
    ends = np.array([4e-9, 8e-9])
    t = np.arange(0, 8e-9 + 1e-15, 2e-12)
    drive = np.where(t <= 4e-9, 0.1, 0.2)
    gain = np.where(t <= 4e-9, 10.0, 8.0)
    lag = np.where(t <= 4e-9, 0.1, 0.3)
    carrier = np.cos(2 * np.pi * F * t)
    record = tmp_path / "amplifier1.dat"
    write_record(record, t, {"v(srcp)": drive * carrier / 2, "v(srcn)": -drive * carrier / 2,
                             "v(rf_out)": drive * gain * np.cos(2 * np.pi * F * t - lag)})
    source, output = model_bench.part_phasors(record, model_bench.amplifier_drive, [-20.0, -17.0], ends)
    assert np.abs(source) == pytest.approx([0.1, 0.2], rel=2e-3)
    assert np.abs(output / source) == pytest.approx([10.0, 8.0], rel=2e-3)
    assert np.angle(output / source) == pytest.approx([-0.1, -0.3], abs=2e-3)
    with pytest.raises(MeasError, match="level ends"):
        model_bench.part_phasors(record, model_bench.amplifier_drive, [-20.0, -17.0, -14.0], ends)


def test_part_phasors_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasError):
        model_bench.part_phasors(tmp_path / "none.dat", model_bench.amplifier_drive, [-20.0], np.array([4e-9]))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(srcp) v(srcn) v(rf_out)\n0 1 2\n1e-12 x 2 3\n")
    with pytest.raises(MeasError):
        model_bench.part_phasors(garbled, model_bench.amplifier_drive, [-20.0], np.array([4e-9]))
