"""Tests of the logic-current bench's netlist conversion and cycle averaging."""

import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import logic_current  # noqa: E402
import meas  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = logic_current.read_subckt_pins((CASES / "logic_current_cells.spice").read_text())


def convert(name, capacitance=None):
    module = logic_current.parse_verilog((CASES / name).read_text())
    return logic_current.to_spice(module, CELLS, capacitance)


class NetlistTest(unittest.TestCase):

    def test_pin_order_from_subckt_lines(self):
        self.assertEqual(CELLS["sky130_fd_sc_hd__dfxbp_1"],
                         ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"])

    def test_tiny_netlist(self):
        text, ports = convert("logic_current_tiny.v")
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt tiny a clk rst_n y q_1 q_0 vdd vss")
        self.assertEqual([direction for _, direction in ports],
                         ["input", "input", "input", "output", "output", "output"])
        # pipe[0] is the port q[0] by its assign, and _1_ the port y
        self.assertEqual(lines[1], "x1 clk a rst_n vss vss vdd vdd q_0 sky130_fd_sc_hd__dfrtp_1")
        self.assertEqual(lines[2], "x2 q_0 vss vss vdd vdd y sky130_fd_sc_hd__inv_1")
        self.assertEqual(lines[3], "x3 clk y vss vss vdd vdd q_1 nc1 sky130_fd_sc_hd__dfxbp_1")
        self.assertEqual(lines[4], "x4 vss vss vdd vdd sky130_fd_sc_hd__fill_1")
        self.assertEqual(lines[5], "x5 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1")
        self.assertEqual(lines[-1], ".ends")

    def test_wire_capacitance(self):
        capacitance = logic_current.spef_capacitance((CASES / "logic_current_tiny_spef.txt").read_text())
        self.assertAlmostEqual(capacitance[("_1_", None)], 2e-15)
        self.assertAlmostEqual(capacitance[("escaped", "pipe[0]")], 0.5e-15)
        self.assertAlmostEqual(capacitance[("q", 1)], 3e-15)
        text, _ = convert("logic_current_tiny.v", capacitance)
        loads = sorted(line.split()[1:] for line in text.splitlines() if line.startswith("cw"))
        self.assertEqual(loads, [["clk", "vss", "1.25e-14"], ["q_0", "vss", "5e-16"],
                                 ["q_1", "vss", "3e-15"], ["y", "vss", "2e-15"]])

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(logic_current.NetlistError, "inv_9 .* not in the kit library"):
            convert("logic_current_unknown_cell.v")

    def test_truncated_netlist_fails(self):
        with self.assertRaises(logic_current.NetlistError):
            convert("logic_current_truncated.v")

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(logic_current.NetlistError, "no netlist"):
            logic_current.logic_current_ma(CASES / "logic_current_cells.spice",
                                           CASES / "logic_current_missing.v", ROOT / "build" / "test_lc")


class AverageTest(unittest.TestCase):

    def test_sine_on_offset(self):
        # 2 mA with a 5 mA sine at the clock rate, on uneven steps
        period = logic_current.PERIOD
        uneven = np.random.default_rng(1).uniform(0, 12 * period, 500)
        t = np.sort(np.concatenate([np.linspace(0, 12 * period, 4001), uneven]))
        current = -2e-3 + 5e-3 * np.sin(2 * np.pi * t / period)
        mean = logic_current.cycle_average(t, current, 1.3 * period, 8)
        self.assertAlmostEqual(mean, -2e-3, delta=1e-6)

    def test_charge_per_cycle(self):
        # a 1 ns triangle of 4 mA peak each cycle: 2 pC every 100 ns is 20 uA
        period = logic_current.PERIOD
        t, current = [0.0], [0.0]
        for cycle in range(12):
            edge = cycle * period + 10e-9
            t += [edge, edge + 0.5e-9, edge + 1e-9]
            current += [0.0, 4e-3, 0.0]
        t.append(12 * period)
        current.append(0.0)
        mean = logic_current.cycle_average(np.array(t), np.array(current), 0.5 * period, 10)
        self.assertAlmostEqual(mean, 20e-6, delta=1e-9)

    def test_window_outside_record_fails(self):
        t = np.linspace(0, 5 * logic_current.PERIOD, 101)
        with self.assertRaises(meas.MeasError):
            logic_current.cycle_average(t, np.ones_like(t), 0, 8)

    def test_partial_cycles_fail(self):
        t = np.linspace(0, 20 * logic_current.PERIOD, 101)
        with self.assertRaises(meas.MeasError):
            logic_current.cycle_average(t, np.ones_like(t), 0, 2.5)


class DoneWindowTest(unittest.TestCase):

    def setUp(self):
        self.t = np.linspace(0, 30 * logic_current.PERIOD, 3001)

    def test_window_after_done(self):
        done = np.where(self.t > 5.2 * logic_current.PERIOD, 1.8, 0.0)
        start = logic_current.done_window(self.t, done, np.zeros_like(self.t), 1.8)
        self.assertAlmostEqual(start, 8.75 * logic_current.PERIOD)

    def test_done_never_rises_fails(self):
        with self.assertRaises(meas.MeasError):
            logic_current.done_window(self.t, np.zeros_like(self.t), np.zeros_like(self.t), 1.8)

    def test_error_in_window_fails(self):
        done = np.where(self.t > 5.2 * logic_current.PERIOD, 1.8, 0.0)
        error = np.where(self.t > 12 * logic_current.PERIOD, 1.8, 0.0)
        with self.assertRaisesRegex(meas.MeasError, "cal_err"):
            logic_current.done_window(self.t, done, error, 1.8)

    def test_done_too_late_fails(self):
        done = np.where(self.t > 25 * logic_current.PERIOD, 1.8, 0.0)
        with self.assertRaisesRegex(meas.MeasError, "too late"):
            logic_current.done_window(self.t, done, np.zeros_like(self.t), 1.8)


if __name__ == "__main__":
    unittest.main()
