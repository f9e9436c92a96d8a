#!/usr/bin/env python3
"""Run the cal_ctrl smoke deck through ngspice and d_cosim at each supply."""

import argparse
import math
import pathlib
import re
import subprocess
import sys

SUPPLIES = (1.62, 1.8, 1.98)
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "benches"))
import ratios  # noqa: E402

OFFSET = ratios.offset()
TRIM_RESET = re.compile(r"parameter\s+logic\s*\[1:0\]\s*TRIM_RESET\s*=\s*2'b([01]{2})")
DONE_CYCLE = 98
CLK_TO_Q = (0.25e-9, 0.45e-9)
RISE_10_90 = (50e-12, 120e-12)

MEASURES = (
    "t_edge1", "t_edge98", "t_done", "period", "done_delay", "clk_to_q",
    "done_rise", "drv_before", "half_before", "code_ps_final",
    "code_drv_final", "half_final", "done_final", "err_max", "trim_first",
    "trim_final", "dout_max",
)

# ngspice keeps going after most of these, so they are caught in the log.
PROBLEM = re.compile(r"error|warning|unable|cannot|can not|failed|mismatch|abort", re.I)
MEASURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
INCLUDE = re.compile(r"""^\.inc\w*\s+["']?([^"'\s]+)["']?\s*$""", re.I)


class SmokeError(Exception):
    pass


def expand_root(text, root):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)


def flatten(path, root, parents=()):
    """Read a deck with its includes in line, $ROOT replaced as at sign-off."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SmokeError(f"missing file {path}")
    if path in parents:
        raise SmokeError(f"{path} includes itself")
    lines = []
    for line in expand_root(path.read_text(), root).splitlines():
        match = INCLUDE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        other = pathlib.Path(match[1])
        if not other.is_absolute():
            other = path.parent / other
        inner = flatten(other, root, (*parents, path))
        lines += [f"* from {other}"] + inner
    return lines


def set_param(lines, name, value):
    pattern = re.compile(rf"^\.param\s+{name}\s*=", re.I)
    hits = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(hits) != 1:
        raise SmokeError(f"expected one '.param {name} =' line, found {len(hits)}")
    lines = list(lines)
    lines[hits[0]] = f".param {name} = {value}"
    return lines


def read_param(lines, name):
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", re.I)
    values = [match[1] for line in lines if (match := pattern.match(line))]
    if len(values) != 1:
        raise SmokeError(f"expected one '.param {name} = NUMBER' line, found {len(values)}")
    try:
        return float(values[0])
    except ValueError:
        raise SmokeError(f".param {name} is not a number: {values[0]}") from None


def problems(log):
    return [line.strip() for line in log.splitlines() if PROBLEM.search(line)]


def parse_measures(log, names=MEASURES):
    found = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line.strip())
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            raise SmokeError(f"unreadable value in '{line.strip()}'") from None
        if name in found and found[name] != value:
            raise SmokeError(f"{name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SmokeError("no value for " + ", ".join(missing))
    return found


def trim_reset(root):
    found = TRIM_RESET.findall((pathlib.Path(root) / "rtl" / "cal_ctrl.sv").read_text())
    if len(found) != 1:
        raise SmokeError(f"expected one TRIM_RESET parameter in cal_ctrl.sv, found {len(found)}")
    return int(found[0], 2)


def judge(values, vdd, code, trim=0b10):
    """Checks as (name, passed, detail) for one run."""
    cycles = math.floor(values["done_delay"] / values["period"] + 1e-6) + 1
    checks = [
        ("cal_cycles", cycles == DONE_CYCLE, f"{cycles} cycles, expected {DONE_CYCLE}"),
        ("clk_to_q", CLK_TO_Q[0] <= values["clk_to_q"] <= CLK_TO_Q[1],
         f"{values['clk_to_q'] * 1e9:.3f} ns after edge {DONE_CYCLE}"),
        ("done_rise", RISE_10_90[0] <= values["done_rise"] <= RISE_10_90[1],
         f"10-90% in {values['done_rise'] * 1e12:.1f} ps"),
        ("code_ps", abs(values["code_ps_final"] - code) < 0.01,
         f"{values['code_ps_final']:g}, expected {code}"),
        ("code_drv", abs(values["code_drv_final"] - (code + OFFSET)) < 0.01,
         f"{values['code_drv_final']:g}, expected {code + OFFSET}"),
        ("driver_idle", abs(values["drv_before"]) < 0.01 and abs(values["half_before"]) < 0.01 * vdd,
         f"code_drv {values['drv_before']:g}, half_en {values['half_before']:g} V before cal_done"),
        ("high_level", all(abs(values[name] - vdd) < 0.01 * vdd for name in ("half_final", "done_final")),
         f"half_en {values['half_final']:g} V, cal_done {values['done_final']:g} V at vdd {vdd:g} V"),
        ("no_error", values["err_max"] < 0.1 * vdd, f"cal_err peak {values['err_max']:g} V"),
        ("trim", all(abs(values[name] - trim) < 0.01 for name in ("trim_first", "trim_final")),
         f"trim {values['trim_first']:g} then {values['trim_final']:g}, expected {trim}"),
        ("reg_dout_idle", values["dout_max"] < 0.1 * vdd, f"reg_dout peak {values['dout_max']:g} V"),
    ]
    return checks


def run_ngspice(lines, deck_path):
    deck_path.write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise SmokeError("ngspice not found") from None
    log = result.stdout + result.stderr
    deck_path.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise SmokeError(f"ngspice exited with {result.returncode}, see {deck_path.with_suffix('.log')}")
    found = problems(log)
    if found:
        raise SmokeError("ngspice reported: " + " | ".join(found[:5]))
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--root", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    root = pathlib.Path(args.root).resolve()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    passed = failed = 0

    try:
        # ngspice lowercases the d_cosim file name, so such a root cannot work.
        if str(root) != str(root).lower():
            raise SmokeError(f"project root {root} has capitals, which ngspice drops from the d_cosim path")
        lines = flatten(args.deck, root)
        code = math.floor(read_param(lines, "target"))
        trim = trim_reset(root)
        for vdd in SUPPLIES:
            log = run_ngspice(set_param(lines, "vdd", vdd), out / f"smoke_{vdd:g}.cir")
            for name, ok, detail in judge(parse_measures(log), vdd, code, trim):
                print(f"{'pass' if ok else 'FAIL'} vdd={vdd:g} {name}: {detail}")
                passed += ok
                failed += not ok
    except SmokeError as error:
        print(f"FAIL: {error}")
        failed += 1

    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
