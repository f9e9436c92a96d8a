"""Power-stage Iq at -40 and 85 C with the codes that the trim search finds at 27 C.

Usage: python3 benches/iq_temp.py
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import meas  # noqa: E402
import ratios  # noqa: E402
import rf_bench  # noqa: E402
from rf_bench import IREF, OFFSET, SEARCH, levels  # noqa: E402

TRIM_TEMP = 27
TEMPS = (-40, 85)

CIRCUIT = "spurcal iq_temp bench\n" + rf_bench.CIRCUIT + """\
.temp {trim_temp}
rsp rf_inp 0 25
rsn rf_inn 0 25
rload rf_out 0 50
"""

# The search's resets read the deck again, so the 27 C of the search comes from
# the .temp line above, which overrides the corner's. Each later op takes the
# codes as they stand and the temperature option of its own.
ANALYSIS = """\
op
echo "iq_ps_{label} = $&i(vvps)"
"""


def deck(header, netlist, vdd):
    steps = [SEARCH.format(threshold=vdd / 2, offset=OFFSET),
             ANALYSIS.format(label="trim")]
    for temp in TEMPS:
        steps += [f"option temp={temp}", ANALYSIS.format(label=temp_label(temp))]
    return "\n".join([
        CIRCUIT.format(header=header, netlist=netlist, root=ROOT, trim_temp=TRIM_TEMP, iref=IREF,
                       levels=levels()),
        ".control",
        "set num_threads=1",
        *steps,
        ".endc",
        ".end",
    ])


def temp_label(temp):
    return f"m{-temp}" if temp < 0 else f"p{temp}"


def drift_figures(values):
    """Figures from the printed values: each current against N x M x iref, and the worst drift."""
    target = ratios.n_ratio() * ratios.m_ratio() * IREF
    code = values["trim_code_ps"]
    if code != int(code) or not 1 <= code <= 63 - OFFSET:
        raise meas.MeasError(f"trim search ended at code {code}, outside 1 to {63 - OFFSET}")
    figures = {"code_ps": int(code)}
    currents = {"trim": -values["iq_ps_trim"]}
    currents.update({temp_label(temp): -values[f"iq_ps_{temp_label(temp)}"] for temp in TEMPS})
    for label, current in currents.items():
        if current <= 0:
            raise meas.MeasError(f"power-stage current at {label} is {current:g} A, not drawn from vrf_ps")
        figures[f"iq_{label}_ma"] = current * 1e3
    figures["iq_trim_error_pct"] = meas.iq_error_pct(currents["trim"], ratios.n_ratio(), ratios.m_ratio(), IREF)
    figures["iq_drift_pct"] = max(meas.iq_error_pct(currents[temp_label(temp)], ratios.n_ratio(), ratios.m_ratio(), IREF)
                                  for temp in TEMPS)
    # A search that missed the target is a failed calibration, which the
    # row must see as a figure, so it is reported and not raised.
    if abs(figures["iq_trim_ma"] * 1e-3 - target) > 0.5 * target:
        print(f"iq_temp: {figures['iq_trim_ma']:.3f} mA at {TRIM_TEMP} C is far from the "
              f"{target * 1e3:g} mA target, so the search did not calibrate", file=sys.stderr)
    return figures


def read_values(text):
    names = ["trim_cmp_code1", "trim_cmp_code63", "trim_code_ps", "iq_ps_trim"]
    names += [f"iq_ps_{temp_label(temp)}" for temp in TEMPS]
    return meas.parse_log_values(text, names)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = work / "iq_temp.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "iq_temp.log").write_text(log)
    if result.returncode != 0 or "rror" in log:
        raise meas.MeasError(f"ngspice failed on {path}, see iq_temp.log")
    values = read_values(result.stdout)
    if not values["trim_cmp_code1"] < vdd / 2 < values["trim_cmp_code63"]:
        raise meas.MeasError(f"end checks failed: the comparator reads {values['trim_cmp_code1']:.3f} V "
                             f"at code 1 and {values['trim_cmp_code63']:.3f} V at code 63")
    for name, value in drift_figures(values).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasError, KeyError, OSError) as err:
        print(f"iq_temp: {err!r}", file=sys.stderr)
        sys.exit(1)
