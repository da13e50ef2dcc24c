"""Oscillator bench figure tests"""

import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from scripts import osc_measure

NAMES = ("point", "kind", "band", "code", "vc", "temp", "freq", "amp", "hi", "ivco", "ibuf",
         "oxide")
VOLTS = osc_measure.WINDOW_VOLTS
BOTTOM, CENTRE, TOP = VOLTS[0], VOLTS[osc_measure.CENTRE], VOLTS[-1]


def linear_bands(base=18.0, step=0.2, kvco=1.5):
    """Band k at vctrl v runs at base + k step + kvco (v - 0.25) GHz."""
    return {(k, v): base + k * step + kvco * (v - BOTTOM) for k in range(16) for v in VOLTS}


def swings(out=None, tank=None):
    """Swing table values: the tank at 0.5 V and the output at 0.3 V in every band."""
    return {"tank_v": np.array(tank or [0.5] * 16), "out_v": np.array(out or [0.3] * 16)}


def reference_row(grid, band, code, shift=0.0):
    """The 1 ps reference run of a band at mid-window, as the trapezoidal rule would run
    the 2 ps window run's zero-step frequency, moved by shift (a share)."""
    true = osc_measure.unstepped(grid[(band, CENTRE)], osc_measure.STEP_PS)
    ghz = osc_measure.stepped(true, osc_measure.REFERENCE_STEP_PS) * (1 + shift)
    return [3, band, code, CENTRE, 27, float(ghz), 0.5, 0, 3, 6, 1.2]


