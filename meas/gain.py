"""Transducer gain with a differential source."""

import numpy as np

from .checks import MeasError, positive, scalar
from .efficiency import sine_power


def available_power(vs_peak, rs_ohm):
    """Available power of a sine EMF of peak vs_peak across the pair, total resistance rs_ohm."""
    amplitude = abs(scalar("vs_peak", vs_peak, complex_ok=True))
    return amplitude**2 / (8 * positive("rs_ohm", rs_ohm))


def transducer_gain_db(vs_peak, rs_ohm, vout_peak, rl_ohm):
    """Load power over available source power in dB. Amplitudes may be complex phasors."""
    p_load = sine_power(vout_peak, rl_ohm)
    p_avail = available_power(vs_peak, rs_ohm)
    if p_load == 0 or p_avail == 0:
        raise MeasError("zero amplitude, so the gain is undefined")
    return 10 * np.log10(p_load / p_avail)
