#!/usr/bin/env python3
"""Run benches/comparator_check.sp at the locked corners and judge the decisions."""

import argparse
import subprocess
import sys
from pathlib import Path

import corner_deck
from kit_corner import chosen_corners, write_corner

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator_check.sp"
DEFAULT_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MAX_DELAY_NS = 200.0
FIGURES = ["icmp_error_pct", "ratio_hi_pct", "cmp_hi_v", "ratio_lo_pct", "cmp_lo_v",
           "vhalf_v", "delay_fall_ns", "delay_rise_ns", "delay_fall2_ns"]


def parse_figures(text):
    """The deck's printed figures, and what is missing or garbled among them."""
    printed, problems = corner_deck.parse_figures(text)
    values = {name: value for name, value in printed.items() if name in FIGURES}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        problems.append("no value for " + ", ".join(missing))
    return values, problems


def run_corner(corner, folder):
    write_corner(corner, folder)
    try:
        result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise SystemExit("comparator_check: ngspice not found")
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values, problems = parse_figures(result.stdout)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with {result.returncode}")
    return values, problems


def judge(corner, values):
    vdd = corner["vdd"]
    checks = []
    checks.append(("ratio above +0.79 %", values["ratio_hi_pct"] >= 0.79))
    checks.append(("ratio below -0.79 %", values["ratio_lo_pct"] <= -0.79))
    checks.append(("HIGH at +0.8 %", values["cmp_hi_v"] > 0.9 * vdd))
    checks.append(("LOW at -0.8 %", values["cmp_lo_v"] < 0.1 * vdd))
    for name in ["delay_fall_ns", "delay_rise_ns", "delay_fall2_ns"]:
        checks.append((f"{name} within {MAX_DELAY_NS:g} ns",
                       0 < values[name] <= MAX_DELAY_NS))
    return checks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "comparator_check"))
    parser.add_argument("--corner", action="append", help="corner name, repeatable")
    args = parser.parse_args()

    passed = failed = 0
    for corner in chosen_corners(args.corner or DEFAULT_CORNERS, "comparator_check"):
        name = corner["name"]
        values, problems = run_corner(corner, Path(args.build) / name)
        if problems:
            failed += 1
            print(f"{name}: FAIL, {'; '.join(problems)}")
            continue
        checks = judge(corner, values)
        bad = [label for label, good in checks if not good]
        high = "HIGH" if values["cmp_hi_v"] > values["vhalf_v"] else "LOW"
        low = "HIGH" if values["cmp_lo_v"] > values["vhalf_v"] else "LOW"
        print(f"{name}: {values['ratio_hi_pct']:+.3f} % -> {high}, "
              f"{values['ratio_lo_pct']:+.3f} % -> {low}, "
              f"delays {values['delay_fall_ns']:.0f} / {values['delay_rise_ns']:.0f} / "
              f"{values['delay_fall2_ns']:.0f} ns, icmp sink error {values['icmp_error_pct']:+.3f} %"
              + ("" if not bad else ", FAIL: " + "; ".join(bad)))
        if bad:
            failed += 1
        else:
            passed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
