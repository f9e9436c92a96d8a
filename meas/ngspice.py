"""Readers for ngspice wrdata files and printed values."""

import math
import re
from pathlib import Path

import numpy as np

from .checks import MeasError


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into {name: array}, plus "scale".

    Every layout ngspice 45 writes is accepted, with or without
    wr_singlescale and wr_vecnames. A complex vector takes two columns
    (real, imaginary) and comes back as a complex array, while the scale
    (time, frequency, sweep) is always one real column. With a header line
    the layout is taken from it, names (if given) picks vectors from it,
    and the scale is also returned under its own name. Without a header
    the names are required, every vector must be of one kind (all real or
    all complex), and the layout is found from the column count.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as err:
        raise MeasError(f"{path}: cannot read ({err})") from None
    if not lines:
        raise MeasError(f"{path}: empty file")

    header = None if _is_number(lines[0][0]) else lines.pop(0)
    if not lines:
        raise MeasError(f"{path}: header but no data")
    data = _parse_rows(path, lines)

    if header is not None:
        vectors, scale_columns = _layout_from_header(path, header, data.shape[1])
    elif names is None:
        raise MeasError(f"{path}: no header line, so pass names or set wr_vecnames")
    else:
        vectors, scale_columns = _layout_from_count(path, list(names), data)

    scale = _scale(path, data, scale_columns)
    arrays = {name: data[:, real] if imag is None else data[:, real] + 1j * data[:, imag]
              for name, (real, imag) in vectors.items()}
    result = {"scale": scale}
    if header is not None:
        result[header[0]] = scale
    if names is None:
        return result | arrays

    lowered = {name.lower(): name for name in arrays}
    for name in names:
        if name.lower() not in lowered:
            raise MeasError(f"{path}: no vector {name!r}, the file has {list(arrays)}")
        result[name] = arrays[lowered[name.lower()]]
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(path, lines):
    width = len(lines[0])
    rows = []
    for number, tokens in enumerate(lines, start=1):
        if len(tokens) != width:
            raise MeasError(f"{path}: data row {number} has {len(tokens)} columns, "
                            f"the first has {width}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasError(f"{path}: data row {number} does not parse: "
                            f"{' '.join(tokens)}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasError(f"{path}: data row {number} has NaN or inf: {' '.join(tokens)}")
        rows.append(row)
    return np.array(rows)


def _layout_from_header(path, header, width):
    # A complex vector is named twice in a row. Two real copies of one
    # vector look the same, so a repeated name is always read as complex.
    if len(header) != width:
        raise MeasError(f"{path}: header names {len(header)} columns, data has {width}")
    vectors, scale_columns = {}, [0]
    previous = None
    for column, name in enumerate(header[1:], start=1):
        if name == header[0]:
            scale_columns.append(column)
            previous = None
        elif name == previous:
            vectors[name] = (vectors[name][0], column)
            previous = None
        elif name in vectors:
            raise MeasError(f"{path}: vector {name!r} appears twice in the header")
        else:
            vectors[name] = (column, None)
            previous = name
    return vectors, scale_columns


def _layout_from_count(path, names, data):
    count, width = len(names), data.shape[1]
    layouts = {
        1 + count: (True, False),
        1 + 2 * count: (True, True),
        2 * count: (False, False),
        3 * count: (False, True),
    }
    if width not in layouts:
        raise MeasError(f"{path}: {width} columns do not fit {count} vectors of one kind; "
                        f"write mixed real and complex vectors with wr_vecnames")
    single_scale, is_complex = layouts[width]

    vectors, scale_columns = {}, [0]
    column = 1
    for name in names:
        if not single_scale and column > 1:
            scale_columns.append(column)
            column += 1
        vectors[name] = (column, column + 1 if is_complex else None)
        column += 1 + is_complex

    # A mixed layout can match the column count of a uniform one, and then
    # a copy of the scale lands in a data column. Refuse that case.
    for column in range(1, width):
        if column not in scale_columns and np.array_equal(data[:, column], data[:, 0]):
            raise MeasError(f"{path}: column {column + 1} repeats the scale, so the layout "
                            f"is ambiguous; write the file with wr_vecnames")
    return vectors, scale_columns


def _scale(path, data, scale_columns):
    scale = data[:, 0]
    for column in scale_columns:
        if not np.array_equal(data[:, column], scale):
            raise MeasError(f"{path}: scale column {column + 1} differs from column 1")
    if len(scale_columns) == data.shape[1]:
        raise MeasError(f"{path}: no vectors besides the scale")
    steps = np.diff(scale)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasError(f"{path}: scale is not strictly monotonic")
    return scale


_PRINTED = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


def parse_log_values(text, names=None):
    """Collect `name = value` lines (print, echo, .meas) from ngspice output.

    Names match without regard to case, and "re,im" comes back complex.
    With names given, each must be printed as a finite number, and a .meas
    that ngspice reports as failed is named in the error. Without names,
    every line that holds a number is returned. A name printed twice must
    show the same value both times.
    """
    printed = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match:
            printed.setdefault(match[1].lower(), []).append(match[2])

    if names is None:
        wanted = [name for name, tokens in printed.items()
                  if all(_log_number(token) is not None for token in tokens)]
    else:
        wanted = list(names)

    values = {}
    for name in wanted:
        tokens = printed.get(name.lower())
        if tokens is None:
            pattern = rf"(?<!\w){re.escape(name)}(?!\w).*failed"
            reason = ("ngspice reports the measurement failed"
                      if re.search(pattern, text, re.IGNORECASE) else "not printed")
            raise MeasError(f"{name}: {reason}")
        numbers = {_log_number(token) for token in tokens}
        if None in numbers:
            raise MeasError(f"{name}: printed value {tokens} is not a number")
        if len(numbers) > 1:
            raise MeasError(f"{name}: printed with different values {tokens}")
        value = numbers.pop()
        if not np.isfinite(value):
            raise MeasError(f"{name}: printed value {value} is not finite")
        values[name] = value
    return values


def read_log_values(path, names=None):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as err:
        raise MeasError(f"{path}: cannot read ({err})") from None
    return parse_log_values(text, names)


def _log_number(token):
    parts = token.split(",")
    try:
        if len(parts) == 1:
            return float(parts[0])
        if len(parts) == 2:
            return complex(float(parts[0]), float(parts[1]))
    except ValueError:
        pass
    return None

