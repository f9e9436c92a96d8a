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
SWEEP_DBM = np.arange(-30.0, 2.0, 1.5)
SUPPLIES = ("vvdd", "vvdrv", "vvps", "vvaux")
DRAINS = ("xdut.pdp", "xdut.pdn", "xdut.ddp", "xdut.ddn")
GATES = ("xdut.gp", "xdut.gn")
# The phase at the power-stage gates is held up to this far below the input P1dB.
PHASE_BACKOFF_DB = 3.0
WINDOW_PERIODS = 20
# power staircase
# benches/tones.py imports this module, so the functions below import it
# where they use it.
HOLD = 6e-9
STEP_PERIODS = 5
BAND = (1.5e9, 3.5e9)
BAND_POINTS = 201
TILT_SPAN = 100e6

CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/circuits/spurcal.spice
.param code_ps=32 code_drv=0 half=0 done=0 vs=0.001 trim=2 probe=0 portac=1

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
vlt0 lt0 0 {{vdd*(trim-2*floor(trim/2))}}
vlt1 lt1 0 {{vdd*floor(trim/2)}}

* differential probe for the tank trim search, open outside it
iprobep 0 rf_inp dc 0 ac {{probe}}
iproben rf_inn 0 dc 0 ac {{probe}}

xdut rf_inp rf_inn rf_out vrf_drv vrf_ps vrf_aux vdd 0 iref cmp bias_ok
+ lp0 lp1 lp2 lp3 lp4 lp5 ld0 ld1 ld2 ld3 ld4 ld5 lhalf ldone lt0 lt1 spurcal_core
"""

# The search's vectors are made before the first analysis, so they live in the
# constant plot, which every later plot can still read and write.
SEARCH = """\
let code = 0
let weight = 32
let trial = 0
let final = 0
let tank = 0
let tank_gain = 0
let best_trim = 0
let best_gain = 0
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

