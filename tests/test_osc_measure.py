"""Oscillator bench figure tests"""

import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from scripts import osc_measure

WINDOW = (0.25, 0.45, 0.75, 0.95)
NAMES = ("point", "band", "vc", "temp", "freq", "amp", "ivco", "ibuf", "oxide")


def linear_bands(base=18.0, step=0.2, kvco=1.5):
    """Band k at vctrl v runs at base + k step + kvco (v - 0.25) GHz."""
    return {(k, v): base + k * step + kvco * (v - 0.25) for k in range(16) for v in WINDOW}


def table(grid, drift=((0, -40, 18.5), (15, -40, 22.0), (0, 125, 18.3), (15, 125, 21.7))):
    rows = []
    for k in range(16):
        for v in WINDOW:
            rows.append([k, v, 27.0, grid[(k, v)], 0.5, 3.0, 6.0, 1.2])
    for k, celsius, freq in drift:
        rows.append([k, 0.6, celsius, freq, 0.5, 3.0, 6.0, 1.2])
    return [[index] + row for index, row in enumerate(rows)]


class OscMeasureTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "osc_points.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, rows, names=NAMES):
        with open(self.path, "w") as handle:
            handle.write(" " + "  ".join(names) + "\n")
            for row in rows:
                handle.write(" " + "  ".join(f"{value:.7e}" for value in row) + "\n")

    def measure(self, rows):
        self.write(rows)
        return osc_measure.figures(osc_measure.load_points(self.path))

    def test_known_linear_bands(self):
        print("linear bands: reach, step, gain, overlap")
        result = self.measure(table(linear_bands()))
        self.assertAlmostEqual(result["fmin_ghz"][0], 18.0, places=6)
        self.assertAlmostEqual(result["fmax_ghz"][0], 18.0 + 3.0 + 1.05, places=6)
        self.assertAlmostEqual(result["step_mhz_min"][0], 200.0, places=3)
        self.assertAlmostEqual(result["step_mhz_max"][0], 200.0, places=3)
        self.assertEqual(len(result["kvco_ghz_per_v"]), 16)
        for kvco in result["kvco_ghz_per_v"]:
            self.assertAlmostEqual(kvco, 1.5, places=6)
        self.assertAlmostEqual(result["kvco_spread_pct"][0], 0.0, places=6)
        # top of band k (1.05 GHz up) less bottom of band k+1 (0.2 GHz up), over 0.2 GHz
        self.assertAlmostEqual(result["overlap_pct"][0], 425.0, places=3)

    def test_drift_and_currents(self):
        print("drift at both temperature ends, worst supply currents")
        rows = table(linear_bands())
        rows[5][6] = 3.4
        rows[9][7] = 6.6
        rows[66][8] = 1.25
        result = self.measure(rows)
        self.assertAlmostEqual(result["drift_pct"][0], 100 * 0.2 / 18.4, places=6)
        self.assertAlmostEqual(result["drift_pct"][1], 100 * 0.3 / 21.85, places=6)
        self.assertAlmostEqual(result["vco_ma"][0], 3.4)
        self.assertAlmostEqual(result["oscbuf_ma"][0], 6.6)
        self.assertAlmostEqual(result["thin_ox_vmax"][0], 1.25)

    def test_gap_gives_negative_overlap(self):
        print("bands that do not meet give a negative overlap")
        result = self.measure(table(linear_bands(step=1.5)))
        # 1.05 GHz of reach against a 1.5 GHz step leaves a 0.45 GHz gap
        self.assertAlmostEqual(result["overlap_pct"][0], -30.0, places=3)

    def test_worst_overlap_either_end(self):
        print("smallest overlap found low and high in the bank")
        for narrow in (2, 12):
            grid = linear_bands()
            for k in range(narrow + 1, 16):
                for v in WINDOW:
                    grid[(k, v)] += 0.5
            result = self.measure(table(grid))
            step = np.mean([0.7] * 4)
            self.assertAlmostEqual(result["overlap_pct"][0], 100 * (1.05 - 0.7) / step, places=3)
            self.assertAlmostEqual(result["step_mhz_max"][0], 700.0, places=3)

    def test_worst_spread_either_end(self):
        print("largest gain spread found low and high in the bank")
        for bent in (1, 14):
            grid = linear_bands()
            grid[(bent, 0.95)] += 0.06
            result = self.measure(table(grid))
            # last slope 1.8 against 1.5: (1.8 - 1.5) / (1.8 + 1.5)
            self.assertAlmostEqual(result["kvco_spread_pct"][0], 100 * 0.3 / 3.3, places=4)

    def test_failed_run_is_refused(self):
        print("a run with no frequency must fail")
        rows = table(linear_bands())
        rows[17][4] = -1.0
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(rows)

    def test_swapped_bands_are_refused(self):
        print("a bank that steps down must fail")
        grid = linear_bands()
        for v in WINDOW:
            grid[(3, v)], grid[(4, v)] = grid[(4, v)], grid[(3, v)]
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(table(grid))

    def test_short_missing_and_garbled_files(self):
        print("short, missing and garbled tables must fail")
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(table(linear_bands())[:60])
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.load_points(self.path + ".none")
        self.write(table(linear_bands()))
        with open(self.path, "a") as handle:
            handle.write(" 68 0 0.6 27 nonsense 0.5 3 6 1.2\n")
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.load_points(self.path)
        self.write(table(linear_bands()), names=NAMES[:4] + ("frequency",) + NAMES[5:])
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.load_points(self.path)

    def test_main_prints_every_figure(self):
        print("main prints name = number lines and exits 0")
        self.write(table(linear_bands()))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = osc_measure.main(["osc_measure", self.path])
        self.assertEqual(status, 0)
        names = [line.split(" = ")[0] for line in output.getvalue().splitlines()]
        self.assertEqual(names.count("kvco_ghz_per_v"), 16)
        self.assertEqual(names.count("drift_pct"), 2)
        for name in ("fmin_ghz", "fmax_ghz", "overlap_pct", "kvco_spread_pct", "step_mhz_min",
                     "step_mhz_max", "thin_ox_vmax", "vco_ma", "oscbuf_ma"):
            self.assertEqual(names.count(name), 1)


if __name__ == "__main__":
    unittest.main()
