#!/usr/bin/env python3
"""Design sweep of the power stage's room: P1dB, PAE and drain peak against load, widths and a fixed vcas.

Each run copies circuits/ into its own folder, scales the output balun's
primary (inductance and series loss together, so Q stays 10), sets the
balun's primary MIMs, scales the CS and cascode arrays, and holds vcas from
a voltage source. The fixed vcas exists in these design runs only. The
power bench then runs as in sign-off, trim searches included, with the
schematic power stage and sign-off's ngspice settings.

The design-only --trim option moves the cascode gate generator's output
instead: a source in series with the bottom of its level stack shifts vrep
and vcas together, so vcas_ok and the calibration run as they would.

Usage: python3 tools/load_sweep.py --build DIR --corner C [--corner C] --vrf V
       --primary 1.0,0.7 --width 1.0,1.2 --mim 15,22 --vcas 2.0,2.1 [--trim -0.05,0.05] [--jobs N]
"""

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PRIMARY_HALF_NH = 1.868
PRIMARY_HALF_OHM = 5.58
ARRAY_UM = 300.0
FINGER_UM = 5.0


def numbers(text):
    return [float(value) for value in text.split(",")]


def scale_passives(text, primary, mim):
    """Output balun primary scaled by primary, primary MIMs mim um square."""
    text = re.sub(r"^(lo[pn] \S+ \S+) \S+$", lambda m: f"{m.group(1)} {PRIMARY_HALF_NH * primary:.4f}n",
                  text, flags=re.MULTILINE)
    text = re.sub(r"^(ro[pn] \S+ \S+) \S+$", lambda m: f"{m.group(1)} {PRIMARY_HALF_OHM * primary:.4f}",
                  text, flags=re.MULTILINE)
    text = re.sub(r"^(xco[pn] .* sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+",
                  lambda m: f"{m.group(1)} w={mim:g} l={mim:g}", text, flags=re.MULTILINE)
    return text


def resize(text, names, width):
    """Instances whose names match names at width um, 5 um fingers, shared diffusion."""
    nf = round(width / FINGER_UM)
    width = nf * FINGER_UM
    area = 0.15 * width
    perimeter = width + 0.3 * nf

    def one(match):
        return f"{match.group(1)} w={width:g} l={match.group(2)} nf={nf} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"

    return re.sub(rf"^({names} .*?) w=\S+ l=(\S+) nf=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+", one, text, flags=re.MULTILINE)


def scale_array(text, width):
    """CS and cascode arrays of both sides at width times their first size."""
    return resize(text, r"xc[sa][pn]", ARRAY_UM * width)


def scale_replica(text, width):
    """Replica CS and cascode at width um."""
    return resize(text, r"xrc[sa]", width)


def fixed_vcas(text, vcas):
    """vcas from a source of its own; the generator drives a dummy node."""
    old = "xvcg ivcas vrf_aux vdd vss vcas vcas_ok vcas_gen"
    if old not in text:
        raise SystemExit("load_sweep: vcas_gen instance not found in spurcal.spice")
    return text.replace(old, f"xvcg ivcas vrf_aux vdd vss vcas_free vcas_ok vcas_gen\nvvcas_design vcas vss {vcas:g}")


def trim_generator(text, trim):
    """The generator's level stack ends on a source of trim volts instead of vss."""
    pattern = r"^(xrlev pmid) vss (vss .*)$"
    if not re.search(pattern, text, flags=re.MULTILINE):
        raise SystemExit("load_sweep: level resistor not found in vcas_gen.spice")
    return re.sub(pattern, lambda m: f"{m.group(1)} vtrim {m.group(2)}\nvvcas_trim vtrim vss {trim:g}",
                  text, flags=re.MULTILINE)


def drain_probe(text):
    """A differential AC current into the power-stage drains, for the load seen there."""
    anchor = "xps gp gn pdp pdn"
    if anchor not in text:
        raise SystemExit("load_sweep: power_stage instance not found in spurcal.spice")
    return text.replace(anchor, "izp 0 pdp dc 0 ac {0.5*portac}\nizn pdn 0 dc 0 ac {0.5*portac}\n" + anchor)


def shift_code(text, shift):
    """The RF bench holds the trim code plus shift, so the array runs off its calibrated density."""
    anchor = 'echo "trim_code_ps = $&code"'
    if anchor not in text:
        raise SystemExit("load_sweep: trim search not found in rf_bench.py")
    return text.replace(anchor, f"let code = code + {shift}\n{anchor}")


def prepare(folder, primary, width, mim, vcas, probe=False, shift=0, replica=0, trim=0):
    copy = folder / "root"
    if copy.exists():
        shutil.rmtree(copy)
    for name in ("circuits", "rtl", "signoff", "benches", "meas", "tools"):
        shutil.copytree(ROOT / name, copy / name)
    circuits = copy / "circuits"
    (circuits / "passives.spice").write_text(scale_passives((circuits / "passives.spice").read_text(), primary, mim))
    stage = scale_array((circuits / "power_stage.spice").read_text(), width)
    if replica:
        stage = scale_replica(stage, replica)
    (circuits / "power_stage.spice").write_text(stage)
    if trim:
        generator = circuits / "vcas_gen.spice"
        generator.write_text(trim_generator(generator.read_text(), trim))
    top = (circuits / "spurcal.spice").read_text()
    if vcas > 0:
        top = fixed_vcas(top, vcas)
    if probe:
        top = drain_probe(top)
    (circuits / "spurcal.spice").write_text(top)
    if shift:
        bench = copy / "benches" / "rf_bench.py"
        bench.write_text(shift_code(bench.read_text(), shift))
    return copy


