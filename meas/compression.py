"""Gain compression from a power sweep."""

import numpy as np

from .checks import MeasError, increasing, same_length, vector

FLAT_DB = 0.2


def p1db(pin_dbm, pout_dbm):
    """Return (output P1dB in dBm, input P1dB in dBm, small-signal gain in dB).

    The small-signal gain is the mean gain of the two lowest input powers,
    which must agree within FLAT_DB or the sweep does not start low enough.
    P1dB is the first point where the gain falls to 1 dB below that, by
    linear interpolation of gain against input power, so any expansion
    before compression is passed over.
    """
    pin = increasing("pin_dbm", pin_dbm)
    pout = vector("pout_dbm", pout_dbm)
    same_length(pin_dbm=pin, pout_dbm=pout)
    if pin.size < 3:
        raise MeasError(f"need at least 3 sweep points, got {pin.size}")

    gain = pout - pin
    if abs(gain[1] - gain[0]) > FLAT_DB:
        raise MeasError(f"gain changes by {gain[1] - gain[0]:+.3f} dB over the first two "
                        f"points, so the sweep does not start in the small-signal region")
    gain_ss = (gain[0] + gain[1]) / 2
    target = gain_ss - 1

    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasError(f"gain never falls 1 dB below {gain_ss:.3f} dB "
                        f"(lowest {gain.min():.3f} dB at {pin[gain.argmin()]:g} dBm)")
    high = below[0]
    low = high - 1
    pin_1db = pin[low] + (target - gain[low]) * (pin[high] - pin[low]) / (gain[high] - gain[low])
    return pin_1db + target, pin_1db, gain_ss
