#!/usr/bin/env python3
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import ctrl_flow  # noqa: E402

REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             8.00e-09   0.00e+00   5.00e-10   8.50e-09  47.2%
Combinational          2.50e-09   0.00e+00   5.00e-10   3.00e-09  16.7%
Clock                  1.50e-09   5.00e-09   0.00e+00   6.50e-09  36.1%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.20e-08   5.00e-09   1.00e-09   1.80e-08 100.0%
                          66.7%      27.8%       5.6%
   Internal  Switching    Leakage      Total
      Power      Power      Power      Power (Watts)
--------------------------------------------
   1.50e-09   5.00e-09   0.00e+00   6.50e-09 free_buffer
"""


class PowerReportTest(unittest.TestCase):
    def test_known_total(self):
        self.assertAlmostEqual(ctrl_flow.total_power(REPORT), 1.8e-8, delta=1e-12)

    def test_standby_current(self):
        current = ctrl_flow.supply_current(REPORT, 10000.0)
        self.assertAlmostEqual(current * 1e9, 10.0, delta=0.01)

    def test_missing_total(self):
        text = REPORT.replace("Total                  1.20e-08", "Totl                   1.20e-08")
        with self.assertRaises(ctrl_flow.FlowError):
            ctrl_flow.total_power(text)

    def test_empty_report(self):
        with self.assertRaises(ctrl_flow.FlowError):
            ctrl_flow.total_power("")

    def test_garbled_total(self):
        text = REPORT.replace("1.80e-08 100.0%", "nan 100.0%")
        with self.assertRaises(ctrl_flow.FlowError):
            ctrl_flow.total_power(text)
        text = REPORT.replace("1.80e-08 100.0%", "1.8e-08x 100.0%")
        with self.assertRaises(ctrl_flow.FlowError):
            ctrl_flow.total_power(text)

    def test_parts_against_total(self):
        text = REPORT.replace("1.80e-08 100.0%", "3.60e-08 100.0%")
        with self.assertRaises(ctrl_flow.FlowError):
            ctrl_flow.total_power(text)

    def test_two_reports(self):
        with self.assertRaises(ctrl_flow.FlowError):
            ctrl_flow.total_power(REPORT + REPORT)

    def test_clock_period(self):
        with self.assertRaises(ctrl_flow.FlowError):
            ctrl_flow.supply_current(REPORT, 5000.0)


if __name__ == "__main__":
    unittest.main()
