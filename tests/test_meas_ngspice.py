import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import meas

CASES = Path(__file__).parent / "cases"


# Layouts written by ngspice 45
@pytest.mark.parametrize("layout", ["plain", "names", "single", "both"])
def test_tran_layouts(layout):
    data = meas.read_wrdata(CASES / f"meas_tran_{layout}.txt", ["v(in)", "v(out)"])
    assert data["scale"][:3] == pytest.approx([0, 1e-10, 2e-10])
    assert data["v(in)"][1] == 6.28318489e-04
    assert data["v(out)"][2] == 1.88470392e-07
    assert not np.iscomplexobj(data["v(out)"])


@pytest.mark.parametrize("layout", ["plain", "names", "single", "both"])
def test_sp_layouts(layout):
    data = meas.read_wrdata(CASES / f"meas_sp_{layout}.txt", ["S_1_1", "S_2_1"])
    assert data["scale"] == pytest.approx([1e9, 2e9, 3e9])
    assert data["S_1_1"][0] == complex(1.77309279e-01, -1.17251311e-01)
    assert data["S_2_1"][2] == complex(5.98328903e-01, -3.47369611e-01)


def test_header_gives_names_and_scale():
    data = meas.read_wrdata(CASES / "meas_sp_names.txt")
    assert list(data) == ["scale", "frequency", "S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    assert data["S_2_2"][2] == complex(-5.66723057e-02, -4.42106777e-01)


@pytest.mark.parametrize("layout", ["names", "both"])
def test_mixed_real_and_complex_with_header(layout):
    data = meas.read_wrdata(CASES / f"meas_ac_mixed_{layout}.txt", ["V(OUT)", "vdb(out)", "i(v1)"])
    assert data["V(OUT)"][0] == complex(7.16956800e-01, -4.50477243e-01)
    assert data["vdb(out)"][1] == -4.11474362e+00
    assert not np.iscomplexobj(data["vdb(out)"])
    assert data["i(v1)"][0] == complex(-2.83043200e-04, -4.50477243e-04)


def test_names_match_without_case():
    data = meas.read_wrdata(CASES / "meas_ac_mixed_both.txt", ["v(out)"])
    assert data["v(out)"][0].real == 7.16956800e-01


# Refused input
@pytest.mark.parametrize("case, message", [
    ("meas_bad_empty.txt", "empty file"),
    ("meas_bad_header_only.txt", "header but no data"),
    ("meas_bad_text.txt", "does not parse"),
    ("meas_bad_token.txt", "row 2 does not parse"),
    ("meas_bad_short_row.txt", "row 3 has 1 columns"),
    ("meas_bad_inf.txt", "NaN or inf"),
    ("meas_bad_time_order.txt", "not strictly monotonic"),
    ("meas_bad_header_count.txt", "header names 3 columns, data has 2"),
    ("meas_bad_scale_columns.txt", "scale column 3 differs"),
    ("meas_bad_repeated_name.txt", "appears twice"),
    ("meas_no_such_file.txt", "cannot read"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.read_wrdata(CASES / case)


def test_headerless_needs_names():
    with pytest.raises(meas.MeasError, match="pass names"):
        meas.read_wrdata(CASES / "meas_sp_plain.txt")


def test_missing_name_fails():
    with pytest.raises(meas.MeasError, match="no vector 'S_2_2'"):
        meas.read_wrdata(CASES / "meas_sp_both.txt", ["S_1_1", "S_2_2"])


def test_headerless_wrong_count_fails():
    with pytest.raises(meas.MeasError, match="do not fit 3 vectors"):
        meas.read_wrdata(CASES / "meas_sp_single.txt", ["S_1_1", "S_2_1", "S_1_2"])


def test_headerless_mixed_kinds_fail():
    with pytest.raises(meas.MeasError, match="scale column 3 differs"):
        meas.read_wrdata(CASES / "meas_ac_mixed_single.txt", ["v(out)", "vdb(out)"])
    with pytest.raises(meas.MeasError, match="repeats the scale"):
        meas.read_wrdata(CASES / "meas_ac_mixed_plain.txt", ["v(out)", "vdb(out)"])


# Printed values
def test_log_values():
    names = ["VMX", "gain", "v(out)[0]", "pout_dbm"]
    values = meas.read_log_values(CASES / "meas_ngspice.log", names)
    assert values == {"VMX": -1.44507, "gain": 3.5, "v(out)[0]": complex(0.7169568, -0.450477),
                      "pout_dbm": 12.345}


def test_log_values_without_names():
    values = meas.parse_log_values("a = 1\nb = 2.5e-3 at= 4\nnote: c = 3\n")
    assert values == {"a": 1.0, "b": 2.5e-3}


@pytest.mark.parametrize("name, message", [
    ("vbad", "ngspice reports the measurement failed"),
    ("absent", "not printed"),
    ("drift", "different values"),
    ("status", "not a number"),
    ("ratio", "not finite"),
])
def test_log_value_problems_fail(name, message):
    with pytest.raises(meas.MeasError, match=message):
        meas.read_log_values(CASES / "meas_ngspice.log", [name])


def test_missing_log_fails():
    with pytest.raises(meas.MeasError, match="cannot read"):
        meas.read_log_values(CASES / "meas_no_such.log", ["gain"])


# Round trip through the installed ngspice
def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_sp_round_trip(tmp_path):
    log = run_ngspice("meas_wrdata_sp.cir", tmp_path)
    freq = np.linspace(1e9, 3e9, 5)
    z = 20 + 1 / (2j * np.pi * freq * 2e-12)
    s11, s21 = z / (z + 100), 100 / (z + 100)
    names = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    for layout in ["plain", "names", "single", "both"]:
        data = meas.read_wrdata(tmp_path / f"sp_{layout}.txt", names)
        assert data["scale"] == pytest.approx(freq, rel=1e-9)
        for name, expected in zip(names, [s11, s21, s21, s11]):
            assert data[name] == pytest.approx(expected, rel=1e-7), (layout, name)
    printed = meas.parse_log_values(log, ["s21_mag"])["s21_mag"]
    assert printed == pytest.approx(abs(s21[2]), rel=1e-6)
