#!/usr/bin/env python3
"""gm3 of the cascoded CS device against current density, with the bias points of both stages."""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kit_corner import SPICE_INIT, chosen_corners, corner_header

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ratios  # noqa: E402
from meas import MeasError, parse_log_values, read_wrdata  # noqa: E402
from meas.checks import increasing, same_length, vector  # noqa: E402

SWEEP_DECK = ROOT / "benches" / "gm3_sweep.sp"
BIAS_DECK = ROOT / "benches" / "gm3_bias.sp"
CELLS = Path("libs.ref") / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
DEFAULT_CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MAX_JOBS = 4
CODES = [24, 32, 55]
OFFSET = ratios.offset()
HALF_WINDOW = 40
ORDER = 5
DEFAULT_VCAS = ".param vcas=2.2"
BIAS_FIGURES = ["code_drv", "id_ps_p", "id_ps_n", "id_drv_p", "id_drv_n", "id_ps_bias",
                "id_drv_bias", "vgs_ps", "vds_ps", "vgs_drv", "vds_drv", "vcas"]
COLORS = {"tt": "tab:blue", "ss_hot": "tab:orange", "ss_cold": "tab:green", "ff_cold": "tab:red"}


# measurement

def taylor_coefficients(v, i, half=HALF_WINDOW, order=ORDER):
    """Fit a polynomial of the given order to i(v) over 2 half + 1 samples about each sample.

    The results are the Taylor coefficients of the fit at the interior samples,
    i(v0 + x) = i + gm1 x + gm2 x^2 + gm3 x^3, so gm2 and gm3 are the second and
    third derivatives over 2 and 6. The step of v must be uniform.
    """
    v = increasing("v", v)
    i = vector("i", i)
    same_length(v=v, i=i)
    if order < 3 or order >= 2 * half + 1:
        raise MeasError(f"order {order} must be at least 3 and below the window of {2 * half + 1} points")
    if v.size < 2 * half + 1:
        raise MeasError(f"{v.size} points are fewer than the window of {2 * half + 1}")
    steps = np.diff(v)
    step = steps.mean()
    if np.ptp(steps) > 1e-6 * step:
        raise MeasError(f"v steps are not uniform ({steps.min():.6g} to {steps.max():.6g})")

    # Fit on whole-number offsets and scale afterwards, which keeps the
    # Vandermonde matrix well conditioned for any step.
    offsets = np.arange(-half, half + 1)
    fit = np.linalg.pinv(np.vander(offsets, order + 1, increasing=True))[:4]
    windows = np.lib.stride_tricks.sliding_window_view(i, 2 * half + 1)
    coefficients = windows @ fit.T / step ** np.arange(4)
    inner = slice(half, v.size - half)
    return {"v": v[inner], "i": coefficients[:, 0], "gm1": coefficients[:, 1],
            "gm2": coefficients[:, 2], "gm3": coefficients[:, 3]}


def zero_crossing(density, gm3):
    """Density where gm3 first falls from positive to zero or below, interpolated linearly."""
    density = increasing("density", density)
    gm3 = vector("gm3", gm3)
    same_length(density=density, gm3=gm3)
    falls = np.flatnonzero((gm3[:-1] > 0) & (gm3[1:] <= 0))
    if falls.size == 0:
        raise MeasError(f"gm3 never falls from positive to negative between "
                        f"{density[0]:.4g} and {density[-1]:.4g}")
    k = falls[0]
    return density[k] + (density[k + 1] - density[k]) * gm3[k] / (gm3[k] - gm3[k + 1])


def read_sweep(path, width):
    """Density and gm per width of one wrdata file of the sweep deck.

    Per-width figures stay in SI units, and A/m is the same number as uA/um.
    """
    width = float(width)
    if not width > 0:
        raise MeasError(f"{path}: device width {width} is not positive")
    data = read_wrdata(path, ["id", "vds"])
    if data["id"][0] <= 0:
        raise MeasError(f"{path}: Id at the start of the sweep is {data['id'][0]:.4g}, not positive")
    try:
        increasing("id", data["id"])
    except MeasError as err:
        raise MeasError(f"{path}: {err}, so a point did not converge") from None
    fit = taylor_coefficients(data["scale"], data["id"])
    vds = data["vds"][HALF_WINDOW:data["vds"].size - HALF_WINDOW]
    return {"v": fit["v"], "vds": vds, "density": fit["i"] / width,
            "gm1": fit["gm1"] / width, "gm2": fit["gm2"] / width, "gm3": fit["gm3"] / width}


