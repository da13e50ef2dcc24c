"""Spur bench measurement tests"""

import io
import math
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from scripts import spur
from scripts.waveform import WaveformError

TREF = spur.TREF
FOSC = spur.FOSC
GAIN = 0.8e-6
AMPLITUDE = 0.3
DELAY = 155e-12
RIPPLE = 2e-3
DUTY = 0.44


def lock_phase():
    """Phase that puts the tank's rising zero crossing DELAY after each ref_in fall."""
    return (-2 * np.pi * FOSC * (TREF / 2 + DELAY)) % (2 * np.pi)


def square(t, start, width, period=TREF, edge=20e-12):
    """0 to 1.2 V square, high from start to start + width in every period."""
    phase = (t - start) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return 1.2 * (rise - fall)


def synthetic_run(phase, gain=GAIN):
    """Columns of a spur run at one tank phase (rad) with known figures."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-12, 1.5e-12, size=int(8 * TREF / 1e-12) + 200)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= 8 * TREF + 2e-12]
    offset = math.remainder(phase - lock_phase(), 2 * np.pi)
    return {
        "time": t,
        "i(vmeter)": -gain * offset + 0.05e-6 * np.sin(2 * np.pi * t / TREF),
        "v(vs_p)": 0.3 + 0.5 * AMPLITUDE * np.sin(offset) * np.ones_like(t),
        "v(vs_n)": 0.3 - 0.5 * AMPLITUDE * np.sin(offset) * np.ones_like(t),
        "v(samp)": 1.2 - square(t, TREF / 2 + 140e-12, TREF / 2),
        "v(pulse)": square(t, TREF / 2 + 180e-12, DUTY * TREF),
        "v(ref_in)": 1.2 - square(t, TREF / 2 - 10e-12, TREF / 2),
        "v(vctrl)": 0.6 + 1e5 * t + RIPPLE * np.sin(2 * np.pi * t / TREF + 0.7),
    }


class RunFiles(unittest.TestCase):
    def write(self, data, drop=None):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        names = [name for name in data if name != drop]
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def runs(self, gain=GAIN):
        lock = math.degrees(lock_phase())
        coarse = [(phase, self.write(synthetic_run(math.radians(phase), gain)))
                  for phase in (lock + 10, lock + 130, lock + 250)]
        fine = [(phase, self.write(synthetic_run(math.radians(phase), gain)))
                for phase in (lock - 8, lock + 9)]
        return coarse, fine


class FigureTest(RunFiles):
    def test_known_figures(self):
        print("measuring synthetic runs with known figures")
        results, errors = spur.figures(*self.runs())
        self.assertEqual(errors, [])
        self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=3)
        self.assertAlmostEqual(results["amp_v"], AMPLITUDE, places=3)
        self.assertAlmostEqual(results["tp_ratio"], DUTY, places=3)
        self.assertAlmostEqual(results["lock_delay_ps"], DELAY * 1e12, places=1)
        self.assertAlmostEqual(results["ripple_mv"], RIPPLE * 1e3, places=2)

    def test_wrong_sign_gives_no_gain(self):
        results, errors = spur.figures(*self.runs(gain=-GAIN))
        self.assertNotIn("kss_ua_per_rad", results)
        self.assertNotIn("lock_delay_ps", results)
        self.assertTrue(any("kss_ua_per_rad" in error for error in errors))

    def test_missing_column_fails(self):
        coarse, fine = self.runs()
        coarse[0] = (coarse[0][0], self.write(synthetic_run(0.0), drop="v(pulse)"))
        results, errors = spur.figures(coarse, fine)
        self.assertEqual(results, {})
        self.assertTrue(errors)

    def test_missing_file_exits_nonzero(self):
        coarse, fine = self.runs()
        argv = ["--coarse", "0", "/nonexistent/a.txt", "120", coarse[1][1], "240", coarse[2][1],
                "--fine", str(fine[0][0]), fine[0][1], str(fine[1][0]), fine[1][1]]
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            self.assertEqual(spur.main(argv), 1)
        self.assertEqual(output.getvalue(), "")

    def test_command_line_prints_figures(self):
        coarse, fine = self.runs()
        argv = ["--coarse"] + [str(x) for pair in coarse for x in pair]
        argv += ["--fine"] + [str(x) for pair in fine for x in pair]
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            self.assertEqual(spur.main(argv), 0)
        lines = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertAlmostEqual(float(lines["kss_ua_per_rad"]), GAIN * 1e6, places=3)


class PartTest(unittest.TestCase):
    def test_lock_crossing_either_order(self):
        print("interpolating the lock crossing")
        for args in ((1.0, 0.2e-6, 1.3, -0.1e-6), (1.3, -0.1e-6, 1.0, 0.2e-6)):
            phase, gain = spur.lock_crossing(*args)
            self.assertAlmostEqual(phase, 1.2)
            self.assertAlmostEqual(gain * 1e6, 1.0)

    def test_rising_current_fails(self):
        with self.assertRaises(ValueError):
            spur.lock_crossing(1.0, -0.2e-6, 1.3, 0.1e-6)

    def test_high_width_not_swapped(self):
        t = np.arange(0, 4 * TREF, 0.5e-12)
        v = square(t, 100e-12, 0.4 * TREF)
        self.assertAlmostEqual(np.mean(spur.high_widths(t, v, 0.6)) / TREF, 0.4, places=3)
        self.assertAlmostEqual(np.mean(spur.high_widths(t, 1.2 - v, 0.6)) / TREF, 0.6, places=3)

    def test_tone_ignores_drift(self):
        t = np.sort(np.random.default_rng(3).uniform(0, 6 * TREF, 20000))
        drift = 0.4 + 2e6 * t
        self.assertLess(abs(spur.tone(t, drift, 1 / TREF, TREF, 5 * TREF)), 1e-6)
        wave = drift + 3e-3 * np.cos(2 * np.pi * t / TREF)
        self.assertAlmostEqual(abs(spur.tone(t, wave, 1 / TREF, TREF, 5 * TREF)), 3e-3, places=5)

    def test_tone_needs_whole_periods(self):
        t = np.linspace(0, 4 * TREF, 4000)
        with self.assertRaises(WaveformError):
            spur.tone(t, np.sin(2 * np.pi * t / TREF), 1 / TREF, 0, 2.5 * TREF)

    def test_window_mean_of_sine_and_offset(self):
        t = np.linspace(0, 4 * TREF, 3001)
        v = 2e-6 + 1e-6 * np.sin(2 * np.pi * t / TREF)
        self.assertAlmostEqual(spur.window_mean(t, v, TREF, 3 * TREF) * 1e6, 2.0, places=4)
        with self.assertRaises(WaveformError):
            spur.window_mean(t, v, TREF, 5 * TREF)

    def test_sinusoid_fit(self):
        phases = [10, 130, 250, 300]
        values = [0.1 + 0.3 * math.cos(math.radians(p) - 0.5) for p in phases]
        c, a, b = spur.sinusoid(phases, values)
        self.assertAlmostEqual(c, 0.1)
        self.assertAlmostEqual(math.hypot(a, b), 0.3)
        with self.assertRaises(ValueError):
            spur.sinusoid([0, 90], [1, 2])


if __name__ == "__main__":
    unittest.main()
