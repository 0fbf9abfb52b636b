import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import convert


class LevelTest(unittest.TestCase):
    def test_levels_in_range(self):
        self.assertEqual(convert.parse_level("0.73"), 0.73)
        self.assertEqual(convert.parse_level("0.5"), 0.5)
        self.assertEqual(convert.parse_level("1.3"), 1.3)

    def test_levels_refused(self):
        for text in ["", "abc", "0.49", "1.31", "-0.9", "nan", "inf", "0.7V"]:
            self.assertIsNone(convert.parse_level(text), text)


class IdealCodeTest(unittest.TestCase):
    def test_known_levels(self):
        self.assertEqual(convert.ideal_code(0.6), 128)
        self.assertEqual(convert.ideal_code(0.9), 512)
        self.assertEqual(convert.ideal_code(1.2), 896)
        self.assertEqual(convert.ideal_code(0.73), 294)

    def test_ends(self):
        self.assertEqual(convert.ideal_code(0.5), 0)
        self.assertEqual(convert.ideal_code(1.3), 1023)


CLEAN = "sequence_errors = 0\n"


class ReadCodeTest(unittest.TestCase):
    def test_one_code(self):
        self.assertEqual(convert.read_code(CLEAN + "supply = 1.8\ncode = 295\n"), 295)
        self.assertEqual(convert.read_code("code = 0\n" + CLEAN), 0)

    def test_missing_code(self):
        with self.assertRaises(ValueError):
            convert.read_code(CLEAN + "supply = 1.8\n")

    def test_two_codes(self):
        with self.assertRaises(ValueError):
            convert.read_code(CLEAN + "code = 295\ncode = 296\n")

    def test_garbled_code(self):
        for text in ["code = 2x5\n", "code = 1024\n", "code = 29.5\n", "code = -1\n"]:
            with self.assertRaises(ValueError):
                convert.read_code(CLEAN + text)

    def test_sequence_errors(self):
        for text in ["sequence_errors = 1\ncode = 295\n", "code = 295\n",
                     "sequence_errors = x\ncode = 295\n"]:
            with self.assertRaises(ValueError):
                convert.read_code(text)


if __name__ == "__main__":
    unittest.main()
