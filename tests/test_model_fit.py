"""Model fit tests"""

import math
import unittest

import numpy as np

from model import fit


class TuningTest(unittest.TestCase):
    def test_cubic_through_four_points(self):
        print("fitting a known cubic through four window points")
        volts = [0.25, 0.45, 0.75, 0.95]
        truth = (19.4, 1.5, -0.3, 0.8)
        ghz = [fit.value_at(truth, v - 0.6) for v in volts]
        coefficients = fit.tuning_poly(volts, ghz, 0.6)
        for got, want in zip(coefficients, truth):
            self.assertAlmostEqual(got, want, places=9)
        self.assertAlmostEqual(fit.slope_at(coefficients, 0.0), 1.5, places=9)

    def test_shared_voltage_fails(self):
        with self.assertRaises(fit.FitError):
            fit.tuning_poly([0.3, 0.3], [19.0, 19.1], 0.6)

    def test_missing_points_fail(self):
        with self.assertRaises(fit.FitError):
            fit.tuning_poly([], [], 0.6)
        with self.assertRaises(fit.FitError):
            fit.tuning_poly([0.3, 0.5], [19.0, float("nan")], 0.6)

    def test_drift_sign_and_size(self):
        print("checking the drift fit on -0.5 % over 165 C")
        d1, d2 = fit.drift([-40, 27, 125], [1 + 67 * 3.03e-5, 1.0, 1 - 98 * 3.03e-5], 27)
        self.assertAlmostEqual(d1, -3.03e-5, delta=1e-8)
        self.assertAlmostEqual(d2, 0.0, delta=1e-10)
        d1, _ = fit.drift([-40, 125], [1.002, 0.997], 27)
        self.assertLess(d1, 0)

    def test_drift_needs_two_temperatures(self):
        with self.assertRaises(fit.FitError):
            fit.drift([27], [1.0], 27)


class BankTest(unittest.TestCase):
    def row(self, ghz):
        return {"c0": ghz, "c1": 1.5, "c2": 0.0, "c3": 0.0, "d1": 0.0, "d2": 0.0}

    def test_interpolates_inverse_square(self):
        print("interpolating the bank between bands 0 and 10")
        table = fit.bank_table({0: self.row(18.0), 10: self.row(20.0)})
        self.assertEqual(len(table), 16)
        expect = 1 / math.sqrt(0.5 / 18.0 ** 2 + 0.5 / 20.0 ** 2)
        self.assertAlmostEqual(table[5]["c0"], expect, places=9)
        self.assertGreater(table[15]["c0"], 20.0)
        self.assertEqual(table[10]["c0"], 20.0)

    def test_one_band_fails(self):
        with self.assertRaises(fit.FitError):
            fit.bank_table({3: self.row(19.0)})


class PumpTest(unittest.TestCase):
    def sweep(self, current_ua, zone_ps, minimum_ps, side):
        offsets = np.arange(-250.0, 251.0, 10.0)
        charge = np.where(side * offsets > zone_ps,
                          current_ua * 1e-3 * (side * offsets - zone_ps + minimum_ps), 0.0)
        return offsets, side * charge

    def test_known_pump(self):
        print("fitting 45 uA, 80 ps dead zone, 100 ps minimum pulse, both sides")
        for side in (1, -1):
            offsets, charges = self.sweep(45.0, 83.0, 100.0, side)
            current, zone, minimum = fit.pump_line(offsets, charges, side)
            self.assertAlmostEqual(current, 45.0, places=6)
            self.assertAlmostEqual(zone, 85.0, delta=5.1)
            self.assertAlmostEqual(minimum, 100.0 + (zone - 83.0), delta=0.5)

    def test_wrong_side_has_no_charge(self):
        offsets, charges = self.sweep(45.0, 80.0, 0.0, 1)
        with self.assertRaises(fit.FitError):
            fit.pump_line(offsets, charges, -1)

    def test_charge_at_zero_offset_fails(self):
        offsets = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
        with self.assertRaises(fit.FitError):
            fit.pump_line(offsets, offsets * 0.05 + 1.0, 1)


class ClipTest(unittest.TestCase):
    def test_round_trip(self):
        print("recovering a 1.2 uA clip from slope and peak")
        slope, clip = 1.5e-6, 1.2e-6
        peak = clip * math.tanh(slope / clip)
        self.assertAlmostEqual(fit.clip_level(slope, peak) / clip, 1.0, places=6)

    def test_linear_pump_does_not_clip(self):
        self.assertTrue(math.isinf(fit.clip_level(1e-6, 1e-6)))

    def test_bad_values_fail(self):
        with self.assertRaises(fit.FitError):
            fit.clip_level(-1e-6, 1e-6)


class DelayTest(unittest.TestCase):
    def test_slope_and_unwrap(self):
        print("unwrapping a divider delay across the period")
        period = 51.44e-12
        delays = fit.unwrap_delay([50e-12, 3e-12, 10e-12], period)
        self.assertAlmostEqual(delays[1] - delays[0], 4.44e-12, delta=1e-15)
        self.assertAlmostEqual(fit.linear_tc([-40, 125], [430e-12, 463e-12]), 0.2e-12, delta=1e-16)
        with self.assertRaises(fit.FitError):
            fit.linear_tc([27, 27], [1.0, 2.0])


class LockTest(unittest.TestCase):
    def test_lock_from_coarse_phases(self):
        print("placing the lock of a known sinusoid from three phases, both slopes")
        for lock in (37.0, 250.0):
            currents = [-0.8e-6 * math.sin(math.radians(phase - lock)) for phase in (0, 120, 240)]
            phase, swing = fit.lock_estimate((0, 120, 240), currents)
            self.assertAlmostEqual(phase, lock, places=6)
            self.assertAlmostEqual(swing, 0.8e-6, places=12)

    def test_crossing_in_either_order(self):
        phase, gain = fit.lock_crossing(0.1, 0.2e-6, 0.4, -0.4e-6)
        self.assertAlmostEqual(gain, 2e-6, places=12)
        self.assertAlmostEqual(phase, 0.2, places=9)
        self.assertEqual(fit.lock_crossing(0.4, -0.4e-6, 0.1, 0.2e-6), (phase, gain))
        with self.assertRaises(fit.FitError):
            fit.lock_crossing(0.1, -0.2e-6, 0.4, 0.4e-6)

    def test_no_lock_fails(self):
        with self.assertRaises(fit.FitError):
            fit.lock_estimate((0, 120, 240), [1e-6, 1.1e-6, 1.05e-6])

    def test_window_mean(self):
        t = np.linspace(0, 1e-9, 101)
        self.assertAlmostEqual(fit.window_mean(t, 2 * t / 1e-9, 0.25e-9, 0.75e-9), 1.0, places=9)
        with self.assertRaises(fit.FitError):
            fit.window_mean(t, t, 0.5e-9, 2e-9)


if __name__ == "__main__":
    unittest.main()
