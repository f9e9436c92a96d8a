"""Tests of the power-sweep figures on synthetic sweep records."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rf_bench  # noqa: E402
from meas import MeasError  # noqa: E402

VRF = 3.3
VOLTS = {"vvdd": 1.8, "vvdrv": VRF, "vvps": VRF, "vvaux": VRF}
PS_CURRENT = 0.020


def gain_db(pin):
    # flat 20 dB, then 0.5 dB less for every dB above -16 dBm: 1 dB down at -14 dBm in
    return 20.0 - 0.5 * max(0.0, pin + 16.0)


def write_sweep(folder, ps_current=PS_CURRENT, skip=None):
    t = np.arange(0, 24e-9 + 1e-15, 10e-12)
    names = ["v(rf_out)", "v(srcp)", "v(srcn)"] + [f"i({name})" for name in rf_bench.SUPPLIES] \
        + [f"v({node})" for node in rf_bench.DRAINS]
    for index, pin in enumerate(rf_bench.SWEEP_DBM):
        if index == skip:
            continue
        amplitude = np.sqrt(2 * 50.0 * 1e-3 * 10 ** ((pin + gain_db(pin)) / 10))
        peak = VRF + 0.2 * (pin + 30.0)
        columns = {
            "v(rf_out)": amplitude * np.cos(2 * np.pi * rf_bench.TONE * t),
            "v(srcp)": np.zeros_like(t),
            "v(srcn)": np.zeros_like(t),
            "i(vvdd)": np.zeros_like(t),
            "i(vvdrv)": np.zeros_like(t),
            "i(vvps)": np.full_like(t, -ps_current),
            "i(vvaux)": np.zeros_like(t),
        }
        for node in rf_bench.DRAINS:
            columns[f"v({node})"] = VRF + (peak - VRF) * np.cos(2 * np.pi * rf_bench.TONE * t)
        table = np.column_stack([t] + [columns[name] for name in names])
        np.savetxt(folder / f"power{index}.dat", table, header=" ".join(["time"] + names), comments="")


def pae_at(pin):
    pout = 1e-3 * 10 ** ((pin + gain_db(pin)) / 10)
    return 100 * (pout - 1e-3 * 10 ** (pin / 10)) / (VRF * PS_CURRENT)


def test_known_compression(tmp_path):
    write_sweep(tmp_path)
    p1db, pae, peak = rf_bench.compression_figures(tmp_path, VOLTS)
    assert p1db == pytest.approx(5.0, abs=0.02)
    # PAE is interpolated between the sweep points either side of -14 dBm in
    grid = rf_bench.SWEEP_DBM
    expected = np.interp(-14.0, grid, [pae_at(pin) for pin in grid])
    assert pae == pytest.approx(expected, rel=0.01)
    assert 4.6 < pae < 4.9
    assert peak == pytest.approx(VRF + 0.2 * 16.0, abs=0.01)


def test_supply_power_scales_pae(tmp_path):
    write_sweep(tmp_path, ps_current=2 * PS_CURRENT)
    _, pae, _ = rf_bench.compression_figures(tmp_path, VOLTS)
    assert 2.3 < pae < 2.45


def test_supply_sign_mistake_fails(tmp_path):
    write_sweep(tmp_path, ps_current=-PS_CURRENT)
    with pytest.raises(MeasError, match="check the current signs"):
        rf_bench.compression_figures(tmp_path, VOLTS)


def test_missing_record_fails(tmp_path):
    write_sweep(tmp_path, skip=5)
    with pytest.raises(MeasError, match="power5.dat"):
        rf_bench.compression_figures(tmp_path, VOLTS)
