"""Spur bench measurement tests"""

import io
import math
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from scripts import spur
from scripts.waveform import WaveformError

FREF = 720e6
TREF = 1 / FREF
FOSC = 27 * FREF
GAIN = 0.8e-6
HELD = 0.14
TANK = 0.25
LOCK = 0.4
SAMP_DELAY = 150e-12
RIPPLE = 2e-3
DUTY = 0.44
KVCO = 1.5e9
R1 = 4e3
BEAT_FREF = FOSC / 27.25


def square(t, start, width, period=TREF, edge=20e-12):
    """0 to 1.2 V square, high from start to start + width in every period."""
    phase = (t - start) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - width) / edge, 0, 1)
    return 1.2 * (rise - fall)


def sample_phase(tank_phase):
    """Tank phase (rad, in [0, 2 pi)) at every samp fall for a given tank phase offset."""
    fall = TREF / 2 + SAMP_DELAY
    return (2 * np.pi * FOSC * fall + tank_phase) % (2 * np.pi)


SETTLE = 0.7


def synthetic_run(tank_phase, gain=GAIN, fref=FREF, cycles=6.1, settle=SETTLE, beta=0.0,
                  psi=0.0, ripple=RIPPLE):
    """Columns of a spur run with known figures; the tank is sin(2 pi FOSC t + tank_phase)
    with a phase tone beta cos(2 pi fref t + psi).

    With fref off FOSC / 27 each cycle samples another phase. The pump current approaches
    its running value by the factor settle each cycle.
    """
    tref = 1 / fref
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-12, 1.5e-12, size=int(cycles * TREF / 1e-12) + 400)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= cycles * tref + 2e-12]
    cycle = np.floor(t / tref - 0.5 - SAMP_DELAY / tref)
    fall = (cycle + 0.5) * tref + SAMP_DELAY
    theta = (2 * np.pi * FOSC * fall + tank_phase) % (2 * np.pi)
    held = HELD * np.sin(theta)
    # the current line crosses zero at the held level of the lock, on the rising side
    slope = gain / (HELD * math.cos(LOCK))
    current = -slope * (held - HELD * math.sin(LOCK)) * (1 - settle ** np.floor(t / tref + 1))
    tank = TANK * np.sin(2 * np.pi * FOSC * t + tank_phase
                         + beta * np.cos(2 * np.pi * fref * t + psi))
    ref_fall = tref / 2 - 10e-12
    return {
        "time": t,
        "i(vmeter)": current + 0.05e-6 * np.sin(2 * np.pi * t / tref),
        "v(vs_p)": 0.3 + 0.5 * held,
        "v(vs_n)": 0.3 - 0.5 * held,
        "v(samp)": 1.2 - square(t, ref_fall + SAMP_DELAY, tref / 2, tref),
        "v(pulse)": square(t, ref_fall + SAMP_DELAY + 40e-12, DUTY * tref, tref),
        "v(ref_in)": 1.2 - square(t, ref_fall, tref / 2, tref),
        "v(vctrl)": 0.6 + 1e5 * t + ripple * np.sin(2 * np.pi * t / tref + 0.7),
        "v(tank_p)": 1.5 + 0.5 * tank,
        "v(tank_n)": 1.5 - 0.5 * tank,
    }


def phase_for(theta):
    """Tank phase offset that puts the sampling phase at theta."""
    return theta - sample_phase(0.0)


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

    def runs(self, gain=GAIN, steps=(-0.14, 0.16)):
        beat = self.write(synthetic_run(phase_for(1.0), gain, BEAT_FREF, cycles=5.5))
        fine = [self.write(synthetic_run(phase_for(LOCK + step), gain)) for step in steps]
        return beat, fine


