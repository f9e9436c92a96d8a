"""Power conversions and power-added efficiency."""

import numpy as np

from .checks import MeasError, positive, scalar

ABSORB_LIMIT = 1e-6


def dbm(watts_value):
    power = np.asarray(watts_value, dtype=float)
    if not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise MeasError(f"dbm: power must be positive and finite, got {watts_value}")
    return 10 * np.log10(power / 1e-3)


def watts(dbm_value):
    level = np.asarray(dbm_value, dtype=float)
    if not np.all(np.isfinite(level)):
        raise MeasError(f"watts: level must be finite, got {dbm_value}")
    return 1e-3 * 10 ** (level / 10)


def sine_power(v_peak, r_ohm):
    """Mean power of a sine of peak amplitude v_peak (complex allowed) into r_ohm."""
    amplitude = abs(scalar("v_peak", v_peak, complex_ok=True))
    return amplitude**2 / (2 * positive("r_ohm", r_ohm))


def dc_power(supplies):
    """Power delivered by supplies given as (volts, mean current) pairs.

    The currents follow ngspice, where a voltage source current is positive
    into its positive terminal, so a supply that delivers power reads
    negative. A supply that absorbs more than ABSORB_LIMIT of the total is
    taken as a sign mistake and refused.
    """
    delivered = []
    for number, entry in enumerate(supplies):
        try:
            volts, amps = entry
        except (TypeError, ValueError):
            raise MeasError(f"supply {number}: expected (volts, amps), got {entry!r}") from None
        delivered.append(-scalar(f"supply {number} volts", volts)
                         * scalar(f"supply {number} amps", amps))
    if not delivered:
        raise MeasError("no supplies given")
    total = sum(delivered)
    if total <= 0:
        raise MeasError(f"supplies deliver {total:g} W in total; check the current signs")
    for number, power in enumerate(delivered):
        if power < -ABSORB_LIMIT * total:
            raise MeasError(f"supply {number} absorbs {-power:g} W; "
                            f"ngspice currents of a delivering supply are negative")
    return total


def pae_pct(pout_w, pin_w, supplies):
    pout = positive("pout_w", pout_w)
    pin = scalar("pin_w", pin_w)
    if pin < 0:
        raise MeasError(f"pin_w: must not be negative, got {pin_w}")
    return 100 * (pout - pin) / dc_power(supplies)
