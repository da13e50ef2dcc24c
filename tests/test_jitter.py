"""Jitter estimate"""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import jitter
from scripts.waveform import WaveformError

F0 = 19.44e9


def kicked_wave(times, sensitivity, charge, step=0.5e-12, stop=None):
    """Tank voltage of an ideal oscillator whose phase jumps by sensitivity(theta) * charge
    at each kick, theta taken from the rising zero crossing."""
    stop = stop or times[-1] + 1e-9
    t = np.arange(0, stop, step)
    phase = np.zeros_like(t)
    offset = 0.0
    for centre in times:
        theta = (2 * math.pi * F0 * centre + offset) % (2 * math.pi)
        jump = sensitivity(theta) * charge
        phase[t >= centre] += jump
        offset += jump
    return t, np.sin(2 * math.pi * F0 * t + phase)


class IsfTest(unittest.TestCase):
    def test_kicks_give_known_sensitivity(self):
        print("ISF: 24 kicks on an ideal oscillator, 1 mrad/fC cosine and sine parts")
        times = jitter.kick_times(27, kicks=24, start=1.0e-9)

        def truth(theta):
            return 9e12 * math.cos(theta) + 3e12 * math.sin(theta)

        t, wave = kicked_wave(times, truth, 5e-15)
        phases, sensitivity = jitter.isf_samples(t, wave, times, 5e-15)
        expected = np.array([truth(theta) for theta in phases])
        np.testing.assert_allclose(sensitivity, expected, atol=0.02 * 9e12)
        coefficients, residual = jitter.fit_isf(phases, sensitivity, harmonics=2)
        self.assertAlmostEqual(coefficients[1] / 9e12, 1.0, delta=0.02)
        self.assertAlmostEqual(coefficients[2] / 3e12, 1.0, delta=0.05)
        self.assertLess(abs(coefficients[0]), 0.02 * 9e12)

    def test_phase_advance_is_positive(self):
        print("ISF: a kick that moves the edges earlier reads as a positive sensitivity")
        times = np.array([1.0e-9, 2.0e-9, 3.0e-9])
        t, wave = kicked_wave(times, lambda theta: 4e12, 5e-15)
        _, sensitivity = jitter.isf_samples(t, wave, times, 5e-15)
        np.testing.assert_allclose(sensitivity, 4e12, rtol=0.02)

    def test_kick_phases_spread(self):
        print("ISF: kick phases cover the cycle whatever the band")
        for frequency in (18.2e9, 19.44e9, 21.6e9):
            times = jitter.kick_times(27)
            phases = (2 * math.pi * frequency * times) % (2 * math.pi)
            counts, _ = np.histogram(phases, bins=4, range=(0, 2 * math.pi))
            self.assertGreaterEqual(counts.min(), 2, f"clustered at {frequency / 1e9} GHz")

    def test_fit_needs_enough_kicks(self):
        print("ISF: too few kicks for the harmonics fails")
        with self.assertRaises(jitter.JitterError):
            jitter.fit_isf(np.linspace(0, 6, 8), np.ones(8), harmonics=4)

    def test_quiet_window_fails(self):
        print("ISF: a kick with no edges around it fails")
        t = np.arange(0, 3e-9, 1e-12)
        with self.assertRaises(WaveformError):
            jitter.isf_samples(t, np.zeros_like(t), np.array([1.5e-9]), 5e-15)


class OscillatorNoiseTest(unittest.TestCase):
    phases = 2 * math.pi * np.arange(16) / 16

    def test_white_known_answer(self):
        print("oscillator: white noise on a cosine ISF gives A^2 S / 2 / (2 pi f)^2")
        isf = 8e12 * np.cos(self.phases)
        zero = np.zeros((16, 3))
        density = jitter.oscillator_phase_noise([1e6, 2e6, 4e6], isf, np.full(16, 1e-22), zero, zero)
        expected = 64e24 / 2 * 1e-22 / (2 * math.pi * np.array([1e6, 2e6, 4e6])) ** 2
        np.testing.assert_allclose(density, expected, rtol=1e-9)

    def test_tail_noise_adds_coherently(self):
        print("oscillator: a common low-frequency source on alternate sides adds as one")
        isf = 8e12 * np.cos(self.phases)
        on_p = (np.sin(self.phases - 0.3) < 0).astype(float)
        on_n = np.roll(on_p, 8)
        low_p = np.outer(on_p, [1e-20])
        low_n = np.outer(on_n, [1e-20])
        density = jitter.oscillator_phase_noise([1e6], isf, np.zeros(16), low_p, low_n)
        share = np.mean(isf * on_p) * 1e-10
        expected = (2 * share) ** 2 / (2 * math.pi * 1e6) ** 2
        self.assertAlmostEqual(density[0] / expected, 1.0, places=9)
        symmetric = (np.sin(self.phases) < 0).astype(float)
        density = jitter.oscillator_phase_noise(
            [1e6], isf, np.zeros(16), np.outer(symmetric, [1e-20]),
            np.outer(np.roll(symmetric, 8), [1e-20]))
        self.assertLess(density[0], 1e-6 * expected)