class FigureTest(RunFiles):
    def test_known_figures(self):
        print("measuring synthetic runs with known figures")
        results, errors = spur.all_figures(*self.runs(), FREF, BEAT_FREF, KVCO, r1=R1)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=2)
        self.assertAlmostEqual(results["amp_v"], HELD, places=3)
        self.assertAlmostEqual(results["tank_amp_v"], TANK, places=3)
        self.assertAlmostEqual(results["held_share"], HELD / TANK, places=2)
        self.assertAlmostEqual(results["tp_ratio"], DUTY, places=3)
        delay = SAMP_DELAY - LOCK / (2 * np.pi * FOSC)
        self.assertAlmostEqual(results["lock_delay_ps"], delay * 1e12, places=0)
        self.assertAlmostEqual(results["ripple_mv"], RIPPLE * 1e3, places=2)
        ripple_dbc = 20 * math.log10(KVCO * RIPPLE / (2 * FREF))
        self.assertAlmostEqual(results["spur_ripple_dbc"], ripple_dbc, places=1)
        self.assertAlmostEqual(results["gm_r1"], GAIN * R1 / (HELD * DUTY), places=2)
        self.assertAlmostEqual(results["kss_cal_ua_per_rad"], GAIN * 1e6 * 0.5 / TANK, places=2)
        # the held difference rises through zero at a phase of 0, LOCK before the lock
        offset = LOCK / (2 * np.pi * FOSC) * 1e12
        self.assertAlmostEqual(results["static_offset_ps"], offset, places=1)

    def test_phase_runs_alone(self):
        print("measuring live phase runs without a beat run")
        paths = [self.write(synthetic_run(phase_for(LOCK + step))) for step in (0.2, 2.2, 4.2)]
        for order in (paths, paths[::-1]):
            results, errors = spur.figures(order, [], FREF)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=2)
            self.assertAlmostEqual(results["amp_v"], HELD, places=3)

    def test_fine_runs_either_order(self):
        print("reading the fine runs in either order")
        for steps in ((-0.2, 0.1), (0.1, -0.2)):
            results, errors = spur.all_figures(*self.runs(steps=steps), FREF, BEAT_FREF, KVCO)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=2)
            self.assertAlmostEqual(results["ripple_mv"], RIPPLE * 1e3, places=2)

    def test_window_sets_the_cycles(self):
        print("fitting the settling over the bench's four-cycle window")
        for window in ((2, 6), (2, 5)):
            results, errors = spur.beat_figures(*self.runs(), FREF, BEAT_FREF, window=window)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=2)
        results, errors = spur.beat_figures(*self.runs(), FREF, BEAT_FREF, window=(4, 7))
        self.assertTrue(errors)

    def test_backward_window_exits_nonzero(self):
        beat, fine = self.runs()
        argv = ["--kvco", str(KVCO), "--beat-fref", str(BEAT_FREF), "--window", "6", "3",
                "--beat", beat, "--fine", *fine]
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            self.assertEqual(spur.main(argv), 1)
        self.assertEqual(output.getvalue(), "")

    def test_wrong_sign_gives_no_gain(self):
        results, errors = spur.beat_figures(*self.runs(gain=-GAIN), FREF, BEAT_FREF)
        self.assertNotIn("kss_ua_per_rad", results)
        self.assertNotIn("lock_delay_ps", results)
        self.assertTrue(any("kss_ua_per_rad" in error for error in errors))

    def test_missing_column_fails(self):
        beat, fine = self.runs()
        beat = self.write(synthetic_run(0.0, fref=BEAT_FREF, cycles=5.5), drop="v(tank_n)")
        results, errors = spur.all_figures(beat, fine, FREF, BEAT_FREF, KVCO)
        self.assertEqual(results, {})
        self.assertTrue(errors)

    def test_missing_file_exits_nonzero(self):
        beat, fine = self.runs()
        argv = ["--kvco", str(KVCO), "--beat-fref", str(BEAT_FREF), "--beat", beat,
                "--fine", "/nonexistent/a.txt", fine[1]]
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            self.assertEqual(spur.main(argv), 1)
        self.assertEqual(output.getvalue(), "")

    def test_missing_kvco_exits_nonzero(self):
        beat, fine = self.runs()
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            argv = ["--beat-fref", str(BEAT_FREF), "--beat", beat, "--fine", *fine]
            self.assertEqual(spur.main(argv), 1)
        self.assertEqual(output.getvalue(), "")

    def test_command_line_prints_figures(self):
        beat, fine = self.runs()
        argv = ["--fref", str(FREF), "--beat-fref", str(BEAT_FREF), "--kvco", str(KVCO),
                "--r1", str(R1), "--beat", beat, "--fine", *fine]
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            self.assertEqual(spur.main(argv), 0)
        lines = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertAlmostEqual(float(lines["kss_ua_per_rad"]), GAIN * 1e6, places=2)
        for name in ("ref_spur_dbc", "spur_direct_dbc", "spur_ripple_dbc"):
            self.assertIn(name, lines)


