"""Figures of the bias_ok bench from its transient record (bias_ok.dat in SIGNOFF_DIR)."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import ratios  # noqa: E402

CLOCK_PERIOD = 100e-9
# middle of the deck's first rising clock edge (vclk in benches/bias_ok.sp)
CLOCK_START = 0.5e-6 + 1e-9
TONE = 2.5e9
TONE_TIMER_V = 0.5
IQ_DELAY = 0.3e-6
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

# A missing or broken logic model leaves ngspice running to the end, so the
# log is read for what the d_cosim bridge says.
COSIM_TROUBLE = re.compile(r"(cosim|co-simulator|vvp|ivlng).*(error|fail|cannot|not found|unable|mismatch)"
                           r"|(error|fail|cannot|unable|mismatch).*(cosim|co-simulator|vvp|ivlng)",
                           re.IGNORECASE)


def seen_release(t, v, level, reset, done):
    """The bias_ok release that the logic saw last before cal_done.

    The logic samples bias_ok on rising clock edges, so a dip that no edge
    catches is not a release. The release is the first rise after the last
    edge that found bias_ok low, or reset release if no edge after it did.
    """
    edges = CLOCK_START + CLOCK_PERIOD * np.arange(int((done - CLOCK_START) / CLOCK_PERIOD) + 1)
    edges = edges[(edges > reset) & (edges < done)]
    low = edges[np.interp(edges, t, v) < level]
    if low.size == 0:
        return reset
    return meas.crossing(t, v, level, after=low[-1])


def figures(record, vdd):
    t = record["scale"]

    def trace(name):
        return record[name].real

    # calibration cycles, counted from the later of reset release and the
    # last bias_ok release before cal_done that a clock edge saw
    reset = meas.crossing(t, trace("v(rst_n)"), vdd / 2)
    done = meas.crossing(t, trace("v(cal_done)"), vdd / 2, after=reset)
    release = seen_release(t, trace("v(xdut.bias_ok)"), vdd / 2, reset, done)
    cal_err = int(max(trace("v(cal_err)")[t > reset]) > vdd / 2)

    # quiescent current between the half cell settling and the tone
    tone_start = meas.crossing(t, trace("v(timer)"), TONE_TIMER_V, after=done)
    start, stop = done + IQ_DELAY, tone_start
    if stop - start < 0.1e-6:
        raise meas.MeasError(f"only {(stop - start) * 1e9:.0f} ns between cal_done and the tone")

    def mean(name):
        return meas.window_mean(t, trace(name), start, stop)

    iref = mean("i(viref)")
    iq_ps = -mean("i(vvps)")
    code_ps = meas.logic_code([mean(f"v(xdut.lp{bit})") for bit in range(6)], vdd / 2)

    # small-signal gain over the last 20 periods of the tone
    tone = t >= tone_start
    vin = meas.tone_phasor(t[tone], trace("v(srcp)")[tone] - trace("v(srcn)")[tone], TONE, 20)
    vout = meas.tone_phasor(t[tone], trace("v(rf_out)")[tone], TONE, 20)

    return {
        "ok_cycles": (done - release) / CLOCK_PERIOD,
        "release_us": release * 1e6,
        "code_ps": code_ps,
        "iq_error_pct": meas.iq_error_pct(iq_ps, ratios.n_ratio(), ratios.m_ratio(), iref),
        "iq_ps_ma": iq_ps * 1e3,
        "cal_err": cal_err,
        "gain_db": meas.transducer_gain_db(vin, SOURCE_OHM, vout, LOAD_OHM),
    }


def check_log(path):
    if not path.is_file():
        return
    trouble = [line.strip() for line in path.read_text(errors="replace").splitlines()
               if COSIM_TROUBLE.search(line)]
    if trouble:
        raise meas.MeasError("the logic model did not run: " + " | ".join(trouble[:3]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    check_log(folder / "run.log")
    record = meas.read_wrdata(folder / "bias_ok.dat")
    for name, value in figures(record, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasError, KeyError, OSError) as err:
        print(f"bias_ok_post: {err}", file=sys.stderr)
        sys.exit(1)
