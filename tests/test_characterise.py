import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import characterise

CASES = os.path.join(HERE, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def known_parameters():
    rows = []
    for line in read("characterise_params.txt").splitlines():
        if line.startswith("bit_run"):
            words = line.split()[1:]
            rows.append([float(words[0]), int(words[1])] + [float(word) for word in words[2:]])
    parameters = {"ca1": 5.08805e-13, "ca2": 5.0912e-13, "cb1": 5.0844e-13, "cb2": 5.08805e-13,
                  "ch1": 5.0799e-13, "ch2": 5.0961e-13, "cx": 5.49e-14, "vos": 0.000113,
                  "gain_out_0p5": 37190.8, "gain_out_0p9": 37079.3, "gain_out_1p3": 33454.5,
                  "vth_h": 1.0027832, "vth_l": 0.8016113, "noise_s": 0.000284,
                  "noise_p1": 0.000197, "noise_p2": 0.000258, "noise_p3": 0.000197,
                  "noise_p4": 0.000224, "bit_run": rows}
    return parameters


class OutputTest(unittest.TestCase):
    def setUp(self):
        self.values = characterise.parse_values(read("characterise_output.log"))

    def test_known_values(self):
        self.assertEqual(characterise.number(self.values, "trip_h"), 1.002783203125)
        self.assertEqual(characterise.number(self.values, "p1_onoise"), 1.863438094647e-04)
        self.assertEqual(characterise.number(self.values, "l0_vin"), 1.29)

    def test_capacitor_units(self):
        units = characterise.mim_values(self.values, "trip")
        self.assertEqual(units["ca2"], 5.0912e-13)
        self.assertEqual(units["cc"], 1.518005e-12)
        self.assertEqual(len(units), 7)

    def test_clean_log(self):
        self.assertIsNone(characterise.log_error(read("characterise_output.log")))

    def test_missing_value(self):
        with self.assertRaises(characterise.CharacterisationError):
            characterise.number(self.values, "p2_onoise")
        del self.values["mim_ch2"]
        with self.assertRaises(characterise.CharacterisationError):
            characterise.mim_values(self.values, "trip")


class RefusedOutputTest(unittest.TestCase):
    def test_garbled_values(self):
        values = characterise.parse_values(read("characterise_garbled.log"))
        for name in ("trip_h", "trip_l"):
            with self.assertRaises(characterise.CharacterisationError):
                characterise.number(values, name)

    def test_failed_simulation(self):
        reason = characterise.log_error(read("characterise_failed.log"))
        self.assertEqual(reason, "noise simulation(s) aborted")

    def test_failed_measure(self):
        self.assertIsNotNone(characterise.log_error(
            " meas tran state find v(cmp_h) at=14n failed!\n"))


class ParameterFileTest(unittest.TestCase):
    def setUp(self):
        self.header = characterise.read_header(os.path.join(CASES, "characterise_header.spice"))

    def test_header(self):
        self.assertEqual(self.header["seed"], 3)
        self.assertTrue(self.header["mismatch"])
        self.assertEqual(self.header["temp"], 27.0)
        self.assertEqual(self.header["kit"], "/kits/sky130A")

    def test_known_file(self):
        text = characterise.format_parameters(known_parameters(), self.header, "tt")
        self.assertEqual(text, read("characterise_params.txt"))

    def test_missing_item(self):
        parameters = known_parameters()
        del parameters["vth_l"]
        with self.assertRaises(characterise.CharacterisationError):
            characterise.format_parameters(parameters, self.header, "tt")

    def test_not_finite(self):
        parameters = known_parameters()
        parameters["noise_p2"] = math.nan
        with self.assertRaises(characterise.CharacterisationError):
            characterise.format_parameters(parameters, self.header, "tt")
        parameters = known_parameters()
        parameters["bit_run"][2][5] = math.inf
        with self.assertRaises(characterise.CharacterisationError):
            characterise.format_parameters(parameters, self.header, "tt")

    def test_short_bit_run(self):
        parameters = known_parameters()
        parameters["bit_run"][1] = parameters["bit_run"][1][:-1]
        with self.assertRaises(characterise.CharacterisationError):
            characterise.format_parameters(parameters, self.header, "tt")
        parameters = known_parameters()
        parameters["bit_run"] = parameters["bit_run"][:2]
        with self.assertRaises(characterise.CharacterisationError):
            characterise.format_parameters(parameters, self.header, "tt")


class OpenLoopTest(unittest.TestCase):
    def test_known_sweep(self):
        xin, out = characterise.read_sweep(os.path.join(CASES, "characterise_sweep.txt"))
        where, gain = characterise.crossing(xin, out, 0.9)
        self.assertAlmostEqual(where, 0.9001, places=10)
        self.assertAlmostEqual(gain / 50000, 1, places=6)

    def test_level_outside_sweep(self):
        xin, out = characterise.read_sweep(os.path.join(CASES, "characterise_sweep.txt"))
        with self.assertRaises(characterise.CharacterisationError):
            characterise.crossing(xin, out, 0.95)

    def test_garbled_sweep(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sweep.txt")
            with open(path, "w") as handle:
                handle.write(read("characterise_sweep.txt").replace("9.011000000000e-01", "nan"))
            with self.assertRaises(characterise.CharacterisationError):
                characterise.read_sweep(path)
            with open(path, "w") as handle:
                handle.write(" 8.98e-01  9.0010e-01\n" * 5)
            with self.assertRaises(characterise.CharacterisationError):
                characterise.read_sweep(path)


class StageNetlistTest(unittest.TestCase):
    def test_devices_by_connection(self):
        devices = characterise.stage_devices(read("characterise_stage.spice"))
        self.assertEqual(devices["ca"], ["X7", "X20"])
        self.assertEqual(devices["cb"], ["X2", "X21"])
        self.assertEqual(devices["ch"], ["X9", "X22"])
        self.assertEqual(devices["cc"], "X12")
        self.assertEqual([name for name, _ in devices["input"]], ["X13", "X14"])
        self.assertEqual([name for name, _ in devices["mirror"]], ["X17", "X18"])
        self.assertEqual(characterise.capacitance_of("X7"), "@c.xstage.x7.c1[capacitance]")
        self.assertEqual(characterise.fet_parameter("X13", "sky130_fd_pr__nfet_01v8", "gm"),
                         "@m.xstage.x13.msky130_fd_pr__nfet_01v8[gm]")

    def test_missing_unit(self):
        text = read("characterise_stage.spice").replace(
            "X22 h_top h_bot sky130_fd_pr__cap_mim_m3_1 l=15.8 w=15.8\n", "")
        with self.assertRaises(characterise.CharacterisationError):
            characterise.stage_devices(text)

    def test_schematic(self):
        path = os.path.join(HERE, "..", "cells", "sc_stage.spice")
        with open(path) as handle:
            devices = characterise.stage_devices(handle.read())
        self.assertEqual(devices["ca"], ["XCA1", "XCA2"])
        self.assertEqual(devices["cc"], "XCC")


class NoiseTest(unittest.TestCase):
    def test_formula(self):
        header = {"vcm": 0.9, "temp": 27.0}
        values = {}
        for phase in characterise.PHASES:
            values.update({f"{phase}_x": "0.9001", f"{phase}_out": "0.9",
                           f"{phase}_onoise": "2e-4", f"{phase}_input_gm": "4.6e-6",
                           f"{phase}_input_id": "1.95e-7", f"{phase}_mirror_gm": "3.0e-6"})
        values["s_out"] = "0.9001"
        capacitance = {"ca": 1e-12, "cb": 1e-12, "ch": 1e-12}
        check = characterise.noise_check(values, capacitance, 50e-15, 1.5e-12, 1e-4, header)
        thermal = characterise.BOLTZMANN * 300.15
        slope = 1.95e-7 / (4.6e-6 * thermal / characterise.ELECTRON)
        ota = slope * (1 + 3.0 / 4.6) * thermal / (1 / 1.05 * 1.5e-12)
        self.assertAlmostEqual(check["formula"]["p1"] / math.sqrt(ota + thermal / 1e-12), 1,
                               places=12)
        self.assertEqual(check["held"]["p2"], 2e-4)
        self.assertAlmostEqual(check["error"]["p1"], 2e-4 / math.sqrt(ota + thermal / 1e-12) - 1,
                               places=12)

    def test_held_at_formula(self):
        header = {"vcm": 0.9, "temp": 27.0}
        thermal = characterise.BOLTZMANN * 300.15
        slope = 1.95e-7 / (4.6e-6 * thermal / characterise.ELECTRON)
        ota = slope * (1 + 3.0 / 4.6) * thermal / (1 / 1.05 * 1.5e-12)
        values = {}
        for phase in characterise.PHASES:
            values.update({f"{phase}_x": "0.9001", f"{phase}_out": "0.9",
                           f"{phase}_onoise": repr(2 * math.sqrt(ota + thermal / 1e-12)),
                           f"{phase}_input_gm": "4.6e-6", f"{phase}_input_id": "1.95e-7",
                           f"{phase}_mirror_gm": "3.0e-6"})
        values["s_out"] = "0.9001"
        capacitance = {"ca": 1e-12, "cb": 1e-12, "ch": 1e-12}
        check = characterise.noise_check(values, capacitance, 50e-15, 1.5e-12, 1e-4, header)
        self.assertAlmostEqual(check["error"]["p1"], 1, places=9)
        self.assertAlmostEqual(characterise.formula_error(check), 100, places=6)

    def test_worst_phase(self):
        errors = {"p1": 0.3, "p2": -0.5, "p3": 0.3, "p4": 0.1}
        self.assertAlmostEqual(characterise.formula_error({"error": errors}), 50)
        errors = {"p1": -0.5, "p2": 0.3, "p3": 0.1, "p4": 0.3}
        self.assertAlmostEqual(characterise.formula_error({"error": errors}), 50)
        with self.assertRaises(characterise.CharacterisationError):
            characterise.formula_error({"error": {"p1": 0.1, "p2": 0.1}})

    def test_operating_point_off(self):
        header = {"vcm": 0.9, "temp": 70.0}
        values = {}
        for phase in characterise.PHASES:
            values.update({f"{phase}_x": "0.9001", f"{phase}_out": "0.9",
                           f"{phase}_onoise": "2e-4", f"{phase}_input_gm": "4.6e-6",
                           f"{phase}_input_id": "1.95e-7", f"{phase}_mirror_gm": "3.0e-6"})
        values["s_out"] = "0.9001"
        values["p3_out"] = "0.95"
        capacitance = {"ca": 1e-12, "cb": 1e-12, "ch": 1e-12}
        with self.assertRaises(characterise.CharacterisationError):
            characterise.noise_check(values, capacitance, 50e-15, 1.5e-12, 1e-4, header)


class StimulusTest(unittest.TestCase):
    def test_ideal_decisions(self):
        found = [characterise.decision(level, 0.4) for level in characterise.BIT_LEVELS]
        self.assertEqual(found, characterise.BIT_DECISIONS)

    def test_decision_windows(self):
        both = characterise.pwl_points([(40e-6, 80e-6), (80e-6, None)], 1.8, 120e-6)
        self.assertEqual(both, "0 0 4e-05 0 4.0001e-05 1.8 0.00012 1.8")
        first = characterise.pwl_points([(40e-6, 80e-6)], 1.8, 120e-6)
        self.assertEqual(first, "0 0 4e-05 0 4.0001e-05 1.8 8e-05 1.8 8.0001e-05 0 0.00012 0")
        self.assertEqual(characterise.pwl_points([], 1.8, 120e-6), "0 0 0.00012 0")


if __name__ == "__main__":
    unittest.main()