class PlanTest(RunFiles):
    def test_plan_places_the_fine_runs(self):
        print("placing the fine runs from the beat run")
        beat = spur.Beat(self.write(synthetic_run(phase_for(1.0), fref=BEAT_FREF, cycles=5.5)),
                         BEAT_FREF)
        self.assertEqual(beat.phases.size, 4)
        result = spur.plan(beat, step=0.3)
        self.assertAlmostEqual(result["fosc"] / FOSC, 1.0, places=4)
        self.assertAlmostEqual(result["fref"] / FREF, 1.0, places=4)
        # a fine run at the planned delay samples the tank 0.3 rad either side of its zero
        for name, target in (("delay_m", -0.3), ("delay_p", 0.3)):
            delay = result[name]
            self.assertGreaterEqual(delay, 0)
            self.assertLess(delay, 1 / FOSC)
            fall = delay + 0.5 / FREF + SAMP_DELAY
            phase = 2 * np.pi * FOSC * fall + phase_for(1.0)
            self.assertAlmostEqual(spur.wrap(phase - target), 0.0, places=2)

    def test_plan_needs_the_pulse(self):
        beat = self.write(synthetic_run(0.0, fref=BEAT_FREF, cycles=5.5), drop="v(pulse)")
        with self.assertRaises(WaveformError):
            spur.Beat(beat, BEAT_FREF)


def crossing_train(beta, psi, fosc=FOSC, fref=FREF, cycles=4, theta=0.3):
    """Zero crossings of sin(2 pi fosc t + theta + beta cos(2 pi fref t + psi)), solved
    exactly, and the flag of the falling ones."""
    count = np.arange(int(2 * fosc * cycles / fref))
    times = (count * np.pi - theta) / (2 * np.pi * fosc)
    for _ in range(20):
        phase = 2 * np.pi * fosc * times + theta + beta * np.cos(2 * np.pi * fref * times + psi)
        slope = 2 * np.pi * fosc - beta * 2 * np.pi * fref * np.sin(2 * np.pi * fref * times + psi)
        times = times - (phase - count * np.pi) / slope
    return times, count % 2 == 1


