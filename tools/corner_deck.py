#!/usr/bin/env python3
"""Run a design deck at locked corners and print its figures, with optional bounds."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from kit_corner import chosen_corners, locked_corners, write_corner

CELLS = Path("libs.ref") / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def parse_figures(text):
    """Every `name = number` line, and the lines that look like figures but are not numbers."""
    values, problems = {}, []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            problems.append(f"{match.group(1)} = {match.group(2)} is not a number")
    return values, problems


def bound(text):
    name, _, value = text.partition("=")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected NAME=NUMBER, got {text!r}") from None


def over_bounds(values, bounds):
    """A line for each bounded figure that is missing or above its bound."""
    problems = []
    for figure, limit in bounds:
        if figure not in values:
            problems.append(f"no value for {figure}")
        elif not values[figure] <= limit:
            problems.append(f"{figure} = {values[figure]:g} above {limit:g}")
    return problems


def run(deck, corner, folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("corner_deck: PDK_ROOT is not set")
    write_corner(corner, folder)
    (folder / "cells.spice").write_text(f".include {Path(pdk_root) / os.environ.get('PDK', 'sky130A') / CELLS}\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values, problems = parse_figures(result.stdout)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        problems.insert(0, f"ngspice failed, see {folder / 'run.log'}")
    if not values:
        problems.append("no figure printed")
    return values, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--corner", action="append", help="corner name, repeatable (default: all)")
    parser.add_argument("--max", type=bound, action="append", default=[], metavar="NAME=NUMBER")
    args = parser.parse_args()

    passed = failed = 0
    for corner in chosen_corners(args.corner or list(locked_corners()), "corner_deck"):
        name = corner["name"]
        values, problems = run(args.deck.resolve(), corner, args.build / name)
        problems += over_bounds(values, args.max)
        print(f"{name}: " + ", ".join(f"{key} = {value:g}" for key, value in values.items())
              + ("" if not problems else "; FAIL: " + "; ".join(problems)))
        if problems:
            failed += 1
        else:
            passed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
