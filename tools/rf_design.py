#!/usr/bin/env python3
"""Design runs of the RF path outside sign-off: per-stage AM-AM and AM-PM, and the transistor two-tone."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
import tomllib
from pathlib import Path

import numpy as np

TOOLS = Path(__file__).resolve().parent
sys.path.insert(0, str(TOOLS.parent / "benches"))
sys.path.insert(0, str(TOOLS.parent))
import meas  # noqa: E402
import rf_bench  # noqa: E402
import tones  # noqa: E402
from kit_corner import chosen_corners, write_corner  # noqa: E402
from meas import envelope  # noqa: E402

CELLS = Path("libs.ref") / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SETTLE = tones.SETTLE
LOWER, UPPER, IM_LOWER, IM_UPPER, GRID = tones.LOWER, tones.UPPER, tones.IM_LOWER, tones.IM_UPPER, tones.GRID

PROBES = {"source": ("srcp", "srcn"), "driver": ("xdut.ddp", "xdut.ddn"),
          "gate": ("xdut.gp", "xdut.gn"), "output": ("rf_out", None)}


def prepare(corner, folder, root):
    """Write the corner header and the leaf netlist, and point rf_bench at them."""
    pdk = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A")
    cells = tomllib.loads((root / "signoff" / "spurcal.toml").read_text())["library"]["cells"]
    write_corner(corner, folder)
    (folder / "leaves.spice").write_text("".join(
        [f".include {pdk / CELLS}\n"] + [f".include {root / 'circuits' / cell}.spice\n" for cell in cells]))
    os.environ.update(SIGNOFF_HEADER=str(folder / "corner.spice"), SIGNOFF_NETLIST=str(folder / "leaves.spice"),
                      SIGNOFF_VDD=str(corner["vdd"]), SIGNOFF_VRF=str(corner["params"]["vrf"]),
                      SIGNOFF_DIR=str(folder))


def saves():
    nodes = sorted({node for pair in PROBES.values() for node in pair if node})
    return " ".join(f"v({node})" for node in nodes)


def probe(data, name):
    plus, minus = PROBES[name]
    v = data[f"v({plus})"].real
    return v - data[f"v({minus})"].real if minus else v


def sweep(root, title, levels):
    """Single-tone sweep: output power, and gain and phase of each stage against the source."""
    steps = []
    for index, pin in enumerate(levels):
        steps += [f"alterparam vs = {tones.source_volts(pin):.6e}", "reset",
                  f"tran 10p {SETTLE + rf_bench.WINDOW_PERIODS / rf_bench.TONE:.4g} 0 10p",
                  f"wrdata sweep{index}.dat {saves()}"]
    work, code = rf_bench.run(rf_bench.deck(tones.sources([rf_bench.TONE]), f"save {saves()}\n" + "\n".join(steps),
                                            title, root), title)
    rows = []
    for index, pin in enumerate(levels):
        data = meas.read_wrdata(work / f"sweep{index}.dat")
        t = data["scale"]
        phasor = {name: meas.tone_phasor(t, probe(data, name), rf_bench.TONE, rf_bench.WINDOW_PERIODS)
                  for name in PROBES}
        rows.append((pin, meas.dbm(meas.sine_power(phasor["output"], rf_bench.LOAD_OHM)), phasor))
    return code, rows


def stage_table(rows):
    """Gain (dB) and phase (degrees) of the driver, the interstage to the gates, and the power stage."""
    pairs = {"driver": ("source", "driver"), "gates": ("source", "gate"), "ps": ("gate", "output"),
             "total": ("source", "output")}
    table = []
    for pin, pout, phasor in rows:
        entry = {"pin": pin, "pout": pout}
        for label, (start, end) in pairs.items():
            ratio = phasor[end] / phasor[start]
            entry[f"{label}_db"] = 20 * np.log10(abs(ratio))
            entry[f"{label}_deg"] = np.degrees(np.angle(ratio))
        table.append(entry)
    first = dict(table[0])
    for entry in table:
        for label in pairs:
            entry[f"{label}_deg"] = (entry[f"{label}_deg"] - first[f"{label}_deg"] + 180) % 360 - 180
            entry[f"{label}_ddb"] = entry[f"{label}_db"] - first[f"{label}_db"]
    return table


def response(root, title):
    """Small-signal gain to the power-stage gates and to the output, 1.5 to 3.5 GHz."""
    ports = "\n".join(["vsp srcp 0 dc 0 ac 0.5", "vsn srcn 0 dc 0 ac -0.5",
                       "rsp srcp rf_inp 25", "rsn srcn rf_inn 25", "rload rf_out 0 50"])
    analysis = f"save {saves()}\nac lin 201 1.5g 3.5g\nwrdata ac.dat {saves()}"
    work, code = rf_bench.run(rf_bench.deck(ports, analysis, title, root), title)
    data = meas.read_wrdata(work / "ac.dat")
    freq = data["scale"].real
    for name in ("gate", "output"):
        gain = 20 * np.log10(np.abs(probe_ac(data, name)))
        top = int(np.argmax(gain))
        at = lambda f: np.interp(f, freq, gain)  # noqa: E731
        print(f"{name}: {at(rf_bench.TONE):.2f} dB at 2.5 GHz, peak {gain[top]:.2f} dB at {freq[top] / 1e9:.3f} GHz, "
              f"tilt {at(2.55e9) - at(2.45e9):+.2f} dB")


def probe_ac(data, name):
    plus, minus = PROBES[name]
    return data[f"v({plus})"] - data[f"v({minus})"] if minus else data[f"v({plus})"]


def twotone(root, title, pin_dbm):
    """Two-tone at one input power per tone: output per tone and both IM3 products, in dBm."""
    analysis = tones.twotone_analysis(pin_dbm, saves(), f"{title}.dat")
    work, code = rf_bench.run(rf_bench.deck(tones.sources([LOWER, UPPER]), analysis, title, root), title)
    data = meas.read_wrdata(work / f"{title}.dat")
    amps = tones.twotone_products(data["scale"], probe(data, "output"))
    return code, [meas.dbm(meas.sine_power(a, rf_bench.LOAD_OHM)) for a in amps]


RECORD_HEAD = """# Transistor two-tone at 6 dB back-off