class CrossingTest(unittest.TestCase):
    def test_known_tone(self):
        print("fitting a crossing train with a known phase tone")
        for beta, psi in ((4e-3, 0.6), (8e-3, 0.6), (4e-3, 0.6 + np.pi), (2e-3, -2.0)):
            times, falling = crossing_train(beta, psi)
            fit = spur.phase_tones(times, falling, FREF, 0, 4 * TREF)
            tone = fit["tones"][1]
            self.assertAlmostEqual(abs(tone) / beta, 1.0, places=4)
            self.assertAlmostEqual(spur.wrap(np.angle(tone) - psi), 0.0, places=3)
            self.assertAlmostEqual(fit["fosc"] / FOSC, 1.0, places=7)
            self.assertLess(abs(fit["tones"][2]), 1e-3 * beta)

    def test_swapped_sign_is_caught(self):
        times, falling = crossing_train(4e-3, 0.6)
        tone = spur.phase_tones(times, falling, FREF, 0, 4 * TREF)["tones"][1]
        times, falling = crossing_train(-4e-3, 0.6)
        flipped = spur.phase_tones(times, falling, FREF, 0, 4 * TREF)["tones"][1]
        self.assertAlmostEqual(abs(tone + flipped) / abs(tone), 0.0, places=4)
        self.assertGreater(tone.real, 0)

    def test_sideband_is_half_the_deviation(self):
        print("turning a phase deviation into dBc")
        self.assertAlmostEqual(spur.sideband_dbc(2e-3), -60.0)
        self.assertAlmostEqual(spur.sideband_dbc(2e-2), -40.0)
        with self.assertRaises(ValueError):
            spur.sideband_dbc(0.0)

    def test_both_edges_with_an_offset(self):
        print("fitting both edges of a tank with a DC offset")
        t = np.arange(0, 5 * TREF, 1e-12)
        beta, psi = 5e-3, 1.1
        tank = 0.02 + np.sin(2 * np.pi * FOSC * t + beta * np.cos(2 * np.pi * FREF * t + psi))
        times, falling = spur.zero_crossings(t, tank, TREF, 5 * TREF)
        edges = int(np.count_nonzero(falling)) - int(np.count_nonzero(~falling))
        self.assertLessEqual(abs(edges), 1)
        fit = spur.phase_tones(times, falling, FREF, TREF, 5 * TREF)
        self.assertAlmostEqual(abs(fit["tones"][1]) / beta, 1.0, places=2)
        self.assertAlmostEqual(spur.wrap(np.angle(fit["tones"][1]) - psi), 0.0, places=2)

    def test_garbled_crossings_fail(self):
        t = np.arange(0, 2 * TREF, 1e-12)
        with self.assertRaises(WaveformError):
            spur.zero_crossings(t, np.full_like(t, 0.3), 0, 2 * TREF)
        times, falling = crossing_train(4e-3, 0.6)
        with self.assertRaises(WaveformError):
            spur.phase_tones(times, falling, FREF, 0, 3.5 * TREF)
        with self.assertRaises(WaveformError):
            spur.phase_tones(times[:10], falling[:10], FREF, 0, TREF)
        with self.assertRaises(WaveformError):
            spur.phase_tones(times[::-1], falling, FREF, 0, 4 * TREF)


class SpurTest(RunFiles):
    def fine(self, beta, ripple=RIPPLE, step=0.3):
        return spur.Run(self.write(synthetic_run(phase_for(LOCK + step), beta=beta, psi=0.4,
                                                 ripple=ripple)), TREF)

    def test_direct_and_ripple_shares(self):
        print("reading both spur paths from fine runs")
        beta = 6e-3
        results = spur.spur_figures([self.fine(beta), self.fine(beta, step=-0.3)], FREF, KVCO)
        self.assertAlmostEqual(results["spur_direct_dbc"], 20 * math.log10(beta / 2), places=1)
        ripple = KVCO * RIPPLE / FREF
        self.assertAlmostEqual(results["spur_ripple_dbc"], 20 * math.log10(ripple / 2), places=1)
        self.assertAlmostEqual(results["ripple_mv"], RIPPLE * 1e3, places=3)
        summed = 20 * math.log10((beta + ripple) / 2)
        self.assertAlmostEqual(results["ref_spur_dbc"], summed, places=1)
        self.assertLess(results["spur_direct_2fref_dbc"], -90)

    def test_larger_run_wins_in_either_order(self):
        print("picking the larger spur of the two fine runs in either order")
        runs = [self.fine(2e-3, ripple=4e-3, step=-0.3), self.fine(5e-3, ripple=1e-3)]
        for order in (runs, runs[::-1]):
            results = spur.spur_figures(order, FREF, KVCO)
            self.assertAlmostEqual(results["spur_direct_dbc"], 20 * math.log10(2.5e-3), places=1)
            self.assertAlmostEqual(results["ripple_mv"], 4.0, places=3)

    def test_spur_needs_kvco_and_runs(self):
        with self.assertRaises(ValueError):
            spur.spur_figures([self.fine(2e-3)], FREF, 0.0)
        with self.assertRaises(ValueError):
            spur.spur_figures([], FREF, KVCO)


class LockPointTest(unittest.TestCase):
    def test_chord_either_order(self):
        print("finding the lock point from a chord in either order")
        levels, frequencies = [0.55, 0.65], [19.41e9, 19.56e9]
        for order in ((0, 1), (1, 0)):
            kvco, vlock = spur.lock_point([levels[i] for i in order],
                                          [frequencies[i] for i in order])
            self.assertAlmostEqual(kvco / 1.5e9, 1.0)
            self.assertAlmostEqual(vlock, 0.57)

    def test_channel_outside_the_window_fails(self):
        with self.assertRaises(spur.BenchError):
            spur.lock_point([0.80, 0.90], [19.20e9, 19.35e9])
        with self.assertRaises(spur.BenchError):
            spur.lock_point([0.30, 0.40], [19.60e9, 19.75e9])
        with self.assertRaises(spur.BenchError):
            spur.lock_point([0.55, 0.65], [19.56e9, 19.41e9])
        with self.assertRaises(spur.BenchError):
            spur.lock_point([0.55], [19.41e9])


