"""Model bench: AM-AM/AM-PM table from the transistors at the corner, the model's two-tone in Icarus,
the transistor two-tone at tt, and the same model built from a single stage at its gm3 zero crossing.

Usage: python3 benches/model_bench.py [curve BUILD PLOT | settle BUILD]
"""

import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import meas  # noqa: E402
import ratios  # noqa: E402
import rf_bench  # noqa: E402
import tones  # noqa: E402
from gm3_sweep import read_sweep, zero_crossing  # noqa: E402
from meas import envelope  # noqa: E402

LEVELS_DBM = np.arange(-27.0, 2.0, 1.5)
HOLD = 5e-9
MODEL = [ROOT / "model" / "spurcal_model.sv", ROOT / "model" / "twotone_tb.sv"]
ENVELOPE_OFFSETS = [-3 * tones.GRID, -tones.GRID, tones.GRID, 3 * tones.GRID]
TYPICAL = "tt"
SAVES = "v(rf_out) v(srcp) v(srcn) v(xdut.vcas) i(vvps) v(reference) v(carrier)"

# zero-crossing stage
# The driver is off and a current between its drains drives the interstage,
# as the driver's cascodes do. A level is the power that the current's
# amplitude would give in 50 ohm.
REFERENCE_LEVELS_DBM = np.arange(-30.0, 2.0, 1.5)
GM3_DECK = ROOT / "benches" / "gm3_sweep.sp"
GM3_VCAS = np.round(np.arange(1.5, 2.65, 0.1), 2)
ARRAY_WIDTH = ratios.widths(ROOT / "circuits" / "power_stage.spice", r"xcs[pn]") * 1e-6
# The code that puts the array at the crossing density is found in two
# steps from the trim code, which is close enough for a density within one
# code step.
BIAS_TOLERANCE = 0.05

SOURCES = """\
.param stair=0 primary=0
bsp srcp 0 v = {{stair}} * v(amplitude) * v(carrier) / 2
bsn srcn 0 v = -{{stair}} * v(amplitude) * v(carrier) / 2
vcarrier carrier 0 sin(0 1 {tone:g})
bprimary xdut.ddp xdut.ddn i = {{primary}} * v(reference) * v(carrier)
{amplitude}
{reference}
"""

# The amplifier's staircase and the zero-crossing stage's run side by side,
# each in STAIRCASE_PARTS pieces, one ngspice run a piece after its own trim
# search (a few seconds); a piece after the first starts with a lead-in level
# of its own, one step below its first (tones.staircase), so its table is the
# same as from one staircase within the staircase's own settling, which a
# reset at every level matches (make model-settle). Each ngspice run of the
# whole circuit holds about 0.9 GB, since the kit's devices carry a model of
# their own, and sign-off starts four corners at once, so the bench keeps one
# run a staircase: eight runs for the four corners. Two pieces a staircase
# cut the staircases' wall time by a third at tt (doc/model.md) for 25 % more
# CPU, at twice the memory.
STAIRCASE_PARTS = 1
AMPLIFIER_ANALYSIS = """\
save {saves}
alterparam stair = 1
reset
tran 10p {stop:.6g} 0 10p
wrdata {name}.dat {saves}
"""

# Like the trim search, the vectors that later plots share are made in the
# constant plot first. The cascode gate and the array's density at the trim
# code come from an operating point with the sources at zero, the state in
# which the amplifier's staircase starts.
REFERENCE_ANALYSIS = """\
setplot const
let zvcas = 0
let zstart = 0
let ztarget = 0
let zfirst = 0
let zcode = 0
save {saves}
op
let zvcas = v(xdut.vcas)
let zstart = -i(vvps) / {width}
let ztarget = {target}
let zfirst = floor((code + 0.5) * ztarget / zstart)
if zfirst > 63
  let zfirst = 63
end
if zfirst < 1
  let zfirst = 1
end
alterparam code_drv = 0
alterparam code_ps = $&zfirst
reset
op
let zdensity = -i(vvps) / {width}
let zcode = zfirst
if zfirst <> code
  let zcode = floor(zfirst + (ztarget - zdensity) * (zfirst - code) / (zdensity - zstart) + 0.5)
end
if zcode > 63
  let zcode = 63
end
if zcode < 1
  let zcode = 1
end
alterparam code_ps = $&zcode
alterparam primary = 1
reset
tran 10p {stop:.6g} 0 10p
wrdata {name}.dat {saves}
echo "vcas = $&zvcas"
echo "zero_crossing_target = $&ztarget"
echo "zero_crossing_code = $&zcode"
"""


