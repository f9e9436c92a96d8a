"""Tests of the iq_temp bench's figures on stored ngspice logs."""

import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import iq_temp  # noqa: E402
import meas  # noqa: E402

CASES = ROOT / "tests" / "cases"

# The stored logs were made for a 6 mA target, N = 4 and M = 30.
CASE_N = 4.0


class CaseRatio(unittest.TestCase):

    def setUp(self):
        patch = mock.patch.object(iq_temp.ratios, "n_ratio", return_value=CASE_N)
        patch.start()
        self.addCleanup(patch.stop)


def figures(name):
    return iq_temp.drift_figures(iq_temp.read_values((CASES / name).read_text()))


class DriftTest(CaseRatio):

    def test_known_currents(self):
        result = figures("iq_temp_cold_high.log")
        self.assertEqual(result["code_ps"], 39)
        self.assertAlmostEqual(result["iq_trim_ma"], 6.1)
        self.assertAlmostEqual(result["iq_m40_ma"], 6.3)
        self.assertAlmostEqual(result["iq_p85_ma"], 5.82)
        self.assertAlmostEqual(result["iq_trim_error_pct"], 100 * 0.1 / 6)
        self.assertAlmostEqual(result["iq_drift_pct"], 5.0)

    def test_worst_in_either_order(self):
        # 5 % high when cold and 3 % low when hot, then the other way round
        self.assertAlmostEqual(figures("iq_temp_cold_high.log")["iq_drift_pct"], 5.0)
        self.assertAlmostEqual(figures("iq_temp_hot_high.log")["iq_drift_pct"], 5.0)
        self.assertAlmostEqual(figures("iq_temp_hot_high.log")["iq_p85_ma"], 6.3)

    def test_target_is_n_m_iref(self):
        # twice every current: a failed calibration, reported as 100 % and more
        result = figures("iq_temp_double.log")
        self.assertGreater(result["iq_drift_pct"], 99.0)
        self.assertGreater(result["iq_trim_error_pct"], 99.0)


class InputTest(CaseRatio):

    def test_missing_temperature(self):
        with self.assertRaisesRegex(meas.MeasError, "iq_ps_p85: not printed"):
            figures("iq_temp_missing.log")

    def test_garbled_value(self):
        with self.assertRaisesRegex(meas.MeasError, "iq_ps_m40"):
            figures("iq_temp_garbled.log")

    def test_current_into_the_supply(self):
        with self.assertRaisesRegex(meas.MeasError, "not drawn from vrf_ps"):
            figures("iq_temp_sign.log")

    def test_code_at_the_end_of_the_range(self):
        with self.assertRaisesRegex(meas.MeasError, "outside 1 to 55"):
            figures("iq_temp_code_end.log")

    def test_empty_log(self):
        with self.assertRaises(meas.MeasError):
            iq_temp.drift_figures(iq_temp.read_values(""))


if __name__ == "__main__":
    unittest.main()
