"""Figures of the main bench from its transient record (main.dat in SIGNOFF_DIR)."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import ratios  # noqa: E402
import logic_current  # noqa: E402

CLOCK_PERIOD = 100e-9
TONE_START = 12.11e-6
TONE = 2.5e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
# The logic core runs as d_cosim here, so its own current comes from a run of
# the routed netlist in kit cells. That run takes about 7 minutes of CPU, so
# it is made once, in the nominal run at the corner of the iq_total row.
LOGIC_CORNER = "tt"


def logic_core_ma(work):
    """Supply current of the routed cal_ctrl in kit cells at LOGIC_CORNER, done state, in mA."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
    from kit_corner import chosen_corners, corner_header

    folder = work / "logic_current"
    folder.mkdir(exist_ok=True)
    header = folder / "corner.spice"
    header.write_text(corner_header(chosen_corners([LOGIC_CORNER], "main_post")[0]))
    results = logic_current.RESULTS
    for path in (results / "6_final_physical.v", results / "6_final.spef"):
        if not path.is_file():
            raise meas.MeasError(f"no routed netlist of cal_ctrl at {path}; run make flow")
    try:
        return logic_current.logic_current_ma(header, results / "6_final_physical.v", folder,
                                              results / "6_final.spef")
    except logic_current.NetlistError as err:
        raise meas.MeasError(str(err)) from err


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    record = meas.read_wrdata(work / "main.dat")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t = record["scale"]

    def trace(name):
        return record[name].real

    # calibration time
    released = meas.crossing(t, trace("v(rst_n)"), vdd / 2)
    done = meas.crossing(t, trace("v(cal_done)"), vdd / 2, after=released)
    if max(trace("v(cal_err)")[t > released]) > vdd / 2:
        raise meas.MeasError("cal_err was raised during calibration")

    # quiescent currents, after the half cell has settled and before the tone
    start, stop = done + 0.3e-6, TONE_START
    if stop - start < 0.1e-6:
        raise meas.MeasError(f"calibration ended at {done * 1e6:.3f} us, too late for the Iq window")

    def mean(name):
        return meas.window_mean(t, trace(name), start, stop)

    iref = mean("i(viref)")
    iq_ps = -mean("i(vvps)")
    iq_total = -sum(mean(name) for name in ("i(vvdd)", "i(vvdrv)", "i(vvps)", "i(vvaux)"))
    code_ps = meas.logic_code([mean(f"v(xdut.lp{bit})") for bit in range(6)], vdd / 2)

    # small-signal gain over the last 20 periods of the tone
    tone = t >= TONE_START
    vin = meas.tone_phasor(t[tone], trace("v(srcp)")[tone] - trace("v(srcn)")[tone], TONE, 20)
    vout = meas.tone_phasor(t[tone], trace("v(rf_out)")[tone], TONE, 20)

    print(f"cal_cycles = {(done - released) / CLOCK_PERIOD:.2f}")
    print(f"iq_error_pct = {meas.iq_error_pct(iq_ps, ratios.n_ratio(), ratios.m_ratio(), iref):.3f}")
    print(f"iq_analog_ma = {iq_total * 1e3:.3f}")
    if os.environ["SIGNOFF_CORNER"] == LOGIC_CORNER and not os.environ.get("SIGNOFF_SEED"):
        logic = logic_core_ma(work)
        print(f"logic_current_ma = {logic:.4f}")
        print(f"iq_total_ma = {iq_total * 1e3 + logic:.3f}")
    print(f"gain_db = {meas.transducer_gain_db(vin, SOURCE_OHM, vout, LOAD_OHM):.3f}")
    print(f"code_ps = {code_ps}")
    print(f"iq_ps_ma = {iq_ps * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasError, KeyError, OSError) as err:
        print(f"main_post: {err}", file=sys.stderr)
        sys.exit(1)