class Clock:
    """CPU seconds of this process and its children, by part."""

    def __init__(self):
        self.parts = {}
        self.start = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def mark(self, part):
        now = self.now()
        self.parts[part] = now - self.start
        self.start = now

    def report(self):
        return ", ".join(f"{part} {seconds:.0f} s" for part, seconds in self.parts.items())


def crossing_fit(work):
    """gm3 zero crossing of one power-stage CS side under its cascode against the cascode gate.

    Returns the coefficients (a, b, c) of a + b vcas + c vcas^2 in A/m (the
    same number as uA/um) over GM3_VCAS, from DC sweeps at this corner.
    """
    text = GM3_DECK.read_text()
    netlist, control = text.split(".control", 1)
    if netlist.count(".include corner.spice") != 1 or "let id = i(vmeas)" not in control:
        raise meas.MeasError(f"{GM3_DECK.name} is not the deck that this bench reads")
    netlist = netlist.replace(".include corner.spice", f".include {os.environ['SIGNOFF_HEADER']}")
    steps = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save all"]
    for index, vcas in enumerate(GM3_VCAS):
        steps += [f"alterparam vcas = {vcas:.3f}", "reset", "dc vg 0.2 1.2 0.5m", "let id = i(vmeas)",
                  "let vds = v(d)", f"wrdata gm3_{index}.dat id vds"]
    steps += ["let w_cs = @m.xcs.msky130_fd_pr__nfet_01v8[w]", 'echo "w_cs = $&w_cs"']
    output = rf_bench.ngspice(work, "gm3_sweep", netlist + ".control\n" + "\n".join(steps) + "\n.endc\n.end\n")
    width = meas.parse_log_values(output, ["w_cs"])["w_cs"]
    crossings = []
    for index in range(GM3_VCAS.size):
        sweep = read_sweep(work / f"gm3_{index}.dat", width)
        crossings.append(zero_crossing(sweep["density"], sweep["gm3"]))
    return fit_crossing(GM3_VCAS, crossings)


def fit_crossing(vcas, crossings, tolerance=0.02):
    """Quadratic through the crossings against vcas; a fit worse than tolerance (relative) fails."""
    vcas = meas.checks.increasing("vcas", vcas)
    crossings = meas.checks.vector("crossings", crossings)
    meas.checks.same_length(vcas=vcas, crossings=crossings)
    if vcas.size < 4:
        raise meas.MeasError(f"{vcas.size} cascode-gate points are too few for the fit")
    c, b, a = np.polyfit(vcas, crossings, 2)
    error = np.max(np.abs(a + b * vcas + c * vcas ** 2 - crossings) / crossings)
    if error > tolerance:
        raise meas.MeasError(f"the crossing departs from its quadratic in vcas by {100 * error:.1f} %")
    return a, b, c


def pieces(levels, count=STAIRCASE_PARTS):
    """The levels of a staircase cut into count pieces, lowest first, of at least 3 levels each."""
    levels = meas.checks.increasing("levels", levels)
    if count < 1 or levels.size < 3 * count:
        raise meas.MeasError(f"{levels.size} levels are too few to cut into {count} staircases of 3")
    return np.array_split(levels, count)


