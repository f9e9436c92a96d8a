#!/usr/bin/env python3
"""Logic bench: cal_ctrl around the bias model, and the reset test, in Icarus."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

CASES = (
    "typical", "extremes", "missing iref", "late RF supply", "slow reference",
    "reset during search", "trim reset", "register port",
)

BENCH = ("logic_tb", ("benches/logic_tb.sv", "model/spurcal_bias.sv", "rtl/cal_ctrl.sv"))
RESET = ("logic_reset_tb", ("benches/logic_reset_tb.sv", "rtl/cal_ctrl.sv"))

# Wall-clock guard against a hung simulator only. Both testbenches end
# by themselves in well under a second, and logic_tb has its own watchdog.
TIMEOUT_S = 300

BENCH_SUMMARY = re.compile(r"bench: (\d+) checks, (\d+) failed")
RESET_SAMPLES = re.compile(r"reset: (\d+) output bits sampled (\d+) times")
RESET_SUMMARY = re.compile(r"reset: (\d+) unknown")


class BenchError(Exception):
    pass


def matches(pattern, lines, what):
    found = [match for line in lines if (match := pattern.fullmatch(line.strip()))]
    if len(found) != 1:
        raise BenchError(f"expected one {what} line, found {len(found)}")
    return found[0]


def parse_bench(log):
    """Failed checks of logic_tb, from its log."""
    lines = log.splitlines()
    cases = [line[len("case "):].strip() for line in lines if line.startswith("case ")]
    failures = [line for line in lines if line.startswith("FAIL: ")]
    if any("watchdog" in line for line in lines):
        raise BenchError("the bench's watchdog expired")
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BenchError("cases not run: " + ", ".join(missing))
    extra = [name for name in cases if name not in CASES]
    if extra or len(cases) != len(CASES):
        raise BenchError("unexpected or repeated cases: " + ", ".join(extra or cases))
    summary = matches(BENCH_SUMMARY, lines, "bench summary")
    checks, failed = int(summary[1]), int(summary[2])
    if checks == 0 or failed > checks:
        raise BenchError(f"summary of {checks} checks and {failed} failed makes no sense")
    if failed != len(failures):
        raise BenchError(f"summary gives {failed} failed, the log has {len(failures)} FAIL lines")
    return failed


def parse_reset(log):
    """Output bits of cal_ctrl that were ever unknown after reset."""
    lines = log.splitlines()
    samples = matches(RESET_SAMPLES, lines, "reset sample")
    if int(samples[1]) == 0 or int(samples[2]) == 0:
        raise BenchError("the reset test sampled nothing")
    unknown = int(matches(RESET_SUMMARY, lines, "reset summary")[1])
    listed = sum(line.startswith("UNKNOWN: ") for line in lines)
    if unknown != listed:
        raise BenchError(f"reset summary gives {unknown} unknown, the log lists {listed}")
    if unknown > int(samples[1]):
        raise BenchError(f"{unknown} unknown of {samples[1]} output bits")
    return unknown


def simulate(top, sources, out, root=ROOT, timeout=TIMEOUT_S):
    """Build one testbench with iverilog and run it; returns the log."""
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"{top}.vvp"
    paths = [str(root / source) for source in sources]
    try:
        build = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *paths],
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
        if build.returncode != 0:
            raise BenchError(f"{top} did not compile:\n{build.stdout}{build.stderr}")
        run = subprocess.run(
            ["vvp", "-n", str(image)], cwd=out,
            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{error.filename} not found") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} did not finish within {timeout} s") from None
    log = run.stdout + run.stderr
    (out / f"{top}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{top} exited with {run.returncode}, see {out / (top + '.log')}")
    return log


def main():
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    try:
        bench_log = simulate(*BENCH, out)
        failures = parse_bench(bench_log)
        reset_log = simulate(*RESET, out)
        unknown = parse_reset(reset_log)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for line in (bench_log + reset_log).splitlines():
        if line.startswith(("FAIL: ", "UNKNOWN: ")):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
