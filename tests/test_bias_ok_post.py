"""Tests of the bias_ok bench's figures on synthetic transient records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import bias_ok_post  # noqa: E402
import meas  # noqa: E402

VDD = 1.8
TONE = 2.5e9
# The records below are made for a 6 mA target, N = 4 and M = 30.
CASE_N = 4.0


@pytest.fixture(autouse=True)
def case_ratio(monkeypatch):
    monkeypatch.setattr(bias_ok_post.ratios, "n_ratio", lambda: CASE_N)


def step(t, at, high=VDD):
    return np.where(t >= at, high, 0.0)


def record(ok_edges, done_at, err_at=None, iq_ps=6.3e-3, code=37, out_peak=0.1):
    """A record with reset at 1.5 us, bias_ok toggling at ok_edges, cal_done at
    done_at, the tone 0.5 us after it and 30 ns of tone sampled 64 times a period."""
    tone_start = done_at + 0.5e-6
    coarse = np.arange(0.0, tone_start, 10e-9)
    fine = tone_start + np.arange(0, 75 * 64 + 1) / (64 * TONE)
    t = np.unique(np.concatenate((coarse, fine, [1.5e-6, done_at, *ok_edges])))
    t = np.sort(np.concatenate((t, t[1:] - 1e-12)))
    bias_ok = np.zeros_like(t)
    for index, edge in enumerate(ok_edges):
        bias_ok = np.where(t >= edge, VDD if index % 2 == 0 else 0.0, bias_ok)
    sine = np.sin(2 * np.pi * TONE * t) * (t >= tone_start)
    data = {
        "scale": t,
        "v(rst_n)": step(t, 1.5e-6),
        "v(cal_done)": step(t, done_at),
        "v(cal_err)": step(t, err_at) if err_at is not None else 0 * t,
        "v(timer)": np.clip(t - done_at, 0, None) * 1e6,
        "v(xdut.bias_ok)": bias_ok,
        "v(srcp)": 5e-3 * sine,
        "v(srcn)": -5e-3 * sine,
        "v(rf_out)": out_peak * sine,
        "i(viref)": 50e-6 + 0 * t,
        "i(vvps)": -iq_ps + 0 * t,
    }
    for bit in range(6):
        data[f"v(xdut.lp{bit})"] = VDD * ((code >> bit) & 1) + 0 * t
    return data


def test_glitch_between_clock_edges_is_not_a_release():
    # low from 15.02 to 15.05 us, between the edges at 15.0 and 15.1 us
    result = bias_ok_post.figures(record([10e-6, 15.02e-6, 15.05e-6], 19.8e-6), VDD)
    assert result["release_us"] == pytest.approx(10.0, abs=1e-3)
    assert result["ok_cycles"] == pytest.approx(98.0)


def test_dip_over_a_clock_edge_is_a_release():
    # low from 15.05 to 15.12 us, over the edge at 15.1 us
    result = bias_ok_post.figures(record([10e-6, 15.05e-6, 15.12e-6], 24.92e-6), VDD)
    assert result["release_us"] == pytest.approx(15.12, abs=1e-3)
    assert result["ok_cycles"] == pytest.approx(98.0)


def test_counts_from_a_late_bias_ok():
    result = bias_ok_post.figures(record([85e-6], 85e-6 + 98.3e-6 * 0.1), VDD)
    assert result["ok_cycles"] == pytest.approx(98.3)
    assert result["release_us"] == pytest.approx(85.0, abs=1e-3)
    assert result["code_ps"] == 37
    assert result["iq_error_pct"] == pytest.approx(5.0)
    assert result["cal_err"] == 0
    assert result["gain_db"] == pytest.approx(20 * np.log10(2 * 0.1 / 0.01), abs=0.01)


def test_counts_from_reset_when_bias_ok_came_first():
    result = bias_ok_post.figures(record([0.8e-6], 11.3e-6), VDD)
    assert result["ok_cycles"] == pytest.approx(98.0)
    assert result["release_us"] == pytest.approx(1.5, abs=1e-3)


def test_last_release_counts():
    # bias_ok up at 20 us, down at 30 us, up again at 40 us
    result = bias_ok_post.figures(record([20e-6, 30e-6, 40e-6], 49.8e-6), VDD)
    assert result["ok_cycles"] == pytest.approx(98.0)
    assert result["release_us"] == pytest.approx(40.0, abs=1e-3)


def test_low_current_and_cal_err():
    result = bias_ok_post.figures(record([5e-6], 15e-6, err_at=8e-6, iq_ps=5.7e-3), VDD)
    assert result["iq_error_pct"] == pytest.approx(5.0)
    assert result["cal_err"] == 1


def test_bias_ok_never_released():
    with pytest.raises(meas.MeasError, match="no rise"):
        bias_ok_post.figures(record([], 15e-6), VDD)


def test_missing_trace():
    data = record([5e-6], 15e-6)
    del data["v(xdut.bias_ok)"]
    with pytest.raises(KeyError):
        bias_ok_post.figures(data, VDD)


def test_logic_model_missing_in_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("/work/x/build/logic/cal_ctrl.vvp: Unable to open input file.\n"
                   "Circuit: spurcal bias_ok bench\n")
    with pytest.raises(meas.MeasError, match="logic model did not run"):
        bias_ok_post.check_log(log)
    log.write_text("Instance: a.xdut.xlogic.alogic   Message: Warning: mismatched "
                   "XSPICE/co-simulator input counts: 4/3.\n")
    with pytest.raises(meas.MeasError, match="input counts"):
        bias_ok_post.check_log(log)
    log.write_text("Circuit: spurcal bias_ok bench\nDoing analysis at TEMP = 27\n")
    bias_ok_post.check_log(log)
