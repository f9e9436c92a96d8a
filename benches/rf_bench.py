"""RF command benches: trim search on the transistor comparator, then S-parameters or a power sweep.

Usage: python3 benches/rf_bench.py sparam|power
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402
import ratios  # noqa: E402

OFFSET = ratios.offset()
TONE = 2.5e9
IREF = 50e-6
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
SWEEP_DBM = np.arange(-30.0, -2.0, 1.5)
SUPPLIES = ("vvdd", "vvdrv", "vvps", "vvaux")
DRAINS = ("xdut.pdp", "xdut.pdn", "xdut.ddp", "xdut.ddn")
GATES = ("xdut.gp", "xdut.gn")
# The phase at the power-stage gates is held up to this far below the input P1dB.
PHASE_BACKOFF_DB = 3.0
WINDOW_PERIODS = 20
BAND = (1.5e9, 3.5e9)
BAND_POINTS = 201
TILT_SPAN = 100e6

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/circuits/spurcal.spice
.param code_ps=32 code_drv=0 half=0 done=0 vs=0.001

* supplies and reference
vvdd vdd 0 {{vdd}}
vvdrv vrf_drv 0 {{vrf}}
vvps vrf_ps 0 {{vrf}}
vvaux vrf_aux 0 {{vrf}}
iiref 0 iref {iref}
riref iref 0 10meg

* codes held as logic levels
{levels}
vlhalf lhalf 0 {{vdd*half}}
vldone ldone 0 {{vdd*done}}

xdut rf_inp rf_inn rf_out vrf_drv vrf_ps vrf_aux vdd 0 iref cmp bias_ok
+ lp0 lp1 lp2 lp3 lp4 lp5 ld0 ld1 ld2 ld3 ld4 ld5 lhalf ldone spurcal_core
"""

# The search's vectors are made before the first analysis, so they live in the
# constant plot, which every later plot can still read and write.
SEARCH = """\
let code = 0
let weight = 32
let trial = 0
let final = 0
alterparam code_ps = 1
reset
op
echo "trim_cmp_code1 = $&v(cmp)"
alterparam code_ps = 63
reset
op
echo "trim_cmp_code63 = $&v(cmp)"
while weight >= 1
  let trial = code + weight
  alterparam code_ps = $&trial
  reset
  op
  if v(cmp) < {threshold}
    let code = trial
  end
  let weight = floor(weight / 2)
end
let final = code + {offset}
echo "trim_code_ps = $&code"
alterparam code_ps = $&code
alterparam code_drv = $&final
alterparam half = 1
alterparam done = 1
reset
"""


def levels():
    lines = []
    for bit in range(6):
        lines.append(f"vlp{bit} lp{bit} 0 {{vdd*(floor(code_ps/{1 << bit})-2*floor(code_ps/{2 << bit}))}}")
        lines.append(f"vld{bit} ld{bit} 0 {{vdd*(floor(code_drv/{1 << bit})-2*floor(code_drv/{2 << bit}))}}")
    return "\n".join(lines)


def deck(sources, analysis, title=None, root=ROOT):
    vdd = float(os.environ["SIGNOFF_VDD"])
    return "\n".join([
        f"spurcal {title or sys.argv[1]} bench",
        CIRCUIT.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=root, levels=levels(), iref=IREF),
        sources,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        SEARCH.format(threshold=vdd / 2, offset=OFFSET),
        analysis,
        ".endc",
        ".end",
    ])


