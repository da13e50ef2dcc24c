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


class DetectorTest(unittest.TestCase):
    def test_lock_phase_and_gain(self):
        print("fitting a detector with a known lock phase")
        phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
        lock, gain = 1.0, 0.4e-6
        currents = -gain * np.sin(phases - lock)
        found, slope = loop_measure.detector_fit(phases, currents)
        self.assertAlmostEqual(found, lock, places=6)
        self.assertAlmostEqual(slope * 1e6, 0.4, places=6)

    def test_sign_picks_the_stable_crossing(self):
        phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
        found, _ = loop_measure.detector_fit(phases, 0.4e-6 * np.sin(phases - 1.0))
        self.assertAlmostEqual(found, 1.0 + np.pi, places=6)

    def test_offset_moves_the_lock_toward_the_falling_side(self):
        phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
        currents = 0.1e-6 - 0.4e-6 * np.sin(phases)
        found, slope = loop_measure.detector_fit(phases, currents)
        self.assertAlmostEqual(found, np.arcsin(0.25), places=6)
        self.assertAlmostEqual(slope * 1e6, 0.4 * np.sqrt(1 - 0.25 ** 2), places=6)

    def test_offset_beyond_the_swing_fails(self):
        phases = np.linspace(0, 2 * np.pi, 12, endpoint=False)
        with self.assertRaises(WaveformError):
            loop_measure.detector_fit(phases, 1e-6 - 0.4e-6 * np.sin(phases))

    def test_too_few_phases_fail(self):
        with self.assertRaises(WaveformError):
            loop_measure.detector_fit([0, 1], [0, 1])


class CycleMeanTest(unittest.TestCase):
    def test_mean_of_a_pulse_train(self):
        print("averaging a pulsed current by cycle")
        time = np.linspace(0, 4e-9, 4001)
        current = np.where((time % 1e-9) < 0.25e-9, 4e-6, 0.0) * np.where(time < 2e-9, 1, -1)
        means = loop_measure.cycle_means(time, current, [0.0, 1e-9, 2e-9, 3e-9])
        np.testing.assert_allclose(means * 1e6, [1.0, 1.0, -1.0], atol=0.01)

    def test_edge_outside_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.cycle_means([0, 1], [0, 0], [0.5, 2])


class TuningTest(unittest.TestCase):
    def test_known_line(self):
        print("fitting a tuning curve")
        volts = [0.55, 0.63, 0.71]
        freqs = [19.44e9 + 1.5e9 * (v - 0.6) for v in volts]
        fit = loop_measure.fit_tuning(volts, freqs, 19.44e9)
        self.assertAlmostEqual(fit["vctrl"], 0.6, places=6)
        self.assertAlmostEqual(fit["kvco"] / 1e9, 1.5, places=6)

    def test_curvature_sets_the_slope_at_the_root(self):
        volts = np.array([0.5, 0.6, 0.7])
        freqs = 19.3e9 + 1.0e9 * (volts - 0.5) + 2.0e9 * (volts - 0.5) ** 2
        fit = loop_measure.fit_tuning(volts, freqs, 19.3e9 + 1.0e9 * 0.15 + 2.0e9 * 0.15 ** 2)
        self.assertAlmostEqual(fit["vctrl"], 0.65, places=6)
        self.assertAlmostEqual(fit["kvco"] / 1e9, 1.0 + 4.0 * 0.15, places=6)

    def test_falling_curve_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.fit_tuning([0.5, 0.6, 0.7], [19.5e9, 19.4e9, 19.3e9], 19.4e9)

    def test_target_far_outside_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.fit_tuning([0.5, 0.6, 0.7], [19.3e9, 19.4e9, 19.5e9], 21e9)


class FilterTest(unittest.TestCase):
    def test_known_filter(self):
        print("fitting R1, C1 and C2 from an admittance sweep")
        freq = np.logspace(5, 9, 21)
        omega = 2 * np.pi * freq
        admittance = 1j * omega * 2.5e-12 + 1 / (4e3 + 1 / (1j * omega * 33e-12))
        fit = loop_measure.fit_filter(freq, admittance)
        self.assertAlmostEqual(fit["r1"] / 4e3, 1, delta=0.01)
        self.assertAlmostEqual(fit["c1"] / 33e-12, 1, delta=0.01)
        self.assertAlmostEqual(fit["c2"] / 2.5e-12, 1, delta=0.01)

    def test_resistor_fails(self):
        freq = np.logspace(5, 9, 21)
        with self.assertRaises(WaveformError):
            loop_measure.fit_filter(freq, np.ones(21) / 1e3)