class ReferenceTest(unittest.TestCase):
    def test_stage_timing_known_answer(self):
        print("reference: white current S over 5 steps of 4 ps into 0.5 mA")
        grid = np.logspace(4, 9, 11)
        densities = np.full((5, grid.size), 1e-22)
        variance, low = jitter.stage_timing((grid, densities), np.full(5, 4e-12), 5e-4,
                                            np.array([1e5]))
        self.assertAlmostEqual(variance / (1e-22 * 20e-12 / (2 * 25e-8)), 1.0, places=9)
        self.assertEqual(low[0], 0.0)
        flicker = densities + np.outer(np.ones(5), 1e-17 * 1e4 / grid)
        _, low = jitter.stage_timing((grid, flicker), np.full(5, 4e-12), -5e-4, np.array([1e4]))
        self.assertAlmostEqual(low[0] / ((math.sqrt(1e-17) * 20e-12) ** 2 / 25e-8), 1.0, places=3)

    def test_stage_without_current_fails(self):
        print("reference: a stage with no current at its crossing fails")
        grid = np.logspace(4, 9, 11)
        with self.assertRaises(jitter.JitterError):
            jitter.stage_timing((grid, np.ones((5, 11))), np.ones(5), 0.0, grid)

    def chain(self, first_edge):
        t = np.arange(0, 2e-9, 1e-12)
        ramp = np.clip((t - 1.0e-9) / 40e-12, 0, 1) * 1.2
        later = np.clip((t - 1.05e-9) / 40e-12, 0, 1) * 1.2
        first = ramp if first_edge == "rise" else 1.2 - ramp
        second = 1.2 - later if first_edge == "rise" else later
        return t, {"a": first, "b": second}

    def test_edge_windows_in_both_orders(self):
        print("reference: windows follow the chain whichever way the first edge goes")
        for first_edge, second_edge in (("rise", "fall"), ("fall", "rise")):
            t, waves = self.chain(first_edge)
            windows = jitter.edge_windows(t, waves, 1.2, 0.9e-9, ["a", "b"])
            self.assertEqual([window[2] for window in windows], [first_edge, second_edge])
            self.assertAlmostEqual(windows[0][1], 1.02e-9, delta=1.5e-12)
            self.assertAlmostEqual(windows[1][1], 1.07e-9, delta=1.5e-12)
            self.assertAlmostEqual(windows[0][0], 1.002e-9, delta=1.5e-12)

    def test_missing_edge_fails(self):
        print("reference: a node that never switches fails")
        t, waves = self.chain("rise")
        waves["b"] = np.zeros_like(t)
        with self.assertRaises(WaveformError):
            jitter.edge_windows(t, waves, 1.2, 0.9e-9, ["a", "b"])


