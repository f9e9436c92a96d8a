"""Input checks shared by the measurement functions."""

import numpy as np


class MeasError(ValueError):
    """A measurement could not be made from the data it was given."""


def vector(name, values, complex_ok=False):
    try:
        array = np.asarray(values, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as err:
        raise MeasError(f"{name}: not numeric ({err})") from None
    if array.ndim != 1:
        raise MeasError(f"{name}: expected a 1-D sequence, got shape {array.shape}")
    if array.size == 0:
        raise MeasError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasError(f"{name}: contains NaN or infinite values")
    return array


def scalar(name, value, complex_ok=False):
    try:
        number = complex(value) if complex_ok else float(value)
    except (TypeError, ValueError) as err:
        raise MeasError(f"{name}: not a number ({err})") from None
    if not np.isfinite(number):
        raise MeasError(f"{name}: {value} is not finite")
    return number


def positive(name, value):
    number = scalar(name, value)
    if number <= 0:
        raise MeasError(f"{name}: must be positive, got {value}")
    return number


def increasing(name, values):
    array = vector(name, values)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        step = int(np.argmin(np.diff(array)))
        raise MeasError(f"{name}: not strictly increasing at index {step + 1} "
                        f"({array[step]} then {array[step + 1]})")
    return array


def same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        raise MeasError(f"lengths differ: {lengths}")
