"""Rollett stability factor of a two-port."""

import numpy as np

from .checks import MeasError, increasing, same_length, vector


def rollett(s11, s12, s21, s22):
    """Return K and |Delta| arrays from S-parameter arrays."""
    s11 = vector("s11", s11, complex_ok=True)
    s12 = vector("s12", s12, complex_ok=True)
    s21 = vector("s21", s21, complex_ok=True)
    s22 = vector("s22", s22, complex_ok=True)
    same_length(s11=s11, s12=s12, s21=s21, s22=s22)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasError("K is undefined where S12*S21 = 0")
    delta = s11 * s22 - s12 * s21
    k = (1 - np.abs(s11)**2 - np.abs(s22)**2 + np.abs(delta)**2) / (2 * loop)
    return k, np.abs(delta)


def stability_figures(freq, s11, s12, s21, s22):
    """Return (lowest K, highest |Delta|) over the band."""
    freq = increasing("freq", freq)
    k, delta = rollett(s11, s12, s21, s22)
    same_length(freq=freq, s_parameters=k)
    return float(k.min()), float(delta.max())


def differential_to_single(s):
    """Two-port (differential input, single-ended output) from a three-port S matrix.

    Ports 1 and 2 are the two input pins, each referred to half the differential
    impedance, and port 3 is the output. Returns (s11, s12, s21, s22) of the
    differential mode at the input.
    """
    s = {key: vector(f"s{key}", value, complex_ok=True) for key, value in s.items()}
    needed = [f"{row}{col}" for row in "123" for col in "123"]
    missing = [key for key in needed if key not in s]
    if missing:
        raise MeasError(f"three-port S matrix lacks {missing}")
    same_length(**{f"s{key}": s[key] for key in needed})
    root2 = np.sqrt(2)
    sdd = (s["11"] - s["12"] - s["21"] + s["22"]) / 2
    sds = (s["13"] - s["23"]) / root2
    ssd = (s["31"] - s["32"]) / root2
    return sdd, sds, ssd, s["33"]