Written by `make twotone` (tools/rf_design.py). Schematic of every block, with the
codes of the trim search; tones {lower} and {upper} GHz at the level that puts their
total output 6 dB below the output P1dB of a single-tone sweep at the same corner.
The level is read off that sweep as the envelope model would, and the run is repeated
once at a corrected level if its total misses by more than 0.1 dB.
IMD3 is each third-order product against its neighbouring tone.

| corner | code | gain (dB) | P1dB (dBm) | total out (dBm) | IMD3 lower (dBc) | IMD3 upper (dBc) |
|---|---|---|---|---|---|---|
"""
SUMMARY = re.compile(r"^(\w+): code (\d+), small-signal gain (\S+) dB, P1dB (\S+) dBm")
TOTAL = re.compile(r"total (\S+) dBm$")


def record_row(corner, text):
    """One table row from a corner's printed run; anything missing stops the record."""
    values = {}
    for line in text.splitlines():
        if match := SUMMARY.match(line):
            values.update(code=match.group(2), gain=match.group(3), p1db=match.group(4))
        elif match := TOTAL.search(line):
            values["total"] = match.group(1)
        elif line.startswith("imd3_"):
            name, _, number = line.partition(" = ")
            try:
                value = float(number)
            except ValueError:
                value = float("nan")
            if not np.isfinite(value):
                raise meas.MeasError(f"{corner}: {line!r} is not a figure")
            values[name] = f"{value:.2f}"
    needed = ["code", "gain", "p1db", "total", "imd3_lower_dbc", "imd3_upper_dbc"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise meas.MeasError(f"{corner}: no {', '.join(missing)} in its run")
    return "| " + " | ".join([corner] + [values[name] for name in needed]) + " |"


def record(corners, build, path):
    """Two-tone at each corner, one process each, and the table of results."""
    def one(corner):
        command = [sys.executable, __file__, "twotone", "--corner", corner, "--step", "3", "--build", str(build)]
        result = subprocess.run(command, capture_output=True, text=True)
        (build / f"{corner}.txt").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise meas.MeasError(f"{corner}: the two-tone run failed, see {build / corner}.txt")
        return record_row(corner, result.stdout)

    build.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(one, corners))
    path.write_text(RECORD_HEAD.format(lower=LOWER / 1e9, upper=UPPER / 1e9) + "\n".join(rows) + "\n")
    print(path.read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["ac", "sweep", "twotone", "record"])
    parser.add_argument("--corner", action="append")
    parser.add_argument("--record", type=Path, help="table written by 'record'")
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--root", type=Path, default=TOOLS.parent, help="project copy whose circuits to use")
    parser.add_argument("--step", type=float, default=1.5, help="sweep step in dB")
    parser.add_argument("--pin", type=float, help="two-tone input per tone in dBm, in place of a sweep")
    parser.add_argument("--offset", type=int, help="driver code offset for this run, in place of the logic's")
    args = parser.parse_args()
    if args.what == "record":
        names = args.corner or ["tt", "ss_hot", "ss_cold", "ff_cold"]
        chosen_corners(names, "rf_design")
        record(names, args.build.resolve(), args.record)
        return 0
    corner = chosen_corners(args.corner or ["tt"], "rf_design")[0]
    if args.offset is not None:
        rf_bench.OFFSET = args.offset
    folder = args.build.resolve() / corner["name"]
    prepare(corner, folder, args.root.resolve())
    root = args.root.resolve()

    if args.what == "ac":
        response(root, "ac")
        return 0
    if args.what == "twotone" and args.pin is not None:
        report_twotone(root, args.pin)
        return 0
    levels = np.concatenate([[-30.0, -28.5], np.arange(-27.0, 0.0, args.step)])
    code, rows = sweep(root, "sweep", levels)
    table = stage_table(rows)
    p1db_out, p1db_in, gain_ss = meas.p1db(levels, np.array([entry["pout"] for entry in table]))
    print(f"{corner['name']}: code {code}, small-signal gain {gain_ss:.2f} dB, "
          f"P1dB {p1db_out:.2f} dBm out at {p1db_in:.2f} dBm in")
    print(f"{'pin':>6} {'pout':>6} | {'drv dB':>7} {'drv deg':>7} | {'gate dB':>7} {'gate deg':>8} | "
          f"{'ps dB':>6} {'ps deg':>6} | {'tot dB':>6} {'tot deg':>7}")
    for entry in table:
        print(f"{entry['pin']:6.1f} {entry['pout']:6.2f} | {entry['driver_ddb']:7.2f} {entry['driver_deg']:7.2f} | "
              f"{entry['gates_ddb']:7.2f} {entry['gates_deg']:8.2f} | {entry['ps_ddb']:6.2f} {entry['ps_deg']:6.2f} | "
              f"{entry['total_ddb']:6.2f} {entry['total_deg']:7.2f}")
    if args.what == "twotone":
        target = p1db_out - envelope.BACKOFF_DB
        level = envelope.twotone_level(levels, [entry["pout"] for entry in table],
                                       [entry["total_deg"] for entry in table], target)
        names = iter(["twotone", "twotone_again"])
        _, _, total = envelope.confirm_level(lambda pin: (None, report_twotone(root, pin, next(names))), level, target)
        print(f"backoff_db = {p1db_out - total:.3f}")
    return 0


def report_twotone(root, pin_tone, title="twotone"):
    """Print the two-tone's tones and IMD3 at pin_tone per tone and return its total output in dBm."""
    code, (im_low, low, high, im_high) = twotone(root, title, pin_tone)
    total = 10 * np.log10(10 ** (low / 10) + 10 ** (high / 10))
    print(f"twotone at {pin_tone:.2f} dBm per tone in: tones {low:.2f} and {high:.2f} dBm, total {total:.2f} dBm")
    print(f"imd3_lower_dbc = {im_low - low:.2f}")
    print(f"imd3_upper_dbc = {im_high - high:.2f}")
    return total


if __name__ == "__main__":
    try:
        sys.exit(main())
    except meas.MeasError as err:
        print(f"rf_design: {err}", file=sys.stderr)
        sys.exit(1)
