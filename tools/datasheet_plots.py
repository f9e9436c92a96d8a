#!/usr/bin/env python3
"""Datasheet curves from sign-off's own benches: gain against frequency, and the power sweep."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402
import rf_bench  # noqa: E402
from kit_corner import locked_corners  # noqa: E402

CONFIG = "signoff/spurcal.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
POWER_CORNERS = ("tt", "ff_cold")
COLORS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


def simulate(bench, corner, build):
    """One bench at one corner through signoff sim, at the corner's own vrf; returns its run folder."""
    out = build / f"{bench}_{corner['name']}"
    vrf = corner["params"]["vrf"]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0",
               "--at", f"vrf={vrf}", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (build / f"{bench}_{corner['name']}.log").write_text(result.stdout + result.stderr)
    runs = sorted((out / "spec" / bench).glob(f"{corner['name']}*"))
    if result.returncode not in (0, 1) or len(runs) != 1:
        raise meas.MeasError(f"signoff sim {bench} at {corner['name']} left {len(runs)} runs, "
                             f"see {build / (bench + '_' + corner['name'] + '.log')}")
    return runs[0], vrf


def gain_plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for name, (work, _) in runs.items():
        freq, _, _, s21, _ = rf_bench.mixed_mode(work / "band.dat")
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(s21)), color=COLORS[name], label=name)
    axes.axvspan(2.45, 2.55, color="0.9")
    axes.axhline(14, color="0.4", ls="--", lw=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transducer gain S21 (dB)")
    axes.set_title("Small-signal gain after calibration and trim, extracted power stage", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90, pil_kwargs={"optimize": True})


def power_plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.4), sharex=True)
    for name, (work, vrf) in runs.items():
        volts = {"vvdd": locked_corners()[name]["vdd"], "vvdrv": vrf, "vvps": vrf, "vvaux": vrf}
        pout, pae, _ = rf_bench.sweep_curves(work, volts)
        p1db_out, p1db_in, _ = meas.p1db(rf_bench.SWEEP_DBM, pout)
        top.plot(rf_bench.SWEEP_DBM, pout, color=COLORS[name], label=f"{name} output power")
        top.plot(rf_bench.SWEEP_DBM, pout - rf_bench.SWEEP_DBM, color=COLORS[name], ls="--",
                 label=f"{name} gain")
        top.plot([p1db_in], [p1db_out], "o", color=COLORS[name])
        bottom.plot(rf_bench.SWEEP_DBM, pae, color=COLORS[name], label=name)
    top.set_ylabel("output power (dBm), gain (dB)")
    top.set_title("Single tone at 2.5 GHz, extracted power stage (dots: P1dB)", fontsize=9)
    top.grid(alpha=0.3)
    top.legend(fontsize=7)
    bottom.set_xlabel("available input power (dBm)")
    bottom.set_ylabel("PAE (%)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90, pil_kwargs={"optimize": True})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    build = args.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    corners = locked_corners()

    jobs = [("sparam", name) for name in CORNERS] + [("power", name) for name in POWER_CORNERS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(lambda job: simulate(job[0], corners[job[1]], build), jobs))
    runs = dict(zip(jobs, results))

    gain_plot({name: runs[("sparam", name)] for name in CORNERS}, args.doc / "gain_vs_freq.png")
    power_plot({name: runs[("power", name)] for name in POWER_CORNERS}, args.doc / "power_sweep.png")
    print(f"wrote {args.doc / 'gain_vs_freq.png'} and {args.doc / 'power_sweep.png'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except meas.MeasError as err:
        print(f"datasheet_plots: {err}", file=sys.stderr)
        sys.exit(1)
