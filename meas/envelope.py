"""AM-AM/AM-PM tables and two-tone IMD3 of the envelope model."""

import math
from pathlib import Path

import numpy as np

from .checks import MeasError, increasing, positive, same_length, scalar, vector
from .efficiency import dbm, sine_power

# The model's envelope is the peak voltage that a tone's power gives across
# 50 ohm, a = sqrt(2 * 50 * P), at the input for the available power of the
# source and at the output across the load.
REFERENCE_OHM = 50.0
COLUMNS = ("pin_dbm", "pout_dbm", "phase_deg")


def volts(power_dbm):
    return np.sqrt(2 * REFERENCE_OHM * 10 ** ((np.asarray(power_dbm, dtype=float) - 30) / 10))


def table_rows(pin_dbm, source, output):
    """Rows of the model's table from the source and output phasors of a single-tone sweep.

    source is the phasor of the source's open-circuit voltage and output that
    of rf_out, one a level. The phase is that of the output against the
    source, unwrapped along the sweep.
    """
    pin = increasing("pin_dbm", pin_dbm)
    source = vector("source", source, complex_ok=True)
    output = vector("output", output, complex_ok=True)
    same_length(pin_dbm=pin, source=source, output=output)
    if pin.size < 3:
        raise MeasError(f"need at least 3 sweep levels, got {pin.size}")
    if np.any(np.abs(source) == 0) or np.any(np.abs(output) == 0):
        raise MeasError("a sweep level has no tone at the source or the output")
    pout = np.array([dbm(sine_power(value, REFERENCE_OHM)) for value in output])
    phase = np.degrees(np.unwrap(np.angle(output / source)))
    return pin, pout, phase


