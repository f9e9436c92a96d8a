import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "startup.sp"
STANDIN = ROOT / "tests" / "cases" / "startup_standin.spice"


def run_deck(tmp_path, tv0, tv1, vv1, tv2, vv2, vv0=0):
    """The startup deck on stand-in blocks; exit code and printed figures."""
    title, body = DECK.read_text().split("\n", 1)
    params = (f".param vdd=1.8 vrf=3.3 ramp_us=1\n"
              f".param vv0={vv0} tv0={tv0} tv1={tv1} vv1={vv1} tv2={tv2} vv2={vv2}\n"
              f".include {STANDIN}\n")
    deck = tmp_path / "startup.sp"
    deck.write_text(title + "\n" + params + body)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, figures, result.stdout


def test_vcas_settling_after_the_ramp(tmp_path):
    # the 1% band of 2.0 V starts at 1.98 V, reached at 1.56 us, 0.56 us after the 1 us ramp
    code, figures, _ = run_deck(tmp_path, "1u", "1.2u", 1.8, "1.6u", 2.0)
    assert code == 0
    assert float(figures["vcas_settle_us"]) == pytest.approx(0.56, abs=0.005)
    assert float(figures["settle_us"]) == pytest.approx(0.0)


def test_vcas_overshoot_counts_the_last_crossing(tmp_path):
    # passes 1.98 V on the way up near 1.1 us, then falls from 2.4 V and is inside 2.02 V at 2.91 us
    code, figures, _ = run_deck(tmp_path, "1u", "1.2u", 2.4, "3u", 2.0)
    assert code == 0
    assert float(figures["vcas_settle_us"]) == pytest.approx(1.91, abs=0.005)


def test_vcas_settled_during_the_ramp_reads_zero(tmp_path):
    code, figures, _ = run_deck(tmp_path, "0.1u", "0.5u", 2.0, "0.6u", 2.0)
    assert code == 0
    assert float(figures["vcas_settle_us"]) == 0.0


def test_vcas_that_stays_low_fails_the_deck(tmp_path):
    code, figures, log = run_deck(tmp_path, "1u", "1.2u", 0.5, "1.6u", 0.5)
    assert code != 0
    assert "vcas did not come up" in log
    assert "vcas_settle_us" not in figures


def test_failed_vcas_measure_fails_the_deck(tmp_path):
    # flat from the start: the 1% band is never crossed, so the measure fails
    code, figures, log = run_deck(tmp_path, "1u", "1.2u", 2.0, "1.6u", 2.0, vv0=2.0)
    assert code != 0
    assert "vcas settling measure failed" in log
    assert "vcas_settle_us" not in figures