class ShiftTest(unittest.TestCase):
    def test_shift_places_the_oscillator(self):
        print("placing the reference 12 ps ahead of the oscillator")
        period = 1 / (NRATIO * FREF)
        ref = edges(FREF, 30e-9, offset=25e-12)
        osc = edges(NRATIO * FREF, 30e-9, offset=7e-12)
        shift, _ = loop_measure.reference_shift(ref, osc, 40e-9, 12e-12)
        moved = ref[-1] + np.ceil((40e-9 - ref[-1]) * FREF) / FREF + shift
        after = osc[0] + np.ceil((moved - osc[0]) / period) * period
        self.assertAlmostEqual((after - moved) * 1e12, 12.0, delta=0.01)
        self.assertLessEqual(abs(shift), period / 2)

    def test_lag_and_lead_shift_apart(self):
        ref = edges(FREF, 30e-9)
        osc = edges(NRATIO * FREF, 30e-9, offset=5e-12)
        late, _ = loop_measure.reference_shift(ref, osc, 40e-9, 8e-12)
        early, _ = loop_measure.reference_shift(ref, osc, 40e-9, 2e-12)
        self.assertAlmostEqual((early - late) * 1e12, 6.0, delta=0.01)

    def test_no_oscillator_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.reference_shift(edges(FREF, 30e-9), [], 40e-9, 0.0)


class LagTest(unittest.TestCase):
    def test_lag_and_drift(self):
        print("reading a 3 ps lag and a 2 MHz drift")
        ref = edges(FREF, 40e-9)
        osc = edges(NRATIO * FREF + 2e6, 41e-9, offset=100e-12 + 3e-12)
        first = ref[ref >= 10e-9][0]
        lags = loop_measure.lag_per_cycle(ref, osc, 100e-12, 1 / (NRATIO * FREF), first, 10)
        times = ref[ref >= first][:11]
        drift = loop_measure.drift_hz(times, lags, NRATIO * FREF)
        self.assertAlmostEqual(drift / 1e6, 2.0, delta=0.01)
        self.assertLess(lags[-1], lags[0])

    def test_short_run_fails(self):
        ref = edges(FREF, 10e-9)
        with self.assertRaises(WaveformError):
            loop_measure.lag_per_cycle(ref, edges(NRATIO * FREF, 11e-9), 0.0, 1e-11, 5e-9, 20)


class DividerTest(unittest.TestCase):
    def test_right_ratio(self):
        print("counting the divider against the oscillator")
        ref = edges(FREF, 20e-9)
        osc = edges(NRATIO * FREF, 21e-9, offset=1e-12)
        div = osc[::NRATIO] + 30e-12
        self.assertEqual(loop_measure.divider_error(ref, div, osc, NRATIO, ref[2], ref[12]), 0)

    def test_late_divider_still_counts_one_a_cycle(self):
        ref = edges(FREF, 20e-9)
        osc = edges(NRATIO * FREF, 21e-9, offset=1e-12)
        div = osc[::NRATIO] + 730e-12
        self.assertEqual(loop_measure.divider_error(ref, div, osc, NRATIO, ref[2], ref[12]), 0)

    def test_divider_sliding_on_a_fast_oscillator_counts_one_a_cycle(self):
        ref = edges(FREF, 20e-9)
        osc = edges(NRATIO * FREF + 7e6, 21e-9, offset=1e-12)
        div = osc[::NRATIO] + 1086e-12
        self.assertEqual(loop_measure.divider_error(ref, div, osc, NRATIO, ref[2], ref[12]), 0)

    def test_missing_divider_edge_is_seen(self):
        ref = edges(FREF, 20e-9)
        osc = edges(NRATIO * FREF, 21e-9, offset=1e-12)
        div = np.delete(osc[::NRATIO] + 30e-12, 6)
        self.assertEqual(loop_measure.divider_error(ref, div, osc, NRATIO, ref[2], ref[12]),
                         NRATIO)

    def test_wrong_ratio_is_seen(self):
        ref = edges(FREF, 20e-9)
        osc = edges(NRATIO * FREF, 21e-9, offset=1e-12)
        div = osc[::25] + 30e-12
        self.assertEqual(loop_measure.divider_error(ref, div, osc, NRATIO, ref[2], ref[12]), 2)