def write_table(path, pin_dbm, pout_dbm, phase_deg, title):
    lines = [f"# {title}", "# " + " ".join(COLUMNS)]
    lines += [f"{a:.6f} {b:.6f} {c:.6f}" for a, b, c in zip(pin_dbm, pout_dbm, phase_deg)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """(pin_dbm, pout_dbm, phase_deg) of a table file; anything malformed fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasError(f"{path}: cannot read ({err})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        tokens = line.split()
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            row = []
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise MeasError(f"{path}: line {number} is not three numbers: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} rows, the model needs at least 2")
    pin, pout, phase = np.array(rows).T
    increasing(f"{path} pin_dbm", pin)
    return pin, pout, phase


def scale_table(pin_dbm, pout_dbm, gain_from, p1db_from, gain_to, p1db_to):
    """Shift a table so that its small-signal gain and output P1dB become gain_to and p1db_to.

    The output axis moves by the change of P1dB and the input axis by that
    less the change of gain, so the shape of the curve against back-off is kept.
    """
    pin = vector("pin_dbm", pin_dbm)
    pout = vector("pout_dbm", pout_dbm)
    same_length(pin_dbm=pin, pout_dbm=pout)
    shift = p1db_to - p1db_from
    return pin + shift - (gain_to - gain_from), pout + shift


def envelope_tones(t, i, q, offsets):
    """Complex amplitude of each envelope tone exp(j 2 pi f t), f in offsets, over the record.

    The record must hold whole periods of every offset, sampled uniformly
    and without the closing sample that would repeat the first.
    """
    t = increasing("t", t)
    i = vector("i", i)
    q = vector("q", q)
    same_length(t=t, i=i, q=q)
    offsets = vector("offsets", np.atleast_1d(offsets))
    if t.size < 8:
        raise MeasError(f"{t.size} samples are too few for an envelope record")
    step = np.diff(t)
    if np.ptp(step) > 1e-4 * step.mean():
        raise MeasError(f"samples are not uniform ({step.min():.6g} to {step.max():.6g})")
    span = t.size * step.mean()
    cycles = offsets * span
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6):
        raise MeasError(f"record of {span:g} s does not hold whole periods of {offsets}")
    if np.max(np.abs(offsets)) * 4 > 1 / step.mean():
        raise MeasError(f"{1 / step.mean():g} samples a second are too few for {offsets}")
    envelope = i + 1j * q
    return np.array([np.mean(envelope * np.exp(-2j * np.pi * f * (t - t[0]))) * np.exp(-2j * np.pi * f * t[0])
                     for f in offsets])


def imd3_dbc(im_lower, lower, upper, im_upper):
    """(lower, upper) IMD3 in dBc, each product against its neighbouring tone."""
    amplitudes = [abs(complex(value)) for value in (im_lower, lower, upper, im_upper)]
    if amplitudes[1] == 0 or amplitudes[2] == 0:
        raise MeasError("a tone is missing, so IMD3 has no reference")
    if amplitudes[0] == 0 or amplitudes[3] == 0:
        raise MeasError("a third-order product is exactly zero, which no record gives")
    return (20 * math.log10(amplitudes[0] / amplitudes[1]), 20 * math.log10(amplitudes[3] / amplitudes[2]))


def worse(sidebands):
    """The worse (higher) of two IMD3 figures in dBc."""
    values = [float(value) for value in sidebands]
    if len(values) != 2 or not all(math.isfinite(value) for value in values):
        raise MeasError(f"expected two finite sidebands, got {sidebands}")
    return max(values)


def agreement_db(model, transistors):
    """|model IMD3 - transistor IMD3|, each the worse of its (lower, upper) pair, in dB."""
    return abs(worse(model) - worse(transistors))


def advantage_db(amplifier, reference):
    """How far the amplifier's worse sideband lies below the reference's; positive when it is better."""
    return worse(reference) - worse(amplifier)


def read_envelope_log(path):
    """Samples and the over-range count of the Icarus two-tone log.

    Rows are "t in_i in_q out_i out_q"; the log ends with "overrange = N"
    and "samples = N", and a run that stopped early has neither.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasError(f"{path}: cannot read ({err})") from None
    rows, totals = [], {}
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("#"):
            continue
        if len(tokens) == 3 and tokens[1] == "=" and tokens[0] in ("overrange", "samples"):
            try:
                totals[tokens[0]] = int(tokens[2])
            except ValueError:
                raise MeasError(f"{path}: line {number} has no count: {line!r}") from None
            continue
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            row = []
        if len(row) != 5 or not all(math.isfinite(value) for value in row):
            raise MeasError(f"{path}: line {number} is not five numbers: {line!r}")
        rows.append(row)
    for name in ("overrange", "samples"):
        if name not in totals:
            raise MeasError(f"{path}: no '{name} =' line, so the run did not finish")
    if totals["samples"] != len(rows):
        raise MeasError(f"{path}: {len(rows)} rows, the testbench wrote {totals['samples']}")
    if totals["overrange"]:
        raise MeasError(f"{path}: {totals['overrange']} samples beyond the top of the table")
    if not rows:
        raise MeasError(f"{path}: no samples")
    t, in_i, in_q, out_i, out_q = np.array(rows).T
    return t, in_i, in_q, out_i, out_q


# two-tone level
# Two equal tones peak at twice the amplitude of one.
BACKOFF_DB = 6.0
LEVEL_TOLERANCE_DB = 0.1
PEAK_DB = 20 * math.log10(2)
LEVEL_STEP_DB = 0.1
ENVELOPE_POINTS = 2048


def _table_volts(pin_dbm, pout_dbm, phase_deg):
    pin = increasing("pin_dbm", pin_dbm)
    pout = vector("pout_dbm", pout_dbm)
    phase = vector("phase_deg", phase_deg)
    same_length(pin_dbm=pin, pout_dbm=pout, phase_deg=phase)
    if pin.size < 2:
        raise MeasError(f"a table needs at least 2 rows, got {pin.size}")
    return pin, volts(pin), volts(pout), np.radians(phase)


def _twotone_totals(amp_in, amp_out, phase, tone_volts, points=ENVELOPE_POINTS):
    """Total tone output in dBm for each amplitude in tone_volts, read off the table as the model reads it."""
    turn = 2 * np.pi * (np.arange(points) + 0.5) / points
    carrier = np.cos(turn)
    tone_volts = np.atleast_1d(tone_volts)[:, None]
    amplitude = 2 * tone_volts * np.abs(carrier)
    if np.any(amplitude > amp_in[-1] * (1 + 1e-12)):
        raise MeasError(f"the two-tone envelope peaks above the table's last row ({amp_in[-1]:.4g} V)")
    inside = amplitude > amp_in[0]
    safe = np.where(inside, amplitude, amp_in[0])
    gain = np.where(inside, np.interp(safe, amp_in, amp_out) / safe, amp_out[0] / amp_in[0])
    turned = np.where(inside, np.interp(safe, amp_in, phase), phase[0])
    tone = np.mean(gain * np.exp(1j * turned) * 2 * tone_volts * carrier ** 2, axis=1)
    return np.array([dbm(2 * sine_power(value, REFERENCE_OHM)) for value in tone])


def twotone_total_dbm(pin_dbm, pout_dbm, phase_deg, tone_dbm):
    """Total output of the model's two tones, in dBm, for two equal tones of tone_dbm each.

    The table is read as model/spurcal_model.sv reads it: output amplitude
    and phase linear in the envelope's amplitude between rows, the first
    row's gain and phase below it. An envelope that peaks above the last row
    fails, as the model's over-range does.
    """
    _, amp_in, amp_out, phase = _table_volts(pin_dbm, pout_dbm, phase_deg)
    return float(_twotone_totals(amp_in, amp_out, phase, volts(scalar("tone_dbm", tone_dbm)))[0])


def twotone_level(pin_dbm, pout_dbm, phase_deg, total_dbm, step=LEVEL_STEP_DB):
    """Available input power of each of two equal tones, in dBm, whose total output is total_dbm.

    The total is found on the table at tone levels step dB apart, from the
    envelope peak at the first row up to the peak at the last, and the level
    is interpolated between them. A total outside that range, or one that
    does not rise with the level, fails.
    """
    pin, amp_in, amp_out, phase = _table_volts(pin_dbm, pout_dbm, phase_deg)
    target = scalar("total_dbm", total_dbm)
    top = pin[-1] - PEAK_DB
    levels = np.arange(top, pin[0] - PEAK_DB - step, -positive("step", step))[::-1]
    totals = _twotone_totals(amp_in, amp_out, phase, volts(levels))
    if np.any(np.diff(totals) <= 0):
        raise MeasError("the two-tone total does not rise with the tone level on this table")
    if not totals[0] <= target <= totals[-1]:
        raise MeasError(f"the table gives a two-tone total of {totals[0]:.2f} to {totals[-1]:.2f} dBm, "
                        f"not {target:.2f} dBm")
    return float(np.interp(target, totals, levels))


def confirm_level(run, level_dbm, total_dbm, tolerance=LEVEL_TOLERANCE_DB):
    """Run a two-tone at level_dbm and check that its total output is within tolerance of total_dbm.

    run(level) returns (result, total output in dBm). A run that misses is
    repeated once with the level moved by the miss; if that one misses too,
    the level fails. Returns the level used, the run's result and its total.
    """
    level = scalar("level_dbm", level_dbm)
    target = scalar("total_dbm", total_dbm)
    result, total = run(level)
    total = scalar("total", total)
    if abs(total - target) > tolerance:
        level += target - total
        result, total = run(level)
        total = scalar("total", total)
        if abs(total - target) > tolerance:
            raise MeasError(f"the two-tone total is {total:.3f} dBm against {target:.3f} dBm "
                            f"after one correction of the level")
    return level, result, total
