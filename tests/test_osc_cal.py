"""Amplitude calibration script tests"""

import os
import tempfile
import unittest

from scripts import osc_cal

STEPS = """noise before the steps
step code 0 0.3519 19.451 -2.6E-07
step code 1 0.3986 19.4581 0.0001
step code 2 0.4429 19.4645 0.999
"""


class OscCalTest(unittest.TestCase):

    def test_first_code_that_sets_amp_hi(self):
        print("the result is the first code that sets amp_hi")
        result = osc_cal.parse(STEPS)
        self.assertEqual(result["code"], 2)
        self.assertAlmostEqual(result["amp_v"], 0.4429)
        self.assertAlmostEqual(result["freq_ghz"], 19.4645)
        self.assertTrue(result["amp_hi"])
        self.assertEqual([step["code"] for step in result["steps"]], [0, 1, 2])

    def test_code_seven_left_low(self):
        print("code 7 with amp_hi low returns 7, flagged")
        text = "".join(f"step code {code} {0.3 + 0.01 * code} 19.4 0.0\n" for code in range(8))
        result = osc_cal.parse(text)
        self.assertEqual(result["code"], 7)
        self.assertFalse(result["amp_hi"])

    def test_inconsistent_steps_fail(self):
        print("steps past a set amp_hi, gaps, early stops and dead runs must fail")
        bad = [
            STEPS + "step code 3 0.49 19.47 1\n",
            "step code 0 0.35 19.45 0\nstep code 2 0.44 19.46 1\n",
            "step code 0 0.35 19.45 0\nstep code 1 0.39 19.46 0\n",
            "step code 0 -1 19.45 1\n",
            "step code 0 0.35 -8e-09 1\n",
            "nothing here\n",
            "",
        ]
        for text in bad:
            with self.assertRaises(osc_cal.CalibrationError):
                osc_cal.parse(text)

    def test_missing_inputs_fail(self):
        print("a missing header or netlist, or a band out of range, must fail")
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            open(header, "w").write("* header\n")
            with self.assertRaises(osc_cal.CalibrationError):
                osc_cal.calibrate(header, os.path.join(folder, "none.spice"), 3, 0.6,
                                  workdir=folder)
            with self.assertRaises(osc_cal.CalibrationError):
                osc_cal.calibrate(header, header, 16, 0.6, workdir=folder)

    def test_deck_steps_every_code(self):
        print("the deck holds the bench circuit and one guarded step for each code")
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "deck.sp")
            osc_cal.write_deck(deck, "/h.spice", "/n.spice", 5, 0.6, temp=125)
            text = open(deck).read()
        self.assertIn("xvco tank_p tank_n vctrl", text)
        self.assertIn("option temp = 125", text)
        self.assertEqual(text.count("echo step code"), 8)
        self.assertIn("alter vvc dc = 0.6", text)
        # band 5 sets bits 0 and 2
        self.assertIn("let level = 1 * $vddv\nalter vb0", text)
        self.assertIn("let level = 0 * $vddv\nalter vb1", text)
        self.assertIn("let level = 1 * $vddv\nalter vb2", text)
        self.assertNotIn("$ROOT", text)


if __name__ == "__main__":
    unittest.main()
