"""Closed-loop measurement tests"""

import unittest

import numpy as np

from scripts import loop_measure
from scripts.waveform import WaveformError

FREF = 720e6
NRATIO = 27


def edges(frequency, stop, start=0.0, offset=0.0):
    return start + offset + np.arange(0, (stop - start) * frequency) / frequency


class CountTest(unittest.TestCase):
    def test_locked_counts_exactly(self):
        print("counting a locked oscillator")
        ref = edges(FREF, 60e-9)
        osc = edges(NRATIO * FREF, 61e-9, offset=3e-12)
        self.assertEqual(loop_measure.count_error(ref, osc, NRATIO), 0)

    def test_edges_on_reference_edges_still_count_exactly(self):
        ref = edges(FREF, 60e-9)
        osc = edges(NRATIO * FREF, 61e-9)
        self.assertEqual(loop_measure.count_error(ref, osc, NRATIO), 0)

    def test_fast_and_slow_have_opposite_signs(self):
        ref = edges(FREF, 60e-9)
        fast = edges(NRATIO * FREF + 2 * FREF / 20, 61e-9)
        slow = edges(NRATIO * FREF - 2 * FREF / 20, 61e-9)
        self.assertEqual(loop_measure.count_error(ref, fast, NRATIO), 2)
        self.assertEqual(loop_measure.count_error(ref, slow, NRATIO), -2)

    def test_wrong_ratio_is_seen(self):
        ref = edges(FREF, 60e-9)
        osc = edges(28 * FREF, 61e-9)
        self.assertEqual(loop_measure.count_error(ref, osc, NRATIO), 20)

    def test_short_run_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.count_error(edges(FREF, 10e-9), edges(NRATIO * FREF, 11e-9), NRATIO)


class WanderTest(unittest.TestCase):
    def test_known_phase_step(self):
        print("timing a 3 ps phase step")
        ref = edges(FREF, 60e-9)
        osc = edges(NRATIO * FREF, 61e-9, offset=5e-12)
        osc[osc > 45e-9] += 3e-12
        self.assertAlmostEqual(loop_measure.wander(ref, osc, NRATIO) * 1e12, 3.0, places=6)

    def test_step_down_reads_the_same(self):
        ref = edges(FREF, 60e-9)
        osc = edges(NRATIO * FREF, 61e-9, offset=5e-12)
        osc[osc > 45e-9] -= 3e-12
        self.assertAlmostEqual(loop_measure.wander(ref, osc, NRATIO) * 1e12, 3.0, places=6)

    def test_frequency_error_shows_as_drift(self):
        ref = edges(FREF, 60e-9)
        osc = edges(NRATIO * FREF * (1 + 1e-5), 61e-9)
        expected = 1e-5 * 20 / FREF * 1e12
        self.assertAlmostEqual(loop_measure.wander(ref, osc, NRATIO) * 1e12, expected, delta=0.01)


class PowerTest(unittest.TestCase):
    def test_two_supplies(self):
        print("averaging supply power")
        time = np.linspace(0, 10e-9, 1001)
        vdd_current = -2e-3 * np.ones_like(time)
        vcc_current = -np.where(time < 5e-9, 10e-3, 30e-3)
        power = loop_measure.mean_power(time, [vdd_current, vcc_current], [1.2, 1.5], 2e-9, 8e-9)
        self.assertAlmostEqual(power * 1e3, 2.4 + 1.5 * 20.0, delta=0.05)

    def test_window_outside_run_fails(self):
        time = np.linspace(0, 10e-9, 11)
        with self.assertRaises(WaveformError):
            loop_measure.mean_power(time, [np.zeros(11)], [1.2], 5e-9, 20e-9)


class FiguresTest(unittest.TestCase):
    def test_missing_vector_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.lock_figures({"time": np.zeros(3)}, NRATIO, 1.2, 1.5)

    def test_synthetic_run(self):
        time = np.arange(0, 40e-9, 1e-12)
        data = {
            "time": time,
            "v(ref_in)": 0.6 + 0.6 * np.clip(8.8 * np.sin(2 * np.pi * FREF * time + 0.1), -1, 1),
            "v(tank_p)": 1.5 + 0.3 * np.sin(2 * np.pi * NRATIO * FREF * time),
            "v(tank_n)": 1.5 - 0.3 * np.sin(2 * np.pi * NRATIO * FREF * time),
            "i(vvdd)": -1e-3 * np.ones_like(time),
            "i(vvcc)": -20e-3 * np.ones_like(time),
        }
        figures = loop_measure.lock_figures(data, NRATIO, 1.2, 1.5)
        self.assertEqual(figures["count_error"], 0)
        self.assertLess(figures["wander_ps"], 0.05)
        self.assertAlmostEqual(figures["power_mw"], 31.2, delta=0.01)


if __name__ == "__main__":
    unittest.main()


class CalibrationTest(unittest.TestCase):
    def test_window_frequency_of_a_known_clock(self):
        print("measuring a clock 3 MHz above the channel")
        osc = edges(NRATIO * FREF + 3e6, 80e-9)
        found = loop_measure.window_frequency(osc, 60e-9, 70e-9)
        self.assertAlmostEqual(found / 1e6, (NRATIO * FREF + 3e6) / 1e6, delta=0.05)

    def test_window_frequency_uses_only_its_window(self):
        slow = edges(NRATIO * FREF - 20e6, 30e-9)
        fast = edges(NRATIO * FREF + 20e6, 60e-9, start=30e-9 + 1e-12)
        osc = np.concatenate([slow, fast])
        self.assertGreater(loop_measure.window_frequency(osc, 40e-9, 60e-9), NRATIO * FREF + 19e6)
        self.assertLess(loop_measure.window_frequency(osc, 0.0, 29e-9), NRATIO * FREF - 19e6)

    def test_window_frequency_without_edges_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.window_frequency(edges(NRATIO * FREF, 30e-9), 40e-9, 60e-9)

    def test_edge_delay_of_a_known_offset(self):
        print("measuring a 12 ps oscillator delay after the reference")
        period = 1 / (NRATIO * FREF)
        ref = edges(FREF, 60e-9, offset=100e-12)
        osc = edges(NRATIO * FREF, 61e-9, offset=112e-12)
        delay = loop_measure.edge_delay(ref, osc, period, 30e-9, 40e-9)
        self.assertAlmostEqual(delay * 1e12, 12.0, delta=0.01)

    def test_edge_delay_is_not_its_complement(self):
        period = 1 / (NRATIO * FREF)
        ref = edges(FREF, 60e-9)
        early = edges(NRATIO * FREF, 61e-9, offset=period - 10e-12)
        late = edges(NRATIO * FREF, 61e-9, offset=10e-12)
        self.assertAlmostEqual(loop_measure.edge_delay(ref, late, period, 30e-9, 40e-9) * 1e12,
                               10.0, delta=0.01)
        self.assertAlmostEqual(loop_measure.edge_delay(ref, early, period, 30e-9, 40e-9) * 1e12,
                               period * 1e12 - 10.0, delta=0.01)

    def test_edge_delay_without_reference_edges_fails(self):
        period = 1 / (NRATIO * FREF)
        with self.assertRaises(WaveformError):
            loop_measure.edge_delay([], edges(NRATIO * FREF, 61e-9), period, 30e-9, 40e-9)