def part_phasors(record, drive, levels, ends):
    """Source and output phasors of one piece's staircase record."""
    data = meas.read_wrdata(record)
    if len(ends) != len(levels):
        raise meas.MeasError(f"{record.name}: {len(ends)} level ends for {len(levels)} levels")
    t = data["scale"]
    return tones.staircase_phasors(t, drive(data), ends), tones.staircase_phasors(t, data["v(rf_out)"].real, ends)


def reference_volts(level):
    """The reference staircase's node voltage: the current amplitude that gives level in 50 ohm, in A."""
    return envelope.volts(level) / envelope.REFERENCE_OHM


def amplifier_drive(data):
    return data["v(srcp)"].real - data["v(srcn)"].real


def reference_drive(data):
    return data["v(reference)"].real * data["v(carrier)"].real


def transistor_sweeps(work, fit):
    """Runs side by side at the corner: the amplifier's staircase and the power stage alone at its gm3 zero
    crossing, each in STAIRCASE_PARTS pieces.

    Returns both tables' rows, the trim code, and a dictionary of the bias figures.
    """
    a, b, c = fit
    target = f"{a:.6g} + {b:.6g} * zvcas + {c:.6g} * zvcas * zvcas"
    parts = {}
    for index, levels in enumerate(pieces(LEVELS_DBM)):
        stair, ends = tones.staircase(levels, HOLD, "amplitude")
        name = f"amplifier{index}"
        parts[name] = (levels, ends, amplifier_drive,
                       SOURCES.format(tone=rf_bench.TONE, amplitude=stair, reference="vreference reference 0 0"),
                       AMPLIFIER_ANALYSIS.format(saves=SAVES, stop=ends[-1], name=name))
    for index, levels in enumerate(pieces(REFERENCE_LEVELS_DBM)):
        stair, ends = tones.staircase(levels, HOLD, "reference", reference_volts)
        name = f"reference{index}"
        parts[name] = (levels, ends, reference_drive,
                       SOURCES.format(tone=rf_bench.TONE, amplitude="vamplitude amplitude 0 0", reference=stair),
                       REFERENCE_ANALYSIS.format(saves=SAVES, stop=ends[-1], width=ARRAY_WIDTH, target=target,
                                                 name=name))
    terminations = "\n".join(tones.terminations())
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        runs = {name: pool.submit(rf_bench.trimmed_run, rf_bench.deck(sources + terminations, analysis, name), name)
                for name, (_, _, _, sources, analysis) in parts.items()}
        results = {name: run.result() for name, run in runs.items()}
    searches = {(code, tank) for _, code, tank in results.values()}
    if len(searches) != 1:
        raise meas.MeasError(f"the runs' trim searches disagree: (code, tank code) {sorted(searches)}")
    code, tank = searches.pop()
    print(f"tank_code = {tank}")

    bias = None
    rows = {}
    for kind in ("amplifier", "reference"):
        names = [name for name in parts if name.startswith(kind)]
        phasors = [part_phasors(work / f"{name}.dat", parts[name][2], parts[name][0], parts[name][1])
                   for name in names]
        rows[kind] = envelope.table_rows(np.concatenate([parts[name][0] for name in names]),
                                         np.concatenate([source for source, _ in phasors]),
                                         np.concatenate([output for _, output in phasors]))
    for name in (name for name in parts if name.startswith("reference")):
        values = meas.read_log_values(work / f"{name}.log", ["vcas", "zero_crossing_target", "zero_crossing_code"])
        if not GM3_VCAS[0] <= values["vcas"] <= GM3_VCAS[-1]:
            raise meas.MeasError(f"vcas = {values['vcas']:.3f} V is outside the gm3 sweeps")
        density = -meas.read_wrdata(work / f"{name}.dat")["i(vvps)"].real[0] / ARRAY_WIDTH
        target_density = values["zero_crossing_target"]
        if abs(density / target_density - 1) > BIAS_TOLERANCE:
            raise meas.MeasError(f"the zero-crossing stage runs at {density:.3f} A/m against "
                                 f"{target_density:.3f} A/m in {name}")
        part = {"vcas": values["vcas"], "zero_crossing_ua_um": target_density, "reference_bias_ua_um": density,
                "reference_code": int(values["zero_crossing_code"])}
        if bias is not None and (part["reference_code"] != bias["reference_code"]
                                 or not np.isclose(part["vcas"], bias["vcas"], rtol=1e-6)
                                 or not np.isclose(density, bias["reference_bias_ua_um"], rtol=1e-6)):
            raise meas.MeasError(f"the pieces of the zero-crossing stage are biased apart: {bias} and {part}")
        bias = part
    return rows["amplifier"], rows["reference"], code, bias


