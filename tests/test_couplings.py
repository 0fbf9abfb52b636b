import os
import sys
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import couplings

CASES = os.path.join(HERE, "cases")

FILLER = [("B_TOP", "VSS", 1e-15), ("H_TOP", "VSS", 1e-15), ("A_BOT", "VSS", 1e-15),
          ("B_BOT", "VSS", 1e-15), ("H_BOT", "VSS", 1e-15), ("OUT", "VSS", 1e-15),
          ("A_BOT_REFP", "VSS", 1e-15), ("A_BOT_REFN", "VSS", 1e-15),
          ("A_BOT_CM", "VSS", 1e-15), ("X", "VSS", 1e-15), ("A_TOP", "VSS", 1e-15)]


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class KnownNetlistTest(unittest.TestCase):
    def setUp(self):
        self.values = couplings.figures(couplings.read_capacitors(read("couplings_known.spice")))

    def test_top_plates(self):
        self.assertAlmostEqual(self.values["coupling_x_ff"], 0.4)
        self.assertAlmostEqual(self.values["coupling_a_top_ff"], 0.2)
        self.assertAlmostEqual(self.values["coupling_b_top_ff"], 0.0)
        self.assertAlmostEqual(self.values["coupling_top_max_ff"], 0.4)

    def test_reference_drives(self):
        self.assertAlmostEqual(self.values["coupling_refp_a_top_ff"], 0.05)
        self.assertAlmostEqual(self.values["coupling_refn_a_top_ff"], 0.0)
        self.assertAlmostEqual(self.values["coupling_reference_max_ff"], 0.05)

    def test_x_node(self):
        self.assertAlmostEqual(self.values["x_total_ff"], 12.9)
        self.assertAlmostEqual(self.values["x_to_vss_ff"], 12.5)


class WorstTest(unittest.TestCase):
    def worst(self, extra):
        return couplings.figures(FILLER + extra)

    def test_either_order(self):
        first = [("X", "OUT", 0.2e-15), ("H_TOP", "OUT", 0.45e-15)]
        for order in (first, first[::-1]):
            self.assertAlmostEqual(self.worst(order)["coupling_top_max_ff"], 0.45)
        drives = [("A_BOT_REFN", "A_TOP", 0.08e-15), ("A_TOP", "A_BOT_CM", 0.02e-15)]
        for order in (drives, drives[::-1]):
            self.assertAlmostEqual(self.worst(order)["coupling_reference_max_ff"], 0.08)


class ArrayTest(unittest.TestCase):
    UNIT = (frozenset({"VSS"}), 15.8, 15.8)

    def test_known_array(self):
        values = couplings.array_figures(couplings.read_units(read("couplings_array.spice")))
        self.assertEqual(values["array_units"], 20)
        self.assertEqual(values["array_units_off"], 1)
        self.assertEqual((values["array_unit_w_um"], values["array_unit_l_um"]), (15.8, 15.8))

    def test_either_order(self):
        short = (frozenset({"H_TOP", "H_BOT"}), 15.8, 2.0)
        units = [short] + [self.UNIT] * 4
        for order in (units, units[::-1]):
            self.assertEqual(couplings.array_figures(order)["array_units_off"], 1)

    def test_two_off(self):
        units = [self.UNIT] * 5 + [(frozenset({"A_TOP", "A_BOT"}), 7.9, 15.8)] * 2
        self.assertEqual(couplings.array_figures(units)["array_units_off"], 2)

    def test_outside_array(self):
        units = [self.UNIT] * 3 + [(frozenset({"ZERO", "OUT"}), 27.4, 27.4)]
        self.assertEqual(couplings.array_figures(units)["array_units_off"], 0)

    def test_no_majority(self):
        units = [self.UNIT] * 2 + [(frozenset({"VSS"}), 2.0, 2.0)] * 2
        with self.assertRaises(couplings.NetlistError):
            couplings.array_figures(units)

    def test_no_array(self):
        with self.assertRaises(couplings.NetlistError):
            couplings.array_figures(couplings.read_units(read("couplings_garbled.spice")))

    def test_garbled_size(self):
        with self.assertRaises(couplings.NetlistError):
            couplings.read_units(".subckt sc_stage X OUT\n"
                                 "X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=1x\n.ends\n")


class RefusedNetlistTest(unittest.TestCase):
    def test_no_capacitors(self):
        capacitors = couplings.read_capacitors(read("couplings_no_capacitors.spice"))
        with self.assertRaises(couplings.NetlistError):
            couplings.figures(capacitors)

    def test_garbled_value(self):
        with self.assertRaises(couplings.NetlistError):
            couplings.read_capacitors(read("couplings_garbled.spice"))

    def test_short_line(self):
        with self.assertRaises(couplings.NetlistError):
            couplings.read_capacitors(".subckt sc_stage X OUT\nCw0 X 1f\n.ends\n")

    def test_no_stage(self):
        with self.assertRaises(couplings.NetlistError):
            couplings.read_capacitors(".subckt other X OUT\nCw0 X OUT 1f\n.ends\n")

    def test_missing_file(self):
        os.environ["SIGNOFF_NETLIST"] = os.path.join(CASES, "no_such_netlist.spice")
        try:
            self.assertEqual(couplings.main(), 1)
        finally:
            del os.environ["SIGNOFF_NETLIST"]


class ValueTest(unittest.TestCase):
    def test_scales(self):
        self.assertAlmostEqual(couplings.farads("1.5f"), 1.5e-15)
        self.assertAlmostEqual(couplings.farads("2e-16"), 2e-16)
        self.assertAlmostEqual(couplings.farads("0.3fF"), 0.3e-15)
        self.assertAlmostEqual(couplings.farads("1p"), 1e-12)
        self.assertAlmostEqual(couplings.farads("1meg"), 1e6)


if __name__ == "__main__":
    unittest.main()