class LoopTest(unittest.TestCase):
    loop = {"kss": 0.75e-6, "kvco": 1.5e9, "r1": 4e3, "c1": 33e-12, "c2": 2.5e-12, "n": 27}

    def parts(self, freq, name):
        parts = {key: np.zeros_like(freq) for key in
                 ("osc", "reference", "sampler_current", "sspump_current", "fpump_current",
                  "filter_voltage")}
        parts[name] = np.ones_like(freq)
        return parts

    def test_shaping_directions(self):
        print("loop: the oscillator is high-passed and the detector low-passed")
        freq = np.array([1e4, 1e9])
        shaped = jitter.shaped_spectra(freq, self.loop, self.parts(freq, "osc"))
        self.assertLess(shaped["osc"][0], 1e-4)
        self.assertAlmostEqual(shaped["osc"][1], 1.0, delta=0.01)
        shaped = jitter.shaped_spectra(freq, self.loop, self.parts(freq, "reference"))
        self.assertAlmostEqual(shaped["reference"][0], 1.0, delta=0.01)
        self.assertLess(shaped["reference"][1], 0.01)
        shaped = jitter.shaped_spectra(freq, self.loop, self.parts(freq, "sspump_current"))
        self.assertAlmostEqual(shaped["sspump"][0] * 0.75e-6 ** 2, 1.0, delta=0.01)

    def test_filter_noise_far_out(self):
        print("loop: filter voltage far above the loop reaches the phase through Kvco / f")
        freq = np.array([1e9])
        shaped = jitter.shaped_spectra(freq, self.loop, self.parts(freq, "filter_voltage"))
        self.assertAlmostEqual(shaped["filter"][0] / (1.5e9 / 1e9) ** 2, 1.0, delta=0.01)

    def test_flat_density_jitter(self):
        print("loop: a flat 1e-12 rad^2/Hz over 10 kHz to 100 MHz")
        freq = np.logspace(4, 8, 401)
        figures = jitter.jitter_figures(freq, {"osc": np.full_like(freq, 1e-12)}, F0)
        expected = math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * math.pi * F0)
        self.assertAlmostEqual(figures["osc"] / expected, 1.0, places=6)
        self.assertAlmostEqual(figures["total"], figures["osc"])

    def test_bad_spectrum_fails(self):
        print("loop: a nan spectrum fails")
        freq = np.logspace(4, 8, 5)
        with self.assertRaises(jitter.JitterError):
            jitter.jitter_figures(freq, {"osc": np.full_like(freq, np.nan)}, F0)


class InputTest(unittest.TestCase):
    def test_header_supplies(self):
        print("inputs: supplies from the header, and a header without vcc fails")
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".temp 27\n.param vdd=1.14\n.param vcc=1.575\n")
            self.assertEqual(jitter.corner_supplies(header), (1.14, 1.575))
            header.write_text(".temp 27\n.param vdd=1.2\n")
            with self.assertRaises(jitter.JitterError):
                jitter.corner_supplies(header)
            with self.assertRaises(jitter.JitterError):
                jitter.corner_supplies(Path(folder) / "missing.spice")

    def test_garbled_spectrum_fails(self):
        print("inputs: a noise file without its spectrum, or with text in it, fails")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.txt"
            path.write_text(" frequency onoise_total\n 1e4 2e-9\n")
            with self.assertRaises(jitter.JitterError):
                jitter.spectrum(path)
            path.write_text(" frequency onoise_spectrum\n 1e4 nokit\n")
            with self.assertRaises(WaveformError):
                jitter.spectrum(path)

    def test_loop_arguments(self):
        print("inputs: a loop with a missing or negative gain fails")
        loop = dict(LoopTest.loop)
        jitter.check_loop(loop)
        del loop["kvco"]
        with self.assertRaises(jitter.JitterError):
            jitter.check_loop(loop)
        loop = dict(LoopTest.loop, kss=-1e-6)
        with self.assertRaises(jitter.JitterError):
            jitter.check_loop(loop)

    def test_missing_netlist_fails(self):
        print("inputs: a missing netlist fails before any simulation")
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".param vdd=1.2\n.param vcc=1.5\n")
            with self.assertRaises(jitter.JitterError):
                jitter.estimate(LoopTest.loop, header, Path(folder) / "none.spice", folder)

    def test_unfilled_deck_fails(self):
        print("inputs: a deck with a field left unfilled fails")
        with self.assertRaises(jitter.JitterError):
            jitter.fill("detector.sp", {"HEADER": "h", "NETLIST": "n"})

    def test_report_starts_with_total(self):
        print("report: the estimate note, jitter_ps, then the breakdown in fs")
        result = {"jitter_ps": 0.25, "jitter_fs": {name: 10.0 for name in jitter.SOURCES},
                  "osc_pn_1mhz_dbc": -90.0, "osc_pn_white_1mhz_dbc": -98.0,
                  "osc_freq_ghz": 19.8, "osc_amplitude_v": 0.45, "isf_rms_rad_per_fc": 0.007,
                  "edge_jitter_fs": 100.0, "pump_share": 0.45, "pump_gm_us": 6.6,
                  "sampled_noise_mv": 0.9, "runtime_s": 100.0}
        lines = jitter.report_lines(result)
        self.assertTrue(lines[0].startswith("note: jitter is an estimate"))
        self.assertNotIn("=", lines[0])
        self.assertEqual(lines[1], "jitter_ps = 0.2500")
        self.assertIn("jitter_osc_fs = 10.00", lines)


if __name__ == "__main__":
    unittest.main()
