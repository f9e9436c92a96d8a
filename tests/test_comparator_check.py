"""Tests of the comparator check's parsing and judgement on stored deck output."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import comparator_check  # noqa: E402

SS_COLD = {"name": "ss_cold", "vdd": 1.62}


def stored():
    return (ROOT / "tests" / "cases" / "comparator_check_ss_cold.log").read_text()


def failed(values):
    return [label for label, good in comparator_check.judge(SS_COLD, values) if not good]


def test_stored_run_passes():
    values, problems = comparator_check.parse_figures(stored())
    assert problems == []
    assert values["ratio_hi_pct"] == pytest.approx(0.801055)
    assert values["cmp_lo_v"] == pytest.approx(1.59877e-9)
    assert failed(values) == []


def test_swapped_decisions_fail():
    values, _ = comparator_check.parse_figures(stored())
    values["cmp_hi_v"], values["cmp_lo_v"] = values["cmp_lo_v"], values["cmp_hi_v"]
    assert failed(values) == ["HIGH at +0.8 %", "LOW at -0.8 %"]


def test_half_step_is_too_small():
    values, _ = comparator_check.parse_figures(stored())
    values["ratio_hi_pct"] = 0.4
    values["ratio_lo_pct"] = -0.4
    assert failed(values) == ["ratio above +0.79 %", "ratio below -0.79 %"]


def test_missing_edge_and_slow_decision_fail():
    values, _ = comparator_check.parse_figures(stored())
    values["delay_rise_ns"] = 0.0
    values["delay_fall2_ns"] = 400.0
    assert failed(values) == ["delay_rise_ns within 200 ns", "delay_fall2_ns within 200 ns"]


def test_missing_figure_is_reported():
    text = "\n".join(line for line in stored().splitlines() if not line.startswith("cmp_hi_v"))
    _, problems = comparator_check.parse_figures(text)
    assert problems == ["no value for cmp_hi_v"]


def test_garbled_figure_is_reported():
    text = stored().replace("vhalf_v = 0.81", "vhalf_v = 0.8l")
    _, problems = comparator_check.parse_figures(text)
    assert problems == ["vhalf_v = 0.8l is not a number", "no value for vhalf_v"]
