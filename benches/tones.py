"""Tone sources and their records for the transistor runs of the model bench and the RF design runs."""

import numpy as np

import meas
import rf_bench

# Two tones 50 MHz apart about 2.5 GHz; every product is a multiple of 25 MHz,
# so one 40 ns window holds whole periods of all four.
SPACING = 50e6
GRID = 25e6
LOWER, UPPER = rf_bench.TONE - SPACING / 2, rf_bench.TONE + SPACING / 2
IM_LOWER, IM_UPPER = 2 * LOWER - UPPER, 2 * UPPER - LOWER
SETTLE = 24e-9

# staircase sweep
STEP_RISE = 0.4e-9
SETTLE_STAIRCASE = 12e-9
STEP_WINDOW_PERIODS = 5


def source_volts(pin_dbm):
    """Open-circuit amplitude of the 50 ohm differential source for an available power."""
    return np.sqrt(8 * rf_bench.SOURCE_OHM * meas.watts(pin_dbm))


def terminations():
    return ["rsp srcp rf_inp 25", "rsn srcn rf_inn 25", "rload rf_out 0 50"]


def sources(tones):
    """Sine sources in series on each side, one a tone, each of amplitude vs."""
    lines = [f"vsp{k} srcp{k} srcp{k + 1} dc 0 sin(0 {{vs/2}} {f:.6g})" for k, f in enumerate(tones)]
    lines += [f"vsn{k} srcn{k} srcn{k + 1} dc 0 sin(0 {{-vs/2}} {f:.6g})" for k, f in enumerate(tones)]
    last = len(tones)
    lines += [f"vsp{last} srcp{last} 0 0", f"vsn{last} srcn{last} 0 0", "vbp srcp srcp0 0", "vbn srcn srcn0 0"]
    return "\n".join(lines + terminations())


def twotone_analysis(pin_dbm, saves, name="twotone.dat"):
    """Control lines of a two-tone transient at pin_dbm per tone, settled, then one 40 ns window."""
    stop = SETTLE + 1 / GRID
    return "\n".join([f"save {saves}", f"alterparam vs = {source_volts(pin_dbm):.6e}", "reset",
                      f"tran 10p {stop:.4g} 0 10p", f"wrdata {name} {saves}"])


def twotone_products(t, v):
    """Phasors of the lower product, the two tones and the upper product over the last 40 ns."""
    return meas.tone_phasors(t, v, [IM_LOWER, LOWER, UPPER, IM_UPPER], GRID, 1)


def staircase(levels_dbm, hold, node="amplitude", amplitude=source_volts, settle=SETTLE_STAIRCASE,
              rise=STEP_RISE):
    """A piecewise-linear amplitude that steps through levels_dbm in one transient.

    Returns the source line of node and the time at which each level's
    record ends; amplitude turns a level into the node's voltage. A lead-in
    level one step below the first is held for settle, and every level after
    it for hold, after a rise of one carrier period. The tanks are then
    equally short of settled at every recorded level, so their lag is a
    common gain and phase offset that the model's IMD3 does not see.
    """
    levels = meas.checks.increasing("levels_dbm", levels_dbm)
    if levels.size < 2:
        raise meas.MeasError(f"a staircase needs at least 2 levels, got {levels.size}")
    if hold <= rise or settle <= rise:
        raise meas.MeasError(f"hold {hold:g} s and settle {settle:g} s must exceed the rise {rise:g} s")
    values = amplitude(np.concatenate([[2 * levels[0] - levels[1]], levels]))
    points = [(0.0, values[0]), (settle, values[0])]
    ends = []
    start = settle
    for value in values[1:]:
        points += [(start + rise, value), (start + hold, value)]
        start += hold
        ends.append(start)
    pwl = " ".join(f"{t:.6e} {a:.6e}" for t, a in points)
    return f"v{node} {node} 0 pwl({pwl})", np.array(ends)


def staircase_phasors(t, v, ends, periods=STEP_WINDOW_PERIODS):
    """Phasor at 2.5 GHz over the last periods of each level of a staircase record."""
    t = meas.checks.increasing("t", t)
    result = []
    for end in ends:
        if end > t[-1] * (1 + 1e-9):
            raise meas.MeasError(f"the record ends at {t[-1]:g} s, before the level ending at {end:g} s")
        inside = t <= end * (1 + 1e-9)
        result.append(meas.tone_phasor(t[inside], v[inside], rf_bench.TONE, periods))
    return np.array(result)