def run(text, name):
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = work / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise meas.MeasError(f"ngspice failed on {path}, see {name}.log")
    values = meas.parse_log_values(result.stdout, ["trim_cmp_code1", "trim_cmp_code63", "trim_code_ps"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    if not values["trim_cmp_code1"] < threshold < values["trim_cmp_code63"]:
        raise meas.MeasError(f"end checks failed: the comparator reads {values['trim_cmp_code1']:.3f} V "
                             f"at code 1 and {values['trim_cmp_code63']:.3f} V at code 63")
    code = int(values["trim_code_ps"])
    if not 1 <= code <= 63 - OFFSET:
        raise meas.MeasError(f"trim search ended at code {code}, outside 1 to {63 - OFFSET}")
    return work, code


def sparam():
    ports = "\n".join([
        "vp1 rf_inp 0 dc 0 ac 1 portnum 1 z0 25",
        "vp2 rf_inn 0 dc 0 ac 1 portnum 2 z0 25",
        "vp3 rf_out 0 dc 0 ac 1 portnum 3 z0 50",
    ])
    names = " ".join(f"S_{row}_{col}" for row in "123" for col in "123")
    analysis = "\n".join([f"sp lin 100 0.1g 10g", f"wrdata sparam.dat {names}",
                          f"sp lin {BAND_POINTS} {BAND[0]:g} {BAND[1]:g}", f"wrdata band.dat {names}"])
    work, code = run(deck(ports, analysis), "sparam")
    k_min, delta_max = meas.stability_figures(*mixed_mode(work / "sparam.dat"))
    freq, _, _, s21, _ = mixed_mode(work / "band.dat")
    gain, tilt, peak = band_figures(freq, s21)
    print(f"gain_db = {gain:.3f}")
    print(f"tilt_db = {tilt:.3f}")
    print(f"peak_ghz = {peak / 1e9:.4f}")
    print(f"k_min = {k_min:.4f}")
    print(f"delta_max = {delta_max:.4f}")
    print(f"code_ps = {code}")


def mixed_mode(path):
    """Frequency and the differential-to-single-ended S11, S12, S21, S22 of one sp record."""
    data = meas.read_wrdata(path)
    return (data["scale"], *meas.differential_to_single(
        {f"{row}{col}": data[f"S_{row}_{col}"] for row in "123" for col in "123"}))


def band_figures(freq, s21):
    """Gain at the tone, in-band tilt (gain at the upper edge minus the lower), and the gain peak."""
    if not (freq[0] <= TONE - TILT_SPAN / 2 and TONE + TILT_SPAN / 2 <= freq[-1]):
        raise meas.MeasError(f"band record from {freq[0]:g} to {freq[-1]:g} Hz misses the tilt span")
    gain_db = 20 * np.log10(np.abs(s21))
    at = lambda f: np.interp(f, freq, gain_db)  # noqa: E731
    top = int(np.argmax(gain_db))
    if top in (0, len(freq) - 1):
        raise meas.MeasError(f"gain peak at the band edge {freq[top]:g} Hz")
    return at(TONE), at(TONE + TILT_SPAN / 2) - at(TONE - TILT_SPAN / 2), freq[top]


def compression_figures(work, volts):
    """P1dB, PAE and the highest cascode drain there, and the input P1dB, from the sweep records in work."""
    window = WINDOW_PERIODS / TONE
    pout, pae, peak = [], [], []
    for index, pin in enumerate(SWEEP_DBM):
        data = meas.read_wrdata(work / f"power{index}.dat")
        t = data["scale"]
        vout = meas.tone_phasor(t, data["v(rf_out)"].real, TONE, WINDOW_PERIODS)
        p_load = meas.sine_power(vout, LOAD_OHM)
        supplies = [(volts[name], meas.window_mean(t, data[f"i({name})"].real, t[-1] - window, t[-1]))
                    for name in SUPPLIES]
        last = t >= t[-1] - window
        pout.append(meas.dbm(p_load))
        pae.append(meas.pae_pct(p_load, meas.watts(pin), supplies))
        peak.append(max(data[f"v({node})"].real[last].max() for node in DRAINS))
    p1db_out, p1db_in, _ = meas.p1db(SWEEP_DBM, np.array(pout))
    return p1db_out, np.interp(p1db_in, SWEEP_DBM, pae), np.interp(p1db_in, SWEEP_DBM, peak), p1db_in


def gate_phase_figure(work, top_dbm):
    """Largest phase change (degrees) of the power-stage gates against the source, up to top_dbm of input."""
    levels = SWEEP_DBM[SWEEP_DBM <= top_dbm]
    if levels.size < 2:
        raise meas.MeasError(f"fewer than two sweep points at or below {top_dbm:.2f} dBm")
    phases = []
    for index in range(levels.size):
        data = meas.read_wrdata(work / f"power{index}.dat")
        t = data["scale"]
        source = meas.tone_phasor(t, data["v(srcp)"].real - data["v(srcn)"].real, TONE, WINDOW_PERIODS)
        gates = meas.tone_phasor(t, data["v(xdut.gp)"].real - data["v(xdut.gn)"].real, TONE, WINDOW_PERIODS)
        if abs(source) == 0:
            raise meas.MeasError(f"no source tone in power{index}.dat")
        phases.append(np.angle(gates / source))
    shift = (np.degrees(np.array(phases) - phases[0]) + 180) % 360 - 180
    return float(np.max(np.abs(shift)))


def power():
    sources = "\n".join([
        "vsp srcp 0 dc 0 sin(0 {vs/2} 2.5g)",
        "vsn srcn 0 dc 0 sin(0 {-vs/2} 2.5g)",
        "rsp srcp rf_inp 25",
        "rsn srcn rf_inn 25",
        "rload rf_out 0 50",
    ])
    saves = " ".join(["v(rf_out)", "v(srcp)", "v(srcn)"] + [f"i({name})" for name in SUPPLIES]
                     + [f"v({node})" for node in DRAINS + GATES])
    steps = []
    for index, pin in enumerate(SWEEP_DBM):
        vs = np.sqrt(8 * SOURCE_OHM * meas.watts(pin))
        steps += [f"alterparam vs = {vs:.6e}", "reset", "tran 10p 24n 0 10p",
                  f"wrdata power{index}.dat {saves}"]
    work, code = run(deck(sources, f"save {saves}\n" + "\n".join(steps)), "power")

    vrf = float(os.environ["SIGNOFF_VRF"])
    volts = {"vvdd": float(os.environ["SIGNOFF_VDD"]), "vvdrv": vrf, "vvps": vrf, "vvaux": vrf}
    p1db_out, pae, peak, p1db_in = compression_figures(work, volts)
    print(f"p1db_dbm = {p1db_out:.3f}")
    print(f"gate_phase_deg = {gate_phase_figure(work, p1db_in - PHASE_BACKOFF_DB):.3f}")
    print(f"pae_pct = {pae:.3f}")
    print(f"drain_peak_v = {peak:.3f}")
    print(f"code_ps = {code}")


if __name__ == "__main__":
    try:
        {"sparam": sparam, "power": power}[sys.argv[1]]()
    except (meas.MeasError, KeyError, IndexError, OSError) as err:
        print(f"rf_bench: {err!r}", file=sys.stderr)
        sys.exit(1)
