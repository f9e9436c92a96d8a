"""Tests of the two-tone record's parsing of a corner's printed run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import rf_design  # noqa: E402
from meas import MeasError  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "twotone_tt.txt").read_text()


def test_known_row():
    row = rf_design.record_row("tt", CASE)
    assert row == "| tt | 32 | 20.67 | 14.48 | 8.74 | -31.68 | -31.25 |"


def test_sidebands_keep_their_order():
    swapped = CASE.replace("imd3_lower_dbc = -31.68", "imd3_lower_dbc = -29.00")
    assert rf_design.record_row("tt", swapped).endswith("| -29.00 | -31.25 |")


def test_missing_sideband_fails():
    with pytest.raises(MeasError, match="imd3_upper_dbc"):
        rf_design.record_row("tt", CASE.replace("imd3_upper_dbc = -31.25\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(MeasError, match="not a figure"):
        rf_design.record_row("tt", CASE.replace("-31.68", "nan dBc"))
    with pytest.raises(MeasError, match="not a figure"):
        rf_design.record_row("tt", CASE.replace("-31.68", "nan"))


def test_two_tones_sit_on_the_record_grid():
    for f in (rf_design.IM_LOWER, rf_design.LOWER, rf_design.UPPER, rf_design.IM_UPPER):
        assert f / rf_design.GRID == pytest.approx(round(f / rf_design.GRID), abs=1e-9)
    assert rf_design.UPPER - rf_design.LOWER == pytest.approx(50e6)
    assert rf_design.IM_LOWER == pytest.approx(2.425e9)