def bias_points(text):
    """CS densities in A/m of both stages at each code, from the bias deck's output."""
    names = ["w_ps", "w_drv"] + [f"{figure}_{code}" for code in CODES for figure in BIAS_FIGURES]
    values = parse_log_values(text, names)
    points = {"ps": {}, "drv": {}, "values": values}
    for code in CODES:
        if values[f"code_drv_{code}"] != code + OFFSET:
            raise MeasError(f"driver code {values[f'code_drv_{code}']:g} at code {code}, "
                            f"expected {code + OFFSET}")
        for stage in ("ps", "drv"):
            plus, minus = values[f"id_{stage}_p_{code}"], values[f"id_{stage}_n_{code}"]
            if not (plus > 0 and minus > 0) or abs(plus - minus) > 0.01 * max(plus, minus):
                raise MeasError(f"{stage} CS currents {plus:.4g} and {minus:.4g} at code {code} "
                                f"are not a matched pair")
            points[stage][code] = (plus + minus) / 2 / values[f"w_{stage}"]
    return points


# runs

def ngspice(deck, folder, name):
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=1200)
    except FileNotFoundError:
        raise MeasError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasError(f"{deck.name} timed out in {folder}") from None
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise MeasError(f"{deck.name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise MeasError(f"{deck.name}: {errors[0]}, see {folder / name}.log")
    return result.stdout


def run_corner(folder):
    """Bias points first, then the sweep at the vcas that the circuit itself has at the middle code."""
    bias = bias_points(ngspice(BIAS_DECK, folder, "gm3_bias"))
    vcas = bias["values"][f"vcas_{CODES[1]}"]
    if not 1.0 < vcas < 3.0:
        raise MeasError(f"vcas of {vcas:.4g} V at code {CODES[1]} is not a cascode gate")
    text = SWEEP_DECK.read_text()
    if text.count(DEFAULT_VCAS) != 1:
        raise MeasError(f"{SWEEP_DECK.name} has no single line {DEFAULT_VCAS!r} to set")
    deck = folder / SWEEP_DECK.name
    deck.write_text(text.replace(DEFAULT_VCAS, f".param vcas={vcas:.6f}"))
    sweep_log = ngspice(deck, folder, "gm3_sweep")
    width = parse_log_values(sweep_log, ["w_cs"])["w_cs"]
    result = read_sweep(folder / "gm3_sweep.dat", width)
    result["crossing"] = zero_crossing(result["density"], result["gm3"])
    result["vcas"] = vcas
    result["bias"] = bias
    top = result["density"][-1]
    for stage in ("ps", "drv"):
        for code, density in result["bias"][stage].items():
            if not result["density"][0] <= density <= top:
                raise MeasError(f"{stage} density {density:.4g} A/m at code {code} is outside the sweep")
    return result


def prepare(corner, folder, cells):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(corner_header(corner) + f".param offset={OFFSET}\n")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "cells.spice").write_text(f".include {cells}\n")


# report

def sides(result):
    crossing = result["crossing"]
    below = [result["bias"]["ps"][code] < crossing for code in CODES]
    above = [result["bias"]["drv"][code] > crossing for code in CODES]
    return below, above