class PresetTest(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        self.addCleanup(lambda: shutil.rmtree(folder))
        path = os.path.join(folder, "presets.json")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_reads_the_corner(self):
        print("reading the corner's presets")
        path = self.write('{"tt 27": {"band": 7, "amp": 0, "trim": 8, "vctrl": 0.621},'
                          ' "slow 27": {"band": 11, "amp": 1, "trim": 9, "vctrl": 0.6878}}')
        self.assertEqual(spur.read_presets(path, "tt"),
                         {"band": 7, "amp": 0, "trim": 8, "vctrl": 0.621})
        self.assertEqual(spur.read_presets(path, "slow")["trim"], 9)

    def test_missing_or_garbled_presets_fail(self):
        cases = ['{"tt 27": {"band": 7, "amp": 0, "trim": 8, "vctrl": 0.621}}',
                 '{"fast 27": {"band": 7, "amp": 0, "vctrl": 0.621}}',
                 '{"fast 27": {"band": 7, "amp": 0, "vctrl": 0.621',
                 '{"fast 27": {"band": "7", "amp": 0, "vctrl": 0.621}}',
                 '{"fast 27": {"band": 16, "amp": 0, "vctrl": 0.621}}',
                 '{"fast 27": {"band": 7, "vctrl": 0.621}}',
                 '{"fast 27": {"band": 7, "amp": 0}}',
                 '{"fast 27": {"band": 7, "amp": 0, "vctrl": 0.95}}']
        for text in cases:
            with self.assertRaises(spur.BenchError):
                spur.read_presets(self.write(text), "fast")
        with self.assertRaises(spur.BenchError):
            spur.read_presets("/nonexistent/presets.json", "fast")

    def test_committed_presets_hold_every_corner(self):
        for corner in ("tt", "slow", "fast"):
            preset = spur.read_presets(spur.PRESETS, corner)
            self.assertTrue(0.25 <= preset["vctrl"] <= 0.89)


class DeckTest(unittest.TestCase):
    def test_deck_fills_every_field(self):
        print("writing a two-run deck")
        folder = tempfile.mkdtemp()
        self.addCleanup(lambda: shutil.rmtree(folder))
        for name in ("header.sp", "cells.spice"):
            with open(os.path.join(folder, name), "w") as handle:
                handle.write("* empty\n")
        bench = spur.Bench(folder, os.path.join(folder, "header.sp"),
                           os.path.join(folder, "cells.spice"), "tt")
        runs = [{"name": f"tune_{index}", "stop": 2.2e-9,
                 "params": {"vtune": level, "held": 1, "fref": FREF, "delay": 0.0}}
                for index, level in enumerate((0.571, 0.671))]
        text = bench.deck_text(runs)
        self.assertNotIn("@", text)
        lines = text.splitlines()
        preset = spur.read_presets(spur.PRESETS, "tt")
        self.assertIn(f".param band={preset['band']} ampcode={preset['amp']} trimcode={preset['trim']}", lines)
        self.assertIn(".param fref=720000000 delay=0 edge=50p held=1 vtune=0.571", lines)
        self.assertIn("alterparam vtune = 0.671", lines)
        self.assertEqual(lines.count("reset"), 1)
        self.assertEqual(sum(line.startswith("wrdata tune_") for line in lines), 2)

    def test_missing_netlist_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(lambda: shutil.rmtree(folder))
        with self.assertRaises(spur.BenchError):
            spur.Bench(folder, os.path.join(folder, "header.sp"),
                       os.path.join(folder, "cells.spice"), "tt")


class PartTest(unittest.TestCase):
    def test_sampling_phase_known_and_ordered(self):
        print("timing the tank phase at the sampling edge")
        t = np.arange(0, 4 * TREF, 0.5e-12)
        # the 20 ps edge crosses vdd / 2 10 ps after it starts
        samp = 1.2 - square(t, TREF / 2 + SAMP_DELAY - 10e-12, TREF / 2)
        phases = []
        for theta in (0.5, 0.9):
            tank = np.sin(2 * np.pi * FOSC * t + phase_for(theta))
            phase, falls, fosc = spur.sampling_phase(t, tank, samp, TREF, 4 * TREF)
            self.assertAlmostEqual(phase, theta, places=3)
            self.assertAlmostEqual(fosc / FOSC, 1.0, places=4)
            self.assertEqual(falls.size, 3)
            phases.append(phase)
        self.assertLess(phases[0], phases[1])

    def test_sampling_phase_needs_an_edge(self):
        t = np.arange(0, 2 * TREF, 0.5e-12)
        with self.assertRaises(WaveformError):
            spur.sampling_phase(t, np.sin(2 * np.pi * FOSC * t), np.full_like(t, 1.2), 0, 2 * TREF)

    def test_fall_delay(self):
        ref = np.array([1e-9, 2e-9, 3e-9])
        self.assertAlmostEqual(spur.fall_delay(ref, np.array([1.2e-9, 2.2e-9])), 0.2e-9)
        with self.assertRaises(WaveformError):
            spur.fall_delay(ref, np.array([0.5e-9]))

    def test_detector_line_either_order(self):
        print("fitting the current against the held difference")
        held = [-0.1, 0.02, 0.05, 0.12]
        currents = [-6e-6 * value + 0.2e-6 for value in held]
        for order in (held, held[::-1]):
            values = [-6e-6 * value + 0.2e-6 for value in order]
            slope, offset = spur.detector_line(order, values)
            self.assertAlmostEqual(slope * 1e6, -6.0)
            self.assertAlmostEqual(offset * 1e6, 0.2)
        with self.assertRaises(ValueError):
            spur.detector_line(held, [-value for value in currents])
        with self.assertRaises(ValueError):
            spur.detector_line(held[:1], currents[:1])

    def test_rising_phase_branch(self):
        print("picking the rising side of the held sinusoid")
        self.assertAlmostEqual(spur.rising_phase(0.0, 0.0, 1.0, 0.5), math.asin(0.5))
        self.assertAlmostEqual(spur.rising_phase(0.0, -1.0, 0.0, 0.0), math.pi / 2)
        with self.assertRaises(ValueError):
            spur.rising_phase(0.0, 1.0, 0.0, 1.5)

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

    def test_settled_mean_adds_the_approach(self):
        print("adding the rest of a geometric approach")
        t = np.linspace(0, 8 * TREF, 8001)
        final = -0.8e-6
        for settle in (0.5, 0.75):
            v = final * (1 - settle ** np.floor(t / TREF + 1))
            self.assertAlmostEqual(spur.settled_mean(t, v, TREF, 2, 6) / final, 1.0, places=3)
        flat = np.full_like(t, 0.3e-6)
        self.assertAlmostEqual(spur.settled_mean(t, flat, TREF, 2, 6) * 1e6, 0.3)
        with self.assertRaises(WaveformError):
            spur.settled_mean(t, flat, TREF, 2, 4)
        with self.assertRaises(WaveformError):
            spur.settled_mean(t, flat, TREF, 6, 10)

    def test_sinusoid_fit(self):
        phases = [10, 130, 250, 300]
        values = [0.1 + 0.3 * math.cos(math.radians(p) - 0.5) for p in phases]
        c, a, b = spur.sinusoid(phases, values)
        self.assertAlmostEqual(c, 0.1)
        self.assertAlmostEqual(math.hypot(a, b), 0.3)
        with self.assertRaises(ValueError):
            spur.sinusoid([0, 90], [1, 2])

    def test_wrap(self):
        self.assertAlmostEqual(spur.wrap(2 * math.pi + 0.3), 0.3)
        self.assertAlmostEqual(spur.wrap(-2 * math.pi - 0.3), -0.3)


if __name__ == "__main__":
    unittest.main()
