"""Tests of the design-deck runner's figure parsing and bounds."""

import argparse
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import corner_deck  # noqa: E402

LOG = """Circuit: spurcal vcas switch check
No. of Data Rows : 1
vcas_done_low_v = 2.17546
vcas_done_high_v = 2.19721
vcas_shift_pct = 0.999806
"""


def test_figures_are_read():
    values, problems = corner_deck.parse_figures(LOG)
    assert problems == []
    assert values == {"vcas_done_low_v": 2.17546, "vcas_done_high_v": 2.19721, "vcas_shift_pct": 0.999806}


def test_bound_is_inclusive_and_one_sided():
    values, _ = corner_deck.parse_figures(LOG)
    assert corner_deck.over_bounds(values, [("vcas_shift_pct", 1.0)]) == []
    assert corner_deck.over_bounds(values, [("vcas_shift_pct", 0.5)]) == ["vcas_shift_pct = 0.999806 above 0.5"]
    assert corner_deck.over_bounds({"vcas_shift_pct": -2.0}, [("vcas_shift_pct", 1.0)]) == []


def test_missing_figure_fails():
    values, _ = corner_deck.parse_figures(LOG.replace("vcas_shift_pct = 0.999806\n", ""))
    assert corner_deck.over_bounds(values, [("vcas_shift_pct", 1.0)]) == ["no value for vcas_shift_pct"]


def test_garbled_figure_is_reported():
    values, problems = corner_deck.parse_figures(LOG.replace("2.19721", "2.19.721"))
    assert problems == ["vcas_done_high_v = 2.19.721 is not a number"]
    assert "vcas_done_high_v" not in values


def test_bound_argument():
    assert corner_deck.bound("vcas_shift_pct=1") == ("vcas_shift_pct", 1.0)
    with pytest.raises(argparse.ArgumentTypeError):
        corner_deck.bound("vcas_shift_pct")
