"""Tone phasors from transient waveforms."""

import math

import numpy as np

from .checks import MeasError, increasing, positive, same_length, vector

# Linear interpolation scales a tone by about 1 - (pi/N)**2/3 at N samples
# per period, so fewer than 32 would cost more than 0.3 % of amplitude.
_SAMPLES_PER_PERIOD = 32
_GRID_PER_PERIOD = 64


def tone_phasors(t, v, freqs, fundamental, periods=None):
    """Peak complex amplitude A of each tone, v(t) = Re(A exp(j 2 pi f t)).

    The window is the last `periods` whole periods of `fundamental` in the
    record (all of them by default, so cut start-up from the record or pass
    periods). Every tone must be a whole multiple of the fundamental. The
    phase is referred to t = 0, not to the start of the window.
    """
    t = increasing("t", t)
    v = vector("v", v)
    same_length(t=t, v=v)
    fundamental = positive("fundamental", fundamental)
    freqs = vector("freqs", np.atleast_1d(freqs))
    if np.any(freqs <= 0):
        raise MeasError(f"freqs: must be positive, got {freqs}")
    harmonics = freqs / fundamental
    if np.any(np.abs(harmonics - np.round(harmonics)) > 1e-6):
        raise MeasError(f"freqs {freqs} are not whole multiples of {fundamental}")

    # Allow rounding error so a record of exactly N periods gives N.
    available = math.floor((t[-1] - t[0]) * fundamental * (1 + 1e-9))
    if available < 1:
        raise MeasError(f"record of {t[-1] - t[0]:g} s is shorter than one period "
                        f"of {fundamental:g} Hz")
    if periods is None:
        periods = available
    elif periods != int(periods) or not 1 <= periods <= available:
        raise MeasError(f"periods={periods}: need a whole number from 1 to {available}")
    periods = int(periods)

    window = periods / fundamental
    start = t[-1] - window
    cycles = periods * harmonics.max()
    raw = np.count_nonzero(t >= start)
    if raw < _SAMPLES_PER_PERIOD * cycles:
        raise MeasError(f"{raw} samples over {cycles:g} periods of {freqs.max():g} Hz, "
                        f"need {_SAMPLES_PER_PERIOD} per period")

    points = int(max(2 * raw, _GRID_PER_PERIOD * cycles))
    grid = start + window * np.arange(points) / points
    samples = np.interp(grid, t, v)
    return np.array([2 / points * np.sum(samples * np.exp(-2j * np.pi * f * grid))
                     for f in freqs])


def tone_phasor(t, v, f, periods=None):
    """Peak complex amplitude at f over whole periods of f ending the record."""
    return tone_phasors(t, v, [f], f, periods)[0]