def table(results):
    codes = "".join(f"{code:>8}" for code in CODES)
    lines = [f"{'':18}{'power stage (uA/um)':>24}{'driver (uA/um)':>24}   {'power stage':<14}driver",
             f"{'corner':<9}{'vcas':>6}{'crossing':>9}{codes}{codes}   {'below':<14}above"]
    for name, result in results.items():
        below, above = sides(result)
        lines.append(f"{name:<9}{result['vcas']:>6.3f}{result['crossing']:>9.2f}"
                     + "".join(f"{result['bias'][stage][code]:>8.2f}"
                               for stage in ("ps", "drv") for code in CODES)
                     + "   " + f"{' '.join('yes' if ok else 'NO ' for ok in below):<14}"
                     + " ".join("yes" if ok else "NO " for ok in above))
    lines.append(f"crossing in uA/um; columns are power-stage codes, the driver runs at code + {OFFSET}")
    return "\n".join(lines)


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, result in results.items():
        color = COLORS.get(name, "0.3")
        density, gm3 = result["density"], result["gm3"]
        shown = density >= 0.5
        axes.plot(density[shown], gm3[shown], color=color, lw=1.3,
                  label=f"{name}, zero at {result['crossing']:.1f} uA/um")
        axes.axvline(result["crossing"], color=color, ls=":", lw=0.9)

        # band over the code extremes, marker at code 32
        for stage, marker in (("ps", "o"), ("drv", "s")):
            points = result["bias"][stage]
            span = (density >= points[CODES[0]]) & (density <= points[CODES[-1]])
            axes.plot(density[span], gm3[span], color=color, lw=6, alpha=0.25, solid_capstyle="butt")
            ends = [points[CODES[0]], points[CODES[-1]]]
            axes.plot(ends, np.interp(ends, density, gm3), "|", color=color, ms=10, mew=1.5)
            middle = points[CODES[1]]
            axes.plot(middle, np.interp(middle, density, gm3), marker, color=color, ms=7,
                      mfc="white", mew=1.5)

    axes.axhline(0, color="0.4", lw=0.7)
    axes.set_xscale("log")
    axes.set_xlim(0.5, 100)
    axes.set_xlabel("Id / W (uA/um)")
    axes.set_ylabel("gm3 / W (uA/V$^3$ per um)")
    axes.set_title("nfet_01v8, L = 0.15 um, under its cascode: gm3 = (1/6) d$^3$Id/dVgs$^3$", fontsize=10)
    axes.grid(True, which="both", lw=0.3, color="0.85")
    handles, labels = axes.get_legend_handles_labels()
    handles += [Line2D([], [], ls="", marker="o", mfc="white", color="0.2"),
                Line2D([], [], ls="", marker="s", mfc="white", color="0.2"),
                Line2D([], [], color="0.2", lw=6, alpha=0.25)]
    labels += [f"power stage, code {CODES[1]}", f"driver, code {CODES[1]} + {OFFSET}",
               f"codes {CODES[0]} to {CODES[-1]}"]
    axes.legend(handles, labels, fontsize=8, loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build" / "gm3"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "gm3_sweep.png"))
    parser.add_argument("--corner", action="append", help="corner name, repeatable")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args()
    started = time.monotonic()

    names = args.corner or DEFAULT_CORNERS
    corners = {corner["name"]: corner for corner in chosen_corners(names, "gm3_sweep")}
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("gm3_sweep: PDK_ROOT is not set")
    cells = Path(pdk_root) / os.environ.get("PDK", "sky130A") / CELLS
    if not cells.is_file():
        raise SystemExit(f"gm3_sweep: no standard-cell netlist at {cells}")

    folders = {name: Path(args.build) / name for name in names}
    for name in names:
        prepare(corners[name], folders[name], cells)

    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, MAX_JOBS))) as pool:
        futures = {name: pool.submit(run_corner, folders[name]) for name in names}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (MeasError, OSError) as err:
                failures[name] = str(err)

    for name, reason in failures.items():
        print(f"{name}: FAIL, {reason}")
    if failures:
        print(f"{len(failures)} of {len(names)} corners failed, {args.plot} left as it was")
        return 1

    print(table(results))
    wrong = []
    for name, result in results.items():
        below, above = sides(result)
        wrong += [f"{name} power stage at code {code}" for code, ok in zip(CODES, below) if not ok]
        wrong += [f"{name} driver at code {code} + {OFFSET}" for code, ok in zip(CODES, above) if not ok]
    print("every bias point is on its intended side" if not wrong else
          f"{len(wrong)} bias points on the wrong side: " + "; ".join(wrong))
    plot(results, Path(args.plot))
    print(f"plot {args.plot}, {len(names)} corners in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
