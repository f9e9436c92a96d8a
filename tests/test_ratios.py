"""Tests of the calibration constants read from the rtl and the circuits."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ratios  # noqa: E402
from meas import MeasError  # noqa: E402

GOOD = ROOT / "tests" / "cases" / "ratios_good"
BAD = ROOT / "tests" / "cases" / "ratios_bad"


def test_known_ratios():
    assert ratios.offset(GOOD) == 11
    # both sides over the replica; a device of another name is not counted
    assert ratios.n_ratio(GOOD) == pytest.approx(6.0)
    assert ratios.m_ratio(GOOD) == pytest.approx(5.0)


def test_project_files_read():
    assert ratios.offset() > 0
    assert ratios.n_ratio() > 1
    assert ratios.m_ratio() > 1


def test_two_offsets_fail():
    with pytest.raises(MeasError, match="one OFFSET"):
        ratios.offset(BAD)


def test_missing_width_fails():
    with pytest.raises(MeasError, match="no width on xcsn"):
        ratios.n_ratio(BAD)


def test_missing_output_unit_fails():
    with pytest.raises(MeasError, match="no instance matches xpmo"):
        ratios.m_ratio(BAD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        ratios.n_ratio(tmp_path)