def model_twotone(work, table, tone_dbm, name):
    """The model's two-tone: (lower, upper) IMD3 in dBc and the total output power in dBm."""
    binary = work / "twotone.vvp"
    if not binary.is_file():
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(path) for path in MODEL],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise meas.MeasError(f"iverilog failed: {result.stderr.strip()}")
    log = work / f"{name}.env"
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_table={table}", f"+tone_dbm={tone_dbm:.6f}",
                             f"+log={log}"], capture_output=True, text=True, cwd=work)
    (work / f"{name}.vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise meas.MeasError(f"the model's two-tone failed, see {name}.vvp.log")
    return envelope_figures(log)


def envelope_figures(log):
    t, _, _, out_i, out_q = envelope.read_envelope_log(log)
    products = envelope.envelope_tones(t, out_i, out_q, ENVELOPE_OFFSETS)
    lower, upper = envelope.imd3_dbc(*products)
    tone_watts = [np.abs(value) ** 2 / (2 * envelope.REFERENCE_OHM) for value in products[1:3]]
    return lower, upper, meas.dbm(sum(tone_watts))


def transistor_twotone(tone_dbm, name="twotone"):
    """The transistor two-tone at tone_dbm per tone: (lower, upper) IMD3 in dBc and the total output in dBm."""
    analysis = tones.twotone_analysis(tone_dbm, "v(rf_out)", f"{name}.dat")
    # the amplifier's staircase has printed the tank code already
    work, _, _ = rf_bench.trimmed_run(rf_bench.deck(tones.sources([tones.LOWER, tones.UPPER]), analysis, name), name)
    data = meas.read_wrdata(work / f"{name}.dat")
    products = tones.twotone_products(data["scale"], data["v(rf_out)"].real)
    lower, upper = envelope.imd3_dbc(*products)
    tone_watts = [meas.sine_power(value, rf_bench.LOAD_OHM) for value in products[1:3]]
    return lower, upper, meas.dbm(sum(tone_watts))


def backoff_level(run, rows, p1db_out, names):
    """Two-tone of run(level, name) with the total output 6 dB below p1db_out.

    The level comes from the table rows and is confirmed on the run itself
    (envelope.confirm_level), the second try under the second name.
    Returns the level, (lower, upper) IMD3 and the total output.
    """
    target = p1db_out - envelope.BACKOFF_DB
    tries = iter(names)

    def attempt(level):
        lower, upper, total = run(level, next(tries))
        return (lower, upper), total

    return envelope.confirm_level(attempt, envelope.twotone_level(*rows, target), target)


def compression(rows):
    pin, pout, _ = rows
    return meas.p1db(pin, pout)


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    clock = Clock()
    figures = {}

    # transistors: gm3 crossing, amplifier staircase, zero-crossing stage
    fit = crossing_fit(work)
    clock.mark("gm3 sweeps")
    rows, reference_rows, code, bias = transistor_sweeps(work, fit)
    clock.mark("trim search and both staircases")

    # model two-tone
    table = work / "model_table.txt"
    envelope.write_table(table, *rows, f"spurcal AM-AM and AM-PM at {corner}, transistors, trim code {code}")
    p1db_out, _, gain = compression(rows)

    def model_run(path):
        return lambda level, name: model_twotone(work, path, level, name)

    tone_dbm, (lower, upper), total = backoff_level(model_run(table), rows, p1db_out,
                                                    ("model_twotone", "model_twotone_again"))
    imd3 = envelope.worse((lower, upper))
    figures.update(imd3_dbc=imd3, imd3_lower_dbc=lower, imd3_upper_dbc=upper, model_total_dbm=total,
                   backoff_db=p1db_out - total, tone_dbm=tone_dbm, model_p1db_dbm=p1db_out, model_gain_db=gain,
                   code_ps=code)

    # zero-crossing stage scaled to the amplifier's gain and P1dB
    ref_p1db_out, _, ref_gain = compression(reference_rows)
    ref_pin, ref_pout = envelope.scale_table(reference_rows[0], reference_rows[1], ref_gain, ref_p1db_out,
                                             gain, p1db_out)
    ref_table = work / "reference_table.txt"
    envelope.write_table(ref_table, ref_pin, ref_pout, reference_rows[2],
                         f"power stage alone at its gm3 zero crossing, {corner}, scaled to the amplifier")
    _, (r_lower, r_upper), _ = backoff_level(model_run(ref_table), (ref_pin, ref_pout, reference_rows[2]), p1db_out,
                                             ("reference_twotone", "reference_twotone_again"))
    figures.update(imd3_advantage_db=envelope.advantage_db((lower, upper), (r_lower, r_upper)),
                   reference_imd3_dbc=envelope.worse((r_lower, r_upper)), **bias)
    clock.mark("model two-tones")

    # transistor two-tone
    # Its level starts from the table's and is corrected once from its own total if that misses by more than
    # 0.1 dB, so both two-tones sit at 6 dB back-off and agreement_db compares them there.
    if corner == TYPICAL:
        t_level, (t_lower, t_upper), t_total = backoff_level(transistor_twotone, rows, p1db_out,
                                                             ("twotone", "twotone_again"))
        figures.update(transistor_imd3_dbc=envelope.worse((t_lower, t_upper)), transistor_lower_dbc=t_lower,
                       transistor_upper_dbc=t_upper, transistor_total_dbm=t_total,
                       backoff_transistor_db=p1db_out - t_total, transistor_tone_dbm=t_level,
                       agreement_db=envelope.agreement_db((lower, upper), (t_lower, t_upper)))
        clock.mark("transistor two-tone")

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    print(f"cpu: {clock.report()}")


# Design runs outside sign-off, at one corner on the schematic (make imd3-curve, make model-settle)

CURVE_MODEL_DB = np.arange(-12.0, 4.5, 1.0)
CURVE_TRANSISTOR_DB = (-6.0, -3.0, 0.0, 3.0)
SETTLE_CHECK_DBM = (-27.0, -18.0, -12.0, -9.0, -6.0, -3.0)


def design_corner(build, corner_name=TYPICAL):
    sys.path.insert(0, str(ROOT / "tools"))
    import rf_design
    from kit_corner import chosen_corners
    corner = chosen_corners([corner_name], "model_bench")[0]
    folder = build.resolve() / corner_name
    rf_design.prepare(corner, folder, ROOT)
    os.environ["SIGNOFF_CORNER"] = corner_name
    return folder


def curve(build, plot):
    """IMD3 against total output power from the model and from the transistor two-tone."""
    work = design_corner(build)
    rows, _, code, _ = transistor_sweeps(work, crossing_fit(work))
    table = work / "model_table.txt"
    envelope.write_table(table, *rows, f"spurcal AM-AM and AM-PM at tt, schematic, trim code {code}")
    p1db_out, _, _ = compression(rows)
    level = envelope.twotone_level(*rows, p1db_out - envelope.BACKOFF_DB)

    points = []
    for shift in CURVE_MODEL_DB:
        lower, upper, total = model_twotone(work, table, level + shift, f"curve{shift:+g}")
        points.append(("model", shift, total, lower, upper))

    def transistors(shift):
        lower, upper, total = transistor_twotone(level + shift, f"twotone{shift:+g}")
        return ("transistors", shift, total, lower, upper)

    with ThreadPoolExecutor(max_workers=2) as pool:
        points += list(pool.map(transistors, CURVE_TRANSISTOR_DB))

    csv = build / "imd3_vs_pout.csv"
    lines = ["source,tone_shift_db,total_dbm,imd3_lower_dbc,imd3_upper_dbc"]
    lines += [f"{name},{shift:g},{total:.3f},{lower:.3f},{upper:.3f}" for name, shift, total, lower, upper in points]
    csv.write_text("\n".join(lines) + "\n")
    print(csv.read_text())

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    model = [point for point in points if point[0] == "model"]
    transistor = [point for point in points if point[0] == "transistors"]
    axes.plot([p[2] for p in model], [max(p[3], p[4]) for p in model], "-", label="model")
    axes.plot([p[2] for p in transistor], [p[3] for p in transistor], "v", label="transistors, lower")
    axes.plot([p[2] for p in transistor], [p[4] for p in transistor], "^", label="transistors, upper")
    axes.axhline(-30, color="gray", linewidth=0.8, linestyle="--")
    axes.set_xlabel("total output power (dBm)")
    axes.set_ylabel("IMD3 (dBc)")
    axes.set_title("spurcal two-tone at tt, schematic", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(plot)


def settle(build):
    """Staircase levels against reset points of their own, at the same source levels."""
    work = design_corner(build)
    (stair_pin, stair_pout, stair_phase), _, _, _ = transistor_sweeps(work, crossing_fit(work))
    saves = "v(rf_out) v(srcp) v(srcn)"
    steps = []
    for index, pin in enumerate(SETTLE_CHECK_DBM):
        steps += [f"alterparam vs = {tones.source_volts(pin):.6e}", "reset",
                  f"tran 10p {tones.SETTLE:.4g} 0 10p", f"wrdata reset{index}.dat {saves}"]
    rf_bench.run(rf_bench.deck(tones.sources([rf_bench.TONE]), f"save {saves}\n" + "\n".join(steps), "reset"),
                 "reset")
    source, output = [], []
    for index in range(len(SETTLE_CHECK_DBM)):
        data = meas.read_wrdata(work / f"reset{index}.dat")
        t = data["scale"]
        source.append(meas.tone_phasor(t, data["v(srcp)"].real - data["v(srcn)"].real, rf_bench.TONE,
                                       tones.STEP_WINDOW_PERIODS))
        output.append(meas.tone_phasor(t, data["v(rf_out)"].real, rf_bench.TONE, tones.STEP_WINDOW_PERIODS))
    _, pout, phase = envelope.table_rows(np.array(SETTLE_CHECK_DBM), source, output)
    print("pin_dbm  staircase_dbm  reset_dbm  staircase_deg  reset_deg")
    for pin, reset_pout, reset_phase in zip(SETTLE_CHECK_DBM, pout, phase):
        index = int(np.argmin(np.abs(stair_pin - pin)))
        if abs(stair_pin[index] - pin) > 1e-6:
            raise meas.MeasError(f"{pin} dBm is not a level of the staircase")
        aligned = stair_phase[index] + (reset_phase - stair_phase[index] + 180) % 360 - 180
        print(f"{pin:7.1f} {stair_pout[index]:14.3f} {reset_pout:10.3f} {stair_phase[index]:14.2f} {aligned:10.2f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) == 1:
            main()
        elif sys.argv[1] == "curve":
            curve(Path(sys.argv[2]), Path(sys.argv[3]))
        elif sys.argv[1] == "settle":
            settle(Path(sys.argv[2]))
        else:
            raise KeyError(f"unknown command {sys.argv[1]}")
    except (meas.MeasError, KeyError, IndexError, OSError, ValueError) as err:
        print(f"model_bench: {err!r}", file=sys.stderr)
        sys.exit(1)