# Tank trim search, after the codes: the interstage trim code with the most
# gain at the tone, as the tester would pick it.
TANK_SEARCH = """\
alterparam probe = 1m
alterparam portac = 0
while tank <= 3
  alterparam trim = $&tank
  reset
  ac lin 1 {tone} {tone}
  let tank_gain = mag(v(rf_out) / (v(rf_inp) - v(rf_inn)))
  echo "tank trim $&tank: gain $&tank_gain"
  if tank_gain > best_gain
    let best_gain = tank_gain
    let best_trim = tank
  end
  let tank = tank + 1
end
echo "trim_tank = $&best_trim"
alterparam trim = $&best_trim
alterparam probe = 0
alterparam portac = 1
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
        TANK_SEARCH.format(tone=TONE),
        analysis,
        ".endc",
        ".end",
    ])


def run(text, name):
    """Run a deck that starts with both trim searches; print the tank code, return the folder and the code."""
    work, code, tank = trimmed_run(text, name)
    print(f"tank_code = {tank}")
    return work, code


def ngspice(work, name, text):
    """Write text as work/name.sp, run it in work, keep its output as name.log and return it.

    A non-zero exit or an error line fails.
    """
    path = work / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise meas.MeasError(f"ngspice failed on {path}, see {name}.log")
    return result.stdout


def trimmed_run(text, name):
    """Run a deck that starts with both trim searches; return its folder, the code and the tank code."""
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    output = ngspice(work, name, text)
    values = meas.parse_log_values(output, ["trim_cmp_code1", "trim_cmp_code63", "trim_code_ps", "trim_tank"])
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    if not values["trim_cmp_code1"] < threshold < values["trim_cmp_code63"]:
        raise meas.MeasError(f"end checks failed: the comparator reads {values['trim_cmp_code1']:.3f} V "
                             f"at code 1 and {values['trim_cmp_code63']:.3f} V at code 63")
    code = int(values["trim_code_ps"])
    if not 1 <= code <= 63 - OFFSET:
        raise meas.MeasError(f"trim search ended at code {code}, outside 1 to {63 - OFFSET}")
    tank = int(values["trim_tank"])
    if not 0 <= tank <= 3:
        raise meas.MeasError(f"tank trim search ended at code {tank}")
    return work, code, tank


def sparam():
    ports = "\n".join([
        "vp1 rf_inp 0 dc 0 ac {portac} portnum 1 z0 25",
        "vp2 rf_inn 0 dc 0 ac {portac} portnum 2 z0 25",
        "vp3 rf_out 0 dc 0 ac {portac} portnum 3 z0 50",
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


def staircase_ends():
    """End of every level of the power staircase, in seconds from the start of the transient."""
    import tones
    return tones.staircase(SWEEP_DBM, HOLD)[1]


def level_windows(t, ends, periods=STEP_PERIODS):
    """Start and end of the last periods of each level of a staircase record."""
    t = meas.checks.increasing("t", t)
    window = periods / TONE
    windows = []
    for end in ends:
        if end > t[-1] * (1 + 1e-9):
            raise meas.MeasError(f"the record ends at {t[-1]:g} s, before the level ending at {end:g} s")
        stop = t[t <= end * (1 + 1e-9)][-1]
        if stop - window < t[0]:
            raise meas.MeasError(f"the level ending at {end:g} s starts before the record")
        windows.append((stop - window, stop))
    return windows


def read_sweep(work):
    data = meas.read_wrdata(work / "power.dat")
    ends = staircase_ends()
    return data, data["scale"], ends, level_windows(data["scale"], ends)


def sweep_curves(work, volts):
    """Output power (dBm), PAE (%) and the highest cascode drain (V) at each level of the staircase in work."""
    import tones
    data, t, ends, windows = read_sweep(work)
    vout = tones.staircase_phasors(t, data["v(rf_out)"].real, ends, STEP_PERIODS)
    pout, pae, peak = [], [], []
    for pin, phasor, (start, stop) in zip(SWEEP_DBM, vout, windows):
        p_load = meas.sine_power(phasor, LOAD_OHM)
        supplies = [(volts[name], meas.window_mean(t, data[f"i({name})"].real, start, stop)) for name in SUPPLIES]
        inside = (t >= start) & (t <= stop)
        pout.append(meas.dbm(p_load))
        pae.append(meas.pae_pct(p_load, meas.watts(pin), supplies))
        peak.append(max(data[f"v({node})"].real[inside].max() for node in DRAINS))
    return np.array(pout), np.array(pae), np.array(peak)


def compression_figures(work, volts):
    """P1dB, PAE and the highest cascode drain there, and the input P1dB, from the staircase in work."""
    pout, pae, peak = sweep_curves(work, volts)
    p1db_out, p1db_in, _ = meas.p1db(SWEEP_DBM, pout)
    return p1db_out, np.interp(p1db_in, SWEEP_DBM, pae), np.interp(p1db_in, SWEEP_DBM, peak), p1db_in


def gate_phase_figure(work, top_dbm):
    """Largest phase change (degrees) of the power-stage gates against the source, up to top_dbm of input."""
    import tones
    count = int(np.count_nonzero(SWEEP_DBM <= top_dbm))
    if count < 2:
        raise meas.MeasError(f"fewer than two sweep points at or below {top_dbm:.2f} dBm")
    data, t, ends, _ = read_sweep(work)
    ends = ends[:count]
    source = tones.staircase_phasors(t, data["v(srcp)"].real - data["v(srcn)"].real, ends, STEP_PERIODS)
    gates = tones.staircase_phasors(t, data["v(xdut.gp)"].real - data["v(xdut.gn)"].real, ends, STEP_PERIODS)
    if np.any(np.abs(source) == 0):
        raise meas.MeasError(f"no source tone at level {int(np.argmin(np.abs(source)))} of power.dat")
    phases = np.angle(gates / source)
    shift = (np.degrees(phases - phases[0]) + 180) % 360 - 180
    return float(np.max(np.abs(shift)))


def power():
    import tones
    amplitude, ends = tones.staircase(SWEEP_DBM, HOLD)
    sources = "\n".join([
        amplitude,
        f"vcarrier carrier 0 sin(0 1 {TONE:g})",
        "bsp srcp 0 v = v(amplitude) * v(carrier) / 2",
        "bsn srcn 0 v = -v(amplitude) * v(carrier) / 2",
        *tones.terminations(),
    ])
    saves = " ".join(["v(rf_out)", "v(srcp)", "v(srcn)"] + [f"i({name})" for name in SUPPLIES]
                     + [f"v({node})" for node in DRAINS + GATES])
    analysis = [f"save {saves}", f"tran 10p {ends[-1]:.6g} 0 10p", f"wrdata power.dat {saves}"]
    work, code = run(deck(sources, "\n".join(analysis)), "power")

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