def table(grid, codes=None, amplitudes=None, drift=None, references=(0, 8)):
    """Runs as the bench writes them: two probes, two window ends, then drift runs, and
    a step reference run of each share's first band."""
    codes = codes or [3] * 16
    amplitudes = amplitudes or [0.5] * 16
    drift = drift or {(0, -40): 18.5, (0, 125): 18.3, (15, -40): 22.0, (15, 125): 21.7}
    rows = []
    for k in range(16):
        code = codes[k]
        centre = grid[(k, CENTRE)]
        if code > 0:
            rows.append([0, k, code - 1, CENTRE, 27, centre, amplitudes[k] * 0.89, 0, 3, 6, 1.2])
        rows.append([0, k, code, CENTRE, 27, centre, amplitudes[k], 1, 3, 6, 1.2])
        for v in VOLTS:
            rows.append([1, k, code, v, 27, grid[(k, v)], 0.5, 0, 3, 6, 1.2])
        for celsius in (-40, 125):
            if (k, celsius) in drift:
                rows.append([2, k, code, CENTRE, celsius, drift[(k, celsius)], 0.5, 0, 3, 6, 1.2])
    rows += [reference_row(grid, band, codes[band]) for band in references]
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

    def measure(self, rows, swing=None):
        self.write(rows)
        return osc_measure.figures(osc_measure.load_points(self.path), swing or swings())

    def write_swings(self, out=None):
        with open(os.path.join(self.folder.name, "osc_swing.txt"), "w") as handle:
            handle.write(" band tank_v out_v\n")
            for band in range(16):
                handle.write(f" {band} 0.5 {out[band] if out else 0.3}\n")

    def test_known_linear_bands(self):
        print("linear bands: reach, step, gain, overlap")
        result = self.measure(table(linear_bands()))
        self.assertAlmostEqual(result["fmin_ghz"][0], 18.0, places=6)
        self.assertAlmostEqual(result["fmax_ghz"][0], 18.0 + 3.0 + 0.96, places=6)
        self.assertAlmostEqual(result["mid_fmin_ghz"][0], 18.0 + 0.48, places=6)
        self.assertAlmostEqual(result["mid_fmax_ghz"][0], 21.0 + 0.48, places=6)
        self.assertAlmostEqual(result["step_mhz_min"][0], 200.0, places=3)
        self.assertAlmostEqual(result["step_mhz_max"][0], 200.0, places=3)
        self.assertEqual(len(result["kvco_bottom_ghz_per_v"]), 16)
        for kvco in (result["kvco_bottom_ghz_per_v"] + result["kvco_top_ghz_per_v"]
                     + result["kvco_trim_ghz_per_v"]):
            self.assertAlmostEqual(kvco, 1.5, places=6)
        self.assertAlmostEqual(result["kvco_flatness_pct"][0], 0.0, places=6)
        # top of band k (0.96 GHz up) less bottom of band k+1 (0.2 GHz up), over 0.2 GHz
        self.assertAlmostEqual(result["overlap_pct"][0], 380.0, places=3)
        self.assertAlmostEqual(result["out_swing_v"][0], 0.3, places=9)
        self.assertAlmostEqual(result["out_tank_ratio"][0], 0.6, places=9)

    def test_amplitude_and_codes(self):
        print("calibrated codes and amplitudes, worst error of either sign")
        codes = [k % 8 for k in range(16)]
        amplitudes = [0.5] * 16
        amplitudes[2] = 0.52
        amplitudes[12] = 0.47
        result = self.measure(table(linear_bands(), codes=codes, amplitudes=amplitudes))
        self.assertEqual(result["amp_code"], codes)
        self.assertAlmostEqual(result["amp_v"][12], 0.47, places=6)
        self.assertAlmostEqual(result["amp_error_pct"][0], -6.0, places=4)
        amplitudes[2], amplitudes[12] = 0.53, 0.48
        result = self.measure(table(linear_bands(), codes=codes, amplitudes=amplitudes))
        self.assertAlmostEqual(result["amp_error_pct"][0], 6.0, places=4)
        self.assertEqual(result["amp_unset_bands"][0], 0)

    def test_drift_and_currents(self):
        print("drift at both temperature ends, worst supply currents")
        rows = table(linear_bands())
        window = [row for row in rows if row[1] == 1]
        window[5][9] = 3.4
        window[9][10] = 6.6
        rows[7][11] = 1.25
        result = self.measure(rows)
        self.assertAlmostEqual(result["drift_pct"][0], 100 * 0.2 / 18.4, places=6)
        self.assertAlmostEqual(result["drift_pct"][1], 100 * 0.3 / 21.85, places=6)
        self.assertAlmostEqual(result["vco_ma"][0], 3.4)
        self.assertAlmostEqual(result["oscbuf_ma"][0], 6.6)
        self.assertAlmostEqual(result["thin_ox_vmax"][0], 1.25)

    def test_gap_gives_negative_overlap(self):
        print("bands that do not meet give a negative overlap")
        result = self.measure(table(linear_bands(step=1.5)))
        # 0.96 GHz of reach against a 1.5 GHz step leaves a 0.54 GHz gap
        self.assertAlmostEqual(result["overlap_pct"][0], -36.0, places=3)

    def test_worst_overlap_either_end(self):
        print("smallest overlap found low and high in the bank")
        for narrow in (2, 12):
            grid = linear_bands()
            for k in range(narrow + 1, 16):
                for v in VOLTS:
                    grid[(k, v)] += 0.5
            result = self.measure(table(grid))
            self.assertAlmostEqual(result["overlap_pct"][0], 100 * (0.96 - 0.7) / 0.7, places=3)
            self.assertAlmostEqual(result["step_mhz_max"][0], 700.0, places=3)

    def test_worst_flatness_either_end_either_sign(self):
        print("flatness: the worst quarter chord against the trim chord, low and high bands")
        for bent, volts, change in ((1, TOP, 0.017), (14, BOTTOM, 0.017), (3, TOP, -0.017),
                                    (12, BOTTOM, -0.017)):
            grid = linear_bands()
            grid[(bent, volts)] += change if volts == TOP else -change
            result = self.measure(table(grid))
            # the end chord moves by 0.1 GHz/V against a 1.5 GHz/V trim chord
            expected = 100 * 0.1 / 1.5 * (1 if change > 0 else -1)
            self.assertAlmostEqual(result["kvco_flatness_pct"][0], expected, places=4)
            ends = result["kvco_top_ghz_per_v" if volts == TOP else "kvco_bottom_ghz_per_v"]
            self.assertAlmostEqual(ends[bent], 1.5 + 0.1 * (1 if change > 0 else -1), places=6)

    def test_window_rule_margin(self):
        print("window rule: each side's span less 1.2 (step/2 + 2 counts + drift)")
        result = self.measure(table(linear_bands()))
        # drift 0.3 GHz of 21.85 is the larger; band 15 at 21.48 GHz needs the most
        drift = 0.3 / 21.85
        need = 1.2 * (0.1 + 2 * 0.0095 + drift * (18.0 + 3.0 + 0.48))
        self.assertAlmostEqual(result["window_margin_bottom_mhz"][0], (0.48 - need) * 1e3,
                               places=4)
        self.assertAlmostEqual(result["window_margin_top_mhz"][0], (0.48 - need) * 1e3,
                               places=4)
        # a weaker top half in one band shows on that side only
        grid = linear_bands()
        grid[(15, TOP)] -= 0.1
        result = self.measure(table(grid))
        self.assertAlmostEqual(result["window_margin_top_mhz"][0], (0.38 - need) * 1e3,
                               places=4)
        self.assertAlmostEqual(result["window_margin_bottom_mhz"][0], (0.48 - need) * 1e3,
                               places=4)

    def test_weakest_output_either_end(self):
        print("output drive: the smallest fundamental over the bands, low or high")
        for weak in (0, 15):
            out = [0.3] * 16
            out[weak] = 0.24
            out[7] = 0.4
            result = self.measure(table(linear_bands()), swings(out))
            self.assertAlmostEqual(result["out_swing_v"][0], 0.24, places=9)
            self.assertAlmostEqual(result["out_tank_ratio"][0], 0.48, places=9)

    def test_unset_code_seven_is_counted(self):
        print("a band that never sets amp_hi stays at code 7 and is counted")
        rows = table(linear_bands(), codes=[7] * 16)
        for row in rows:
            if row[1] == 0 and row[2] == 3 and row[3] == 7:
                row[7] = 0.44
                row[8] = 0
        result = self.measure(rows)
        self.assertEqual(result["amp_unset_bands"][0], 1)
        self.assertAlmostEqual(result["amp_error_pct"][0], -12.0, places=4)

    def test_inconsistent_calibration_is_refused(self):
        print("amp_hi set below the code, or low at the code, must fail")
        rows = table(linear_bands())
        for row in rows:
            if row[1] == 0 and row[2] == 4 and row[3] == 2:
                row[8] = 1
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(rows)
        rows = table(linear_bands())
        for row in rows:
            if row[1] == 0 and row[2] == 4 and row[3] == 3:
                row[8] = 0
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(rows)

    def test_failed_run_is_refused(self):
        print("a run with no frequency must fail")
        rows = table(linear_bands())
        rows[17][6] = -1.0
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(rows)

    def test_swapped_bands_are_refused(self):
        print("a bank that steps down must fail")
        grid = linear_bands()
        for v in VOLTS:
            grid[(3, v)], grid[(4, v)] = grid[(4, v)], grid[(3, v)]
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(table(grid))

    def test_short_missing_and_garbled_files(self):
        print("short, missing and garbled tables must fail")
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(table(linear_bands())[:90])
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.load_points(self.path + ".none")
        self.write(table(linear_bands()))
        with open(self.path, "a") as handle:
            handle.write(" 99 1 0 3 0.6 27 nonsense 0.5 0 3 6 1.2\n")
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.load_points(self.path)
        self.write(table(linear_bands()), names=NAMES[:6] + ("frequency",) + NAMES[7:])
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.load_points(self.path)

    def test_main_prints_every_figure(self):
        print("main prints name = number lines and exits 0")
        self.write(table(linear_bands()))
        self.write_swings()
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = osc_measure.main(["osc_measure", self.path])
        self.assertEqual(status, 0)
        names = [line.split(" = ")[0] for line in output.getvalue().splitlines()]
        for name in ("kvco_bottom_ghz_per_v", "kvco_top_ghz_per_v", "kvco_trim_ghz_per_v",
                     "amp_v", "amp_code"):
            self.assertEqual(names.count(name), 16)
        self.assertEqual(names.count("drift_pct"), 2)
        for name in ("fmin_ghz", "fmax_ghz", "mid_fmin_ghz", "mid_fmax_ghz", "overlap_pct",
                     "kvco_flatness_pct", "step_mhz_min", "step_mhz_max", "amp_error_pct",
                     "amp_unset_bands", "thin_ox_vmax", "vco_ma", "oscbuf_ma",
                     "window_margin_bottom_mhz", "window_margin_top_mhz", "out_swing_v",
                     "out_tank_ratio"):
            self.assertEqual(names.count(name), 1)
        self.write(table(linear_bands())[:10])
        with contextlib.redirect_stdout(io.StringIO()), \
                contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(osc_measure.main(["osc_measure", self.path]), 1)
        # the swing table must stand beside the points
        self.write(table(linear_bands()))
        os.remove(os.path.join(self.folder.name, "osc_swing.txt"))
        with contextlib.redirect_stdout(io.StringIO()), \
                contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(osc_measure.main(["osc_measure", self.path]), 1)

    def test_startup_figure(self):
        print("start-up: 90 percent time less the 1 ns ramp; dead or missing runs fail")
        self.assertAlmostEqual(osc_measure.startup_figure("x\nstartup 2.8e-08 0.40 2.03e-04\n"),
                               27.0, places=6)
        self.assertAlmostEqual(osc_measure.startup_figure("startup 6.0e-09 0.45 1.9e-04"), 5.0,
                               places=6)
        bad = ["", "startup 2.8e-08 0.40\n", "startup 2.8e-08 0.40 garbled\n",
               "startup -1 0.40 2.0e-04\n", "startup 2.8e-08 0.02 2.0e-04\n",
               "startup 2.8e-08 0.40 6.9e-05\n",
               "startup 2.8e-08 0.40 2.0e-04\nstartup 2.8e-08 0.40 2.0e-04\n"]
        for text in bad:
            with self.assertRaises(osc_measure.MeasureError):
                osc_measure.startup_figure(text)

    def test_merge_keeps_order_and_numbers_points(self):
        print("shares merge in order with a running point number")
        rows = table(linear_bands())
        first, second = rows[:30], rows[30:]
        paths = []
        for index, part in enumerate((first, second)):
            path = os.path.join(self.folder.name, f"share{index}.txt")
            with open(path, "w") as handle:
                handle.write(" " + "  ".join(NAMES) + "\n")
                for row in part:
                    handle.write(" " + "  ".join(f"{value:.7e}" for value in row) + "\n")
            paths.append(path)
        osc_measure.merge_points(paths, self.path)
        merged = osc_measure.load_points(self.path)
        self.assertEqual(merged["point"].tolist(), list(range(len(rows))))
        self.assertEqual(merged["band"].tolist(), [row[2] for row in rows])
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.merge_points(paths + [self.path + ".none"], self.path)

    def test_control_runs_each_band_once(self):
        print("a share's control section runs its bands, drift and start-up, bounded")
        text = osc_measure.control_text((0, 1, 2), drift=(0,), startup=True)
        self.assertEqual(text.count("echo band "), 3)
        self.assertEqual(text.count("* drift of band 0"), 1)
        self.assertEqual(text.count("echo startup"), 1)
        # the code search stops at both ends of the code range
        self.assertIn("if codenow ge 7", text)
        self.assertIn("if codenow le 0", text)
        self.assertIn("wrdata osc_points.txt point " + " ".join(osc_measure.COLUMNS), text)
        self.assertNotIn("echo startup", osc_measure.control_text((3,)))
        # a comparison never goes through ">" in a let, where ngspice reads a redirect
        for line in text.splitlines():
            if line.strip().startswith("let "):
                self.assertNotIn(">", line)

    def test_window_points_start_from_their_own_operating_point(self):
        print("one band: a calibration run and a fresh run at each window point")
        text = osc_measure.control_text((4,))
        # the probe, five window runs (the centre only when the code moved) and the
        # share's one step reference at 1 ps
        self.assertEqual(text.count("tran 0.1p "), 7)
        self.assertEqual(text.count("tran 0.1p 0.95n 0 1p"), 1)
        self.assertEqual(text.count(" 0 2p\n"), 6)
        self.assertLess(text.index("echo band 4 done"), text.index("* step reference of band 4"))
        self.assertEqual(text.count("resume"), 3)
        places = [text.index(f"alter vvc dc = {volts:g}\n") for volts in VOLTS]
        self.assertEqual(places, sorted(places))
        for place in places:
            self.assertIn("tran 0.1p ", text[place:place + 200])
        centre = places[osc_measure.CENTRE]
        self.assertIn("if reuse lt 0.5", text[places[1]:centre])
        self.assertIn("if reuse gt 0.5", text[:places[0]])
        # the calibration run stops at the window length first, then at the probe
        first = text.index("tran 0.1p ")
        self.assertIn(f"stop when time > {osc_measure.WINDOW_NS}n", text[first - 80:first])
        # the detector decision reads the comparator inputs, not a stale amp_hi
        self.assertIn("v(xampdet.peak) - v(xampdet.ref)", text)
        # the output wave is written by the kept centre point and by the centre's own run
        self.assertEqual(text.count("wrdata wave_b4.txt vtank vout"), 2)
        self.assertLess(text.index("wrdata wave_b4.txt"), text.index("resume"))
        self.assertIn("wrdata wave_b4.txt", text[centre:places[3]])
        # the window is fixed, not a share of vdd
        self.assertNotIn("vddop - 0.25", text)
        self.assertNotIn("vctrl_load", text)
        self.assertEqual(osc_measure.control_text((4,), load=True).count("echo vctrl_load"), 1)

    def test_search_starts_at_the_share_code_then_follows(self):
        print("the first band starts at the share's code, later ones at the code found")
        text = osc_measure.control_text((8, 9), start_code=3)
        self.assertIn("let startcode = 3\n", text)
        self.assertNotIn("let startcode = 4\n", text)
        self.assertEqual(text.count("let startcode = found\n"), 2)
        self.assertNotIn("found + 1", text)
        self.assertEqual(len(osc_measure.START_CODES), len(osc_measure.SHARES))

    def test_startup_sets_its_codes_after_reset(self):
        print("start-up: band and code are set after reset, which clears every alter")
        text = osc_measure.control_text((0,), startup=True)
        start = text.index("* start-up from the supply ramp")
        part = text[start:]
        reset = part.index("reset\n")
        run = part.index("tran 5p")
        for source in ("vb0", "vb3", "va0", "va2"):
            where = part.index(f"alter {source} dc")
            self.assertLess(reset, where)
            self.assertLess(where, run)
        self.assertIn(f"let startband = {osc_measure.STARTUP_BAND}", part)
        self.assertIn("let startamp = 0", part)
        self.assertIn(f"tran 5p {osc_measure.STARTUP_STOP_NS}n", part)
        self.assertGreaterEqual(osc_measure.STARTUP_STOP_NS - osc_measure.STARTUP_KICK_NS, 3.0)

    def test_trapezoidal_step_known_answer(self):
        print("step: 2 ps runs an 18 GHz tank 0.43 % slow; 2 ps and 1 ps runs agree at zero step")
        slow = 1 - osc_measure.stepped(18.0, 2.0) / 18.0
        self.assertGreater(slow, 0.0042)
        self.assertLess(slow, 0.0044)
        self.assertAlmostEqual(float(osc_measure.unstepped(osc_measure.stepped(21.3, 2.0), 2.0)),
                               21.3, places=9)
        # band 0 at tt, mid-window: 18.031184 GHz at 2 ps and 18.088228 GHz at 1 ps
        at_two = float(osc_measure.unstepped(18.031184, 2.0))
        at_one = float(osc_measure.unstepped(18.088228, 1.0))
        self.assertLess(abs(at_two / at_one - 1), 1e-4)
        self.assertGreater(at_two, 18.088228)
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.unstepped(-1.0, 2.0)

    def test_step_correction_is_checked_against_its_reference(self):
        print("step: frequencies rise to zero step; a reference off by 0.2 % or missing fails")
        self.write(table(linear_bands()))
        data = osc_measure.step_corrected(osc_measure.load_points(self.path))
        result = osc_measure.figures(data, swings())
        self.assertAlmostEqual(result["fmin_ghz"][0], float(osc_measure.unstepped(18.0, 2.0)), places=9)
        self.assertGreater(result["fmin_ghz"][0], 18.07)
        for shifts in ((0.0, 2e-3), (2e-3, 0.0), (0.0, -2e-3)):
            rows = table(linear_bands(), references=())
            rows += [[len(rows) + index] + reference_row(linear_bands(), band, 3, shift)
                     for index, (band, shift) in enumerate(zip((0, 8), shifts))]
            self.write(rows)
            with self.assertRaises(osc_measure.MeasureError):
                osc_measure.step_corrected(osc_measure.load_points(self.path))
        self.write(table(linear_bands(), references=()))
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.step_corrected(osc_measure.load_points(self.path))
        # a reference whose code has no window run to compare with
        rows = table(linear_bands(), references=())
        rows.append([len(rows)] + reference_row(linear_bands(), 0, 5))
        self.write(rows)
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.step_corrected(osc_measure.load_points(self.path))

    def test_gain_uses_the_centre_window_run(self):
        print("the centre point comes from its own run, not from the calibration probes")
        rows = table(linear_bands())
        for row in rows:
            if row[1] == 0:
                row[6] += 0.4
        result = self.measure(rows)
        self.assertAlmostEqual(result["kvco_flatness_pct"][0], 0.0, places=6)
        self.assertAlmostEqual(result["kvco_bottom_ghz_per_v"][3], 1.5, places=6)

    def test_missing_oxide_reading_is_refused(self):
        print("a run without its oxide reading must fail")
        rows = table(linear_bands())
        rows[5][11] = -1
        with self.assertRaises(osc_measure.MeasureError):
            self.measure(rows)


    def test_fundamental_known_answer(self):
        print("fundamental: 0.3 V among harmonics and offset on uneven steps, over whole periods")
        hertz = 20.16e9
        steps = np.random.default_rng(5).uniform(0.5e-12, 2.5e-12, 600)
        time = np.concatenate(([0.0], np.cumsum(steps)))
        tank = 0.5 * np.sin(2 * np.pi * hertz * time)
        out = (0.3 * np.sin(2 * np.pi * hertz * time + 0.7)
               + 0.06 * np.sin(4 * np.pi * hertz * time) + 0.02 * np.cos(6 * np.pi * hertz * time)
               + 0.05)
        self.assertAlmostEqual(osc_measure.fundamental(time, tank, out), 0.3, delta=0.003)
        self.assertAlmostEqual(osc_measure.fundamental(time, tank, tank), 0.5, delta=0.005)
        # a reference at half the output's rate sees no fundamental in it
        half = 0.5 * np.sin(np.pi * hertz * time)
        self.assertLess(osc_measure.fundamental(time, half, out, periods=2), 0.01)
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.fundamental(time[:30], tank[:30], out[:30])
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.fundamental(time[::-1], tank, out)

    def test_swing_table_from_waves(self):
        print("swing table: one wave a band; a missing, doubled or garbled wave fails")
        hertz = 19.44e9
        time = np.arange(0, 0.95e-9, 1e-12)
        folders = [os.path.join(self.folder.name, f"share{index}") for index in (0, 1)]
        for index, folder in enumerate(folders):
            os.makedirs(folder)
            for band in range(8 * index, 8 * index + 8):
                tank = 0.5 * np.sin(2 * np.pi * hertz * time)
                out = (0.2 + 0.01 * band) * np.sin(2 * np.pi * hertz * time - 1.0)
                with open(os.path.join(folder, osc_measure.wave_name(band)), "w") as handle:
                    handle.write(" time vtank vout\n")
                    for row in zip(time, tank, out):
                        handle.write(" " + " ".join(f"{value:.7e}" for value in row) + "\n")
        path = os.path.join(self.folder.name, "osc_swing.txt")
        osc_measure.swing_table(folders, path)
        table = osc_measure.load_swings(path)
        self.assertAlmostEqual(table["out_v"][0], 0.2, delta=0.002)
        self.assertAlmostEqual(table["out_v"][15], 0.35, delta=0.003)
        self.assertAlmostEqual(table["tank_v"][9], 0.5, delta=0.005)
        os.remove(os.path.join(folders[1], osc_measure.wave_name(12)))
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.swing_table(folders, path)
        with open(os.path.join(folders[1], osc_measure.wave_name(12)), "w") as handle:
            handle.write(" time vtank vout\n 0 0 garbled\n")
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.swing_table(folders, path)
        with open(path, "w") as handle:
            handle.write(" band tank_v out_v\n" + "".join(f" {b} 0.5 0.3\n" for b in range(15)))
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.load_swings(path)
        with self.assertRaises(osc_measure.MeasureError):
            osc_measure.load_swings(path + ".none")

    def test_load_figure(self):
        print("vctrl load: farads to fF; a missing, doubled or garbled line fails")
        self.assertAlmostEqual(osc_measure.load_figure("x\nvctrl_load 4.585E-13\n"), 458.5,
                               places=6)
        for text in ("", "vctrl_load\n", "vctrl_load nonsense\n", "vctrl_load -1e-13\n",
                     "vctrl_load 4e-13\nvctrl_load 4e-13\n"):
            with self.assertRaises(osc_measure.MeasureError):
                osc_measure.load_figure(text)


if __name__ == "__main__":
    unittest.main()
