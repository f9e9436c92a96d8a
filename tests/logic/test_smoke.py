"""Tests of the smoke-deck checks on stored ngspice logs."""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import smoke  # noqa: E402

CASES = pathlib.Path(__file__).parent.parent / "cases"


def case(name):
    return (CASES / name).read_text()


def failing(log, vdd=1.8, code=21, trim=0b10):
    return sorted(name for name, ok, _ in smoke.judge(smoke.parse_measures(log), vdd, code, trim) if not ok)


class JudgeTest(unittest.TestCase):

    def test_good_run_passes(self):
        log = case("logic_smoke_good.log")
        self.assertEqual(smoke.problems(log), [])
        self.assertEqual(failing(log), [])

    def test_cycle_count_and_clock_to_q(self):
        checks = {name: detail for name, _, detail in
                  smoke.judge(smoke.parse_measures(case("logic_smoke_good.log")), 1.8, 21)}
        self.assertEqual(checks["cal_cycles"], "98 cycles, expected 98")
        self.assertEqual(checks["clk_to_q"], "0.350 ns after edge 98")

    def test_one_cycle_late(self):
        self.assertEqual(failing(case("logic_smoke_late.log")), ["cal_cycles", "clk_to_q"])

    def test_falling_edge_and_half_level(self):
        self.assertEqual(failing(case("logic_smoke_swapped.log")), ["done_rise", "high_level"])

    def test_level_follows_supply(self):
        self.assertEqual(failing(case("logic_smoke_good.log"), vdd=1.98), ["high_level"])

    def test_reversed_bits(self):
        self.assertEqual(failing(case("logic_smoke_bits.log")), ["code_ps"])
        self.assertEqual(failing(case("logic_smoke_good.log"), code=42), ["code_drv", "code_ps"])

    def test_trim_order_and_register_port(self):
        swapped = case("logic_smoke_good.log").replace(
            "trim_final          =  2.000000e+00", "trim_final          =  1.000000e+00")
        self.assertEqual(failing(swapped), ["trim"])
        self.assertEqual(failing(case("logic_smoke_good.log"), trim=0b01), ["trim"])
        busy = case("logic_smoke_good.log").replace(
            "dout_max            =  0.000000e+00", "dout_max            =  1.800000e+00")
        self.assertEqual(failing(busy), ["reg_dout_idle"])

    def test_trim_reset_read_from_rtl(self):
        self.assertEqual(smoke.trim_reset(CASES.parent.parent), 0b10)
        with self.assertRaisesRegex(smoke.SmokeError, "found 0"):
            smoke.trim_reset(CASES / "ratios_bad")


class InputTest(unittest.TestCase):

    def test_ngspice_problems_found(self):
        found = smoke.problems(case("logic_smoke_failed.log"))
        self.assertEqual(len(found), 5)
        self.assertIn("Unable to open input file", found[0])

    def test_failed_measure_is_an_error(self):
        with self.assertRaisesRegex(smoke.SmokeError, "unreadable value in 'done_delay"):
            smoke.parse_measures(case("logic_smoke_failed.log"))

    def test_missing_measures_named(self):
        log = "\n".join(line for line in case("logic_smoke_good.log").splitlines()
                        if not line.startswith("clk_to_q"))
        with self.assertRaisesRegex(smoke.SmokeError, "^no value for clk_to_q$"):
            smoke.parse_measures(log)

    def test_empty_log(self):
        with self.assertRaisesRegex(smoke.SmokeError, "no value for t_edge1"):
            smoke.parse_measures("")

    def test_conflicting_repeat(self):
        with self.assertRaisesRegex(smoke.SmokeError, "t_done printed twice"):
            smoke.parse_measures(case("logic_smoke_twice.log"), ("t_done",))

    def test_missing_deck(self):
        with self.assertRaisesRegex(smoke.SmokeError, "missing file .*nokit.cir"):
            smoke.flatten(CASES / "nokit.cir", CASES)

    def test_deck_flattened_with_root(self):
        root = CASES.parent.parent.resolve()
        lines = smoke.flatten(CASES / "logic_smoke.cir", root)
        text = "\n".join(lines)
        self.assertNotIn("$ROOT", text)
        self.assertIn(f'sim_args=["{root}/build/logic/cal_ctrl.vvp"]', text)
        self.assertEqual(smoke.read_param(lines, "target"), 21.5)
        with self.assertRaisesRegex(smoke.SmokeError, r"one '\.param nokit =' line, found 0"):
            smoke.set_param(lines, "nokit", 1)


if __name__ == "__main__":
    unittest.main()
