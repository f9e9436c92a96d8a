"""Tests of the logic bench's log parsing and its handling of failed runs."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import ratios  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_good_logs():
    assert logic.parse_bench(case("logic_bench_good.log")) == 0
    assert logic.parse_reset(case("logic_reset_good.log")) == 0


def test_failures_counted():
    # the planted SAR fault, as the bench logged it
    assert logic.parse_bench(case("logic_bench_failures.log")) == 25
    assert logic.parse_reset(case("logic_reset_unknown.log")) == 4


def test_truncated_logs_fail():
    with pytest.raises(logic.BenchError, match="cases not run: reset during search, trim reset, register port"):
        logic.parse_bench(case("logic_bench_truncated.log"))
    with pytest.raises(logic.BenchError, match="expected one reset summary line, found 0"):
        logic.parse_reset(case("logic_reset_truncated.log"))


def test_garbled_summary_fails():
    with pytest.raises(logic.BenchError, match="expected one bench summary line, found 0"):
        logic.parse_bench(case("logic_bench_garbled.log"))


def test_empty_logs_fail():
    with pytest.raises(logic.BenchError, match="cases not run: typical"):
        logic.parse_bench("")
    with pytest.raises(logic.BenchError, match="reset sample line"):
        logic.parse_reset("")


def test_summary_must_match_fail_lines():
    hidden = "\n".join(line for line in case("logic_bench_failures.log").splitlines()
                       if not line.startswith("FAIL: typical"))
    with pytest.raises(logic.BenchError, match="gives 25 failed, the log has 22"):
        logic.parse_bench(hidden)
    quiet = case("logic_bench_good.log") + "FAIL: late RF supply: late\n"
    with pytest.raises(logic.BenchError, match="gives 0 failed, the log has 1"):
        logic.parse_bench(quiet)
    unlisted = case("logic_reset_unknown.log").replace("UNKNOWN: output bit 3\n", "")
    with pytest.raises(logic.BenchError, match="gives 4 unknown, the log lists 3"):
        logic.parse_reset(unlisted)


def test_repeated_summary_or_case_fails():
    twice = case("logic_bench_good.log") + "bench: 149 checks, 0 failed\n"
    with pytest.raises(logic.BenchError, match="found 2"):
        logic.parse_bench(twice)
    again = case("logic_bench_good.log").replace("case extremes", "case typical\ncase extremes")
    with pytest.raises(logic.BenchError, match="repeated"):
        logic.parse_bench(again)


def test_watchdog_fails():
    log = case("logic_bench_truncated.log") + "bench: watchdog expired in case slow reference\n"
    with pytest.raises(logic.BenchError, match="watchdog"):
        logic.parse_bench(log)


def test_no_samples_fail():
    log = case("logic_reset_good.log").replace("sampled 2005 times", "sampled 0 times")
    with pytest.raises(logic.BenchError, match="sampled nothing"):
        logic.parse_reset(log)


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb;\n  initial $display(\"x\")\nendmodule\n")
    with pytest.raises(logic.BenchError, match="did not compile"):
        logic.simulate("broken_tb", [str(source)], tmp_path / "out")


def test_fatal_exit_fails(tmp_path):
    source = tmp_path / "fatal_tb.sv"
    source.write_text("module fatal_tb;\n  initial begin\n    #5 $fatal(1);\n  end\nendmodule\n")
    with pytest.raises(logic.BenchError, match="exited with"):
        logic.simulate("fatal_tb", [str(source)], tmp_path / "out")


def test_time_out_fails(tmp_path):
    source = tmp_path / "hang_tb.sv"
    source.write_text("module hang_tb;\n  initial forever #1;\nendmodule\n")
    with pytest.raises(logic.BenchError, match="did not finish within 1 s"):
        logic.simulate("hang_tb", [str(source)], tmp_path / "out", timeout=1)


def test_script_prints_no_figure_on_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "BENCH", ("logic_tb", ("benches/missing_tb.sv",)))
    assert logic.main() == 1
    out = capsys.readouterr()
    assert "=" not in out.out
    assert "did not compile" in out.err


def test_model_ratios_match_the_circuits():
    text = (ROOT / "model" / "spurcal_bias.sv").read_text()
    found = dict(re.findall(r"parameter real (N|M) = ([0-9.]+)", text))
    assert float(found["N"]) == pytest.approx(ratios.n_ratio())
    assert float(found["M"]) == pytest.approx(ratios.m_ratio())