class AgreementTest(unittest.TestCase):
    def test_error_in_percent_of_correction(self):
        print("judging the model against a 0.9 ps correction")
        self.assertAlmostEqual(loop_measure.response_error_pct([5, 4.5, 4.1], [5, 4.6, 4.0]), 100 / 9,
                               places=6)
        self.assertAlmostEqual(loop_measure.response_error_pct([5, 4.5, 4.1], [5, 4.3, 4.1]), 200 / 9,
                               places=6)

    def test_model_without_gain_or_with_twice_the_gain_fails(self):
        measured = [5, 4.55, 4.1]
        self.assertAlmostEqual(loop_measure.response_error_pct(measured, [5, 5, 5]), 100, places=6)
        self.assertAlmostEqual(loop_measure.response_error_pct(measured, [5, 4.1, 3.2]), 100, places=6)

    def test_negative_step_reads_the_same(self):
        self.assertAlmostEqual(loop_measure.response_error_pct([-5, -4.5, -4.1], [-5, -4.6, -4.0]),
                               100 / 9, places=6)

    def test_no_correction_or_short_response_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.response_error_pct([3, 3, 3], [3, 2.9, 2.8])
        with self.assertRaises(WaveformError):
            loop_measure.response_error_pct([3, 2], [3])


class SettledWindowTest(unittest.TestCase):
    LAGS = np.where(np.arange(200) < 30, 1e-12, 0.0)

    def test_phase_step_settles_when_the_means_agree(self):
        print("finding the first settled window after a 1 ps phase step")
        self.assertEqual(loop_measure.settled_window(self.LAGS, np.zeros(200)), 68)
        self.assertEqual(loop_measure.settled_window(-self.LAGS, np.zeros(200)), 68)

    def test_charging_c1_holds_the_window_open(self):
        print("waiting for C1 to stop charging")
        ramp = 3e-6 * np.minimum(np.arange(200), 100)
        self.assertEqual(loop_measure.settled_window(self.LAGS, ramp), 114)
        self.assertEqual(loop_measure.settled_window(self.LAGS, -ramp), 114)

    def test_drift_never_settles(self):
        lags = 0.02e-12 * np.arange(200) ** 1.5
        self.assertIsNone(loop_measure.settled_window(lags, np.zeros(200)))
        self.assertIsNone(loop_measure.settled_window(np.zeros(200), 2e-6 * np.arange(200)))

    def test_short_or_garbled_series_fails(self):
        self.assertIsNone(loop_measure.settled_window(np.zeros(39), np.zeros(39)))
        with self.assertRaises(WaveformError):
            loop_measure.settled_window(np.zeros(50), np.zeros(49))
        with self.assertRaises(WaveformError):
            loop_measure.settled_window(np.full(50, np.nan), np.zeros(50))


class SettledCurrentTest(unittest.TestCase):
    def test_known_approach(self):
        print("fitting the pump's approach after phase steps")
        up = [0.5 - 0.5 * 0.6 ** n for n in range(8)]
        down = [-0.3 + 0.8 * 0.6 ** n for n in range(8)]
        settled, memory = loop_measure.settled_currents([up, down])
        self.assertAlmostEqual(memory, 0.6, places=6)
        np.testing.assert_allclose(settled, [0.5, -0.3], atol=1e-9)
        settled, _ = loop_measure.settled_currents([down, up])
        np.testing.assert_allclose(settled, [-0.3, 0.5], atol=1e-9)

    def test_instant_pump(self):
        settled, memory = loop_measure.settled_currents([[0.2] * 6, [-0.1] * 6])
        np.testing.assert_allclose(settled, [0.2, -0.1], atol=1e-12)

    def test_short_window_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.settled_currents([[0.0, 0.5, 0.5]])
        with self.assertRaises(WaveformError):
            loop_measure.settled_currents([])

class LevelTest(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-9, 5001)

    def test_rise_near_the_end_reads_high(self):
        print("reading amp_hi set 0.3 ns before the end")
        values = np.where(self.time > 9.7e-9, 1.2, 0.0)
        self.assertTrue(loop_measure.level_at_end(self.time, values, 1.2))

    def test_fall_near_the_end_reads_low(self):
        values = np.where(self.time > 9.7e-9, 0.0, 1.2)
        self.assertFalse(loop_measure.level_at_end(self.time, values, 1.2))

    def test_short_or_garbled_run_fails(self):
        with self.assertRaises(WaveformError):
            loop_measure.level_at_end(self.time[:10], np.zeros(10), 1.2)
        with self.assertRaises(WaveformError):
            loop_measure.level_at_end(self.time, np.full(self.time.size, np.nan), 1.2)