def run_one(job):
    corner, vrf, primary, width, mim, vcas, build, init, bench, shift, replica, trim = job
    name = (f"{bench}_{corner}_v{vrf:g}_p{primary:g}_w{width:g}_m{mim:g}_c{vcas:g}" + (f"_s{shift}" if shift else "")
            + (f"_r{replica:g}" if replica else "") + (f"_t{trim:g}" if trim else ""))
    folder = build / name
    folder.mkdir(parents=True, exist_ok=True)
    copy = prepare(folder, primary, width, mim, vcas, probe=bench == "zout", shift=shift, replica=replica, trim=trim)
    script = (
        "import os, sys\n"
        f"sys.path.insert(0, {str(copy / 'tools')!r})\n"
        f"sys.path.insert(0, {str(copy / 'benches')!r})\n"
        f"sys.path.insert(0, {str(copy)!r})\n"
        "from rf_design import prepare\n"
        "from kit_corner import chosen_corners\n"
        "from pathlib import Path\n"
        f"corner = dict(chosen_corners([{corner!r}], 'load_sweep')[0])\n"
        f"corner['params'] = dict(corner['params'], vrf={vrf})\n"
        f"prepare(corner, Path({str(folder)!r}), Path({str(copy)!r}))\n"
        "import rf_bench\n"
        f"sys.argv = ['rf_bench', {bench!r}]\n"
        f"bench = {bench!r}\n"
        "if bench == 'power':\n"
        "    rf_bench.power()\n"
        "else:\n"
        "    analysis = ['ac lin 51 2.0g 3.0g', 'let z = 2*(v(xdut.pdp) - v(xdut.pdn))',\n"
        "                'let zm = mag(z)', 'let zr = real(z)', 'let zi = imag(z)',\n"
        "                'meas ac zpeak max zm',\n"
        "                'meas ac r25 find zr at=2.5g', 'meas ac x25 find zi at=2.5g',\n"
        "                'echo \"zpeak = $&zpeak\"',\n"
        "                'echo \"r25 = $&r25\"', 'echo \"x25 = $&x25\"']\n"
        "    rf_bench.run(rf_bench.deck('rsp rf_inp 0 25\\nrsn rf_inn 0 25\\nrload rf_out 0 50', '\\n'.join(analysis), title='zout'), 'zout')\n"
    )
    env = os.environ | {"SPICE_USERINIT_DIR": str(init)}
    result = subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True, text=True, env=env)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    text = result.stdout + "".join(path.read_text() for path in folder.glob("zout.log"))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE))
    peak = re.search(r"^zpeak\s+=\s+\S+ at=\s+(\S+)", text, flags=re.MULTILINE)
    if peak:
        figures["fpeak_ghz"] = f"{float(peak.group(1)) / 1e9:.3f}"
    if result.returncode != 0:
        tail = (result.stderr.strip().splitlines() or ["no output"])[-1]
        return name, f"FAIL {tail[:160]}"
    keys = {"power": ("tank_code", "code_ps", "p1db_dbm", "pae_pct", "drain_peak_v", "gate_phase_deg"),
            "zout": ("tank_code", "zpeak", "fpeak_ghz", "r25", "x25")}[bench]
    return name, " ".join(f"{key}={figures.get(key, '?')}" for key in keys)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--vrf", type=float, required=True)
    parser.add_argument("--primary", type=numbers, default=[1.0])
    parser.add_argument("--width", type=numbers, default=[1.0])
    parser.add_argument("--mim", type=numbers, default=[15.0])
    parser.add_argument("--vcas", type=numbers, default=[0.0], help="0 keeps the generator")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", choices=("power", "zout"), default="power")
    parser.add_argument("--shift", type=lambda text: [int(v) for v in text.split(",")], default=[0],
                        help="power-stage code shifts from the trim code")
    parser.add_argument("--replica", type=float, default=0, help="replica width in um (0 keeps it)")
    parser.add_argument("--trim", type=numbers, default=[0.0],
                        help="shifts of the generator's vcas in V, design runs only (0 keeps it)")
    args = parser.parse_args()

    build = args.build.resolve()
    init = build / "spice_init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    jobs = [(corner, args.vrf, primary, width, mim, vcas, build, init, args.bench, shift, args.replica, trim)
            for corner, (primary, mim), width, vcas, shift, trim in itertools.product(
                args.corner, zip(args.primary, args.mim), args.width, args.vcas, args.shift, args.trim)]
    with ThreadPoolExecutor(args.jobs) as pool:
        for name, line in pool.map(run_one, jobs):
            print(f"{name}: {line}", flush=True)


if __name__ == "__main__":
    main()
