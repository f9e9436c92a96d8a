"""The calibration's constants, read from the files that set them.

OFFSET is the logic's driver code offset, N the width ratio of the power-stage
array to its replica, and M the comparator's division of the replica current.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

from meas import MeasError  # noqa: E402

WIDTH = re.compile(r"\bw=([0-9.eE+-]+)")


def offset(root=ROOT):
    text = (root / "rtl" / "cal_ctrl.sv").read_text()
    found = re.findall(r"parameter\s+OFFSET\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise MeasError(f"expected one OFFSET parameter in cal_ctrl.sv, found {len(found)}")
    return int(found[0])


def widths(path, pattern):
    """Total width of the instances whose names match pattern, in one subcircuit file."""
    total, count = 0.0, 0
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not re.fullmatch(pattern, fields[0]):
            continue
        match = WIDTH.search(line)
        if not match:
            raise MeasError(f"{path.name}: no width on {fields[0]}")
        total += float(match.group(1))
        count += 1
    if count == 0:
        raise MeasError(f"{path.name}: no instance matches {pattern}")
    return total


def n_ratio(root=ROOT):
    path = root / "circuits" / "power_stage.spice"
    return widths(path, r"xcs[pn]") / widths(path, r"xrcs")


def m_ratio(root=ROOT):
    path = root / "circuits" / "comparator.spice"
    return widths(path, r"xpm\d+") / widths(path, r"xpmo")
