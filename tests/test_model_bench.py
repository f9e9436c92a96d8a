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


# two-tone level

def linear_table(gain_db=20.0):
    pin = np.arange(-30.0, 0.1, 1.5)
    return pin, pin + gain_db, np.zeros_like(pin)


def cubic_table(gain=10.0, cubic=8.0):
    """Rows of A(r) = gain r (1 - cubic r^2), whose two-tone tone is gain (a - 3 cubic a^3) for tones of a."""
    pin = np.arange(-40.0, -5.0, 0.05)
    r = envelope.volts(pin)
    pout = 10 * np.log10((gain * r * (1 - cubic * r ** 2)) ** 2 / (2 * envelope.REFERENCE_OHM)) + 30
    return pin, pout, np.linspace(0.0, 4.0, pin.size)


def test_level_of_a_linear_table():
    # two tones carry twice the power of one
    level = envelope.twotone_level(*linear_table(), 5.0)
    assert level == pytest.approx(5.0 - 20.0 - 10 * np.log10(2), abs=1e-6)
    assert envelope.twotone_total_dbm(*linear_table(), level) == pytest.approx(5.0, abs=1e-6)


def test_level_of_a_compressing_table():
    # each tone 0.7 dB compressed, which a single tone of the same mean power would put at 0.46 dB
    pin, pout, phase = cubic_table()
    a = envelope.volts(-19.0)
    tone = 10.0 * (a - 3 * 8.0 * a ** 3)
    total = 10 * np.log10(2 * tone ** 2 / (2 * envelope.REFERENCE_OHM)) + 30
    assert envelope.twotone_level(pin, pout, np.zeros_like(pin), total) == pytest.approx(-19.0, abs=0.01)
    # AM-PM turns the envelope's peaks away from the tones' phase, so less reaches them
    assert envelope.twotone_level(pin, pout, phase, total) > -19.0


def test_level_outside_the_table_fails():
    with pytest.raises(MeasError, match="not 30.00"):
        envelope.twotone_level(*linear_table(), 30.0)
    with pytest.raises(MeasError, match="not -40.00"):
        envelope.twotone_level(*linear_table(), -40.0)
    pin, _, phase = linear_table()
    with pytest.raises(MeasError, match="does not rise"):
        envelope.twotone_level(pin, np.where(pin < -15.0, pin + 20.0, -10.0 - pin), phase, -10.0)


def test_level_of_a_garbled_table_fails():
    pin, pout, phase = linear_table()
    with pytest.raises(MeasError):
        envelope.twotone_level(pin[::-1], pout, phase, 5.0)
    with pytest.raises(MeasError):
        envelope.twotone_level(pin, pout[:-1], phase, 5.0)
    with pytest.raises(MeasError):
        envelope.twotone_level(pin, np.where(pin > -10, np.nan, pout), phase, 5.0)
    with pytest.raises(MeasError):
        envelope.twotone_level(pin, pout, phase, float("nan"))
    with pytest.raises(MeasError):
        envelope.twotone_level(pin[:1], pout[:1], phase[:1], 5.0)
    with pytest.raises(MeasError, match="peaks above"):
        envelope.twotone_total_dbm(pin, pout, phase, pin[-1] - 3.0)


def fake_run(offset_db, calls):
    def run(level):
        calls.append(level)
        return ("result", level + 20.0 + offset_db)
    return run


def test_confirm_level_keeps_a_level_that_hits():
    calls = []
    assert envelope.confirm_level(fake_run(-0.05, calls), -15.0, 5.0) == (-15.0, "result", pytest.approx(4.95))
    assert calls == [-15.0]


def test_confirm_level_corrects_a_miss_once():
    for offset in (-0.3, 0.3):
        calls = []
        level, _, total = envelope.confirm_level(fake_run(offset, calls), -15.0, 5.0)
        assert calls == [-15.0, pytest.approx(-15.0 - offset)]
        assert (level, total) == (pytest.approx(-15.0 - offset), pytest.approx(5.0))


def test_confirm_level_fails_when_the_correction_misses():
    # a stage whose output moves half as much as its input
    calls = []

    def run(level):
        calls.append(level)
        return None, 5.0 + 0.5 * (level + 15.0) - 0.4

    with pytest.raises(MeasError, match="after one correction"):
        envelope.confirm_level(run, -15.0, 5.0)
    assert len(calls) == 2
    with pytest.raises(MeasError):
        envelope.confirm_level(lambda level: (None, float("nan")), -15.0, 5.0)


def test_backoff_level_names_each_try():
    pin, pout, phase = linear_table()
    names = []

    def run(level, name):
        names.append(name)
        return -30.0, -31.0, level + 20.0 + 10 * np.log10(2) - 0.5

    level, sidebands, total = model_bench.backoff_level(run, (pin, pout, phase), 12.0, ("first", "second"))
    assert names == ["first", "second"]
    assert sidebands == (-30.0, -31.0)
    assert total == pytest.approx(6.0)
    assert level == pytest.approx(6.0 - 20.0 - 10 * np.log10(2) + 0.5)
