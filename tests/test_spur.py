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


def synthetic_run(tank_phase, gain=GAIN, fref=FREF, cycles=6.1, settle=SETTLE):
    """Columns of a spur run with known figures; the tank is sin(2 pi FOSC t + tank_phase).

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
    tank = TANK * np.sin(2 * np.pi * FOSC * t + tank_phase)
    ref_fall = tref / 2 - 10e-12
    return {
        "time": t,
        "i(vmeter)": current + 0.05e-6 * np.sin(2 * np.pi * t / tref),
        "v(vs_p)": 0.3 + 0.5 * held,
        "v(vs_n)": 0.3 - 0.5 * held,
        "v(samp)": 1.2 - square(t, ref_fall + SAMP_DELAY, tref / 2, tref),
        "v(pulse)": square(t, ref_fall + SAMP_DELAY + 40e-12, DUTY * tref, tref),
        "v(ref_in)": 1.2 - square(t, ref_fall, tref / 2, tref),
        "v(vctrl)": 0.6 + 1e5 * t + RIPPLE * np.sin(2 * np.pi * t / tref + 0.7),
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
        results, errors = spur.beat_figures(*self.runs(), FREF, BEAT_FREF, kvco=KVCO, r1=R1)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=2)
        self.assertAlmostEqual(results["amp_v"], HELD, places=3)
        self.assertAlmostEqual(results["tank_amp_v"], TANK, places=3)
        self.assertAlmostEqual(results["held_share"], HELD / TANK, places=2)
        self.assertAlmostEqual(results["tp_ratio"], DUTY, places=3)
        delay = SAMP_DELAY - LOCK / (2 * np.pi * FOSC)
        self.assertAlmostEqual(results["lock_delay_ps"], delay * 1e12, places=0)
        self.assertAlmostEqual(results["ripple_mv"], RIPPLE * 1e3, places=2)
        spur_dbc = 20 * math.log10(KVCO * RIPPLE / (2 * FREF))
        self.assertAlmostEqual(results["ref_spur_dbc"], spur_dbc, places=1)
        self.assertAlmostEqual(results["gm_r1"], GAIN * R1 / (HELD * DUTY), places=2)
        self.assertAlmostEqual(results["kss_cal_ua_per_rad"], GAIN * 1e6 * 0.5 / TANK, places=2)
        # the held difference rises through zero at a phase of 0, LOCK before the lock
        offset = LOCK / (2 * np.pi * FOSC) * 1e12
        self.assertAlmostEqual(results["static_offset_ps"], offset, places=1)

    def test_phase_runs_alone(self):
        print("measuring live phase runs without a beat run")
        paths = [self.write(synthetic_run(phase_for(LOCK + step))) for step in (0.2, 2.2, 4.2)]
        for order in (paths, paths[::-1]):
            results, errors = spur.figures(order, [], FREF, kvco=KVCO)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=2)
            self.assertAlmostEqual(results["amp_v"], HELD, places=3)

    def test_fine_runs_either_order(self):
        print("reading the fine runs in either order")
        for steps in ((-0.2, 0.1), (0.1, -0.2)):
            results, errors = spur.beat_figures(*self.runs(steps=steps), FREF, BEAT_FREF, kvco=KVCO)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=2)
            self.assertAlmostEqual(results["ripple_mv"], RIPPLE * 1e3, places=2)

    def test_window_sets_the_cycles(self):
        print("fitting the settling over the bench's four-cycle window")
        for window in ((2, 6), (2, 5)):
            results, errors = spur.beat_figures(*self.runs(), FREF, BEAT_FREF, kvco=KVCO,
                                           window=window)
            self.assertEqual(errors, [])
            self.assertAlmostEqual(results["kss_ua_per_rad"], GAIN * 1e6, places=2)
        results, errors = spur.beat_figures(*self.runs(), FREF, BEAT_FREF, kvco=KVCO, window=(4, 7))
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
        results, errors = spur.beat_figures(*self.runs(gain=-GAIN), FREF, BEAT_FREF, kvco=KVCO)
        self.assertNotIn("kss_ua_per_rad", results)
        self.assertNotIn("lock_delay_ps", results)
        self.assertNotIn("ref_spur_dbc", results)
        self.assertTrue(any("kss_ua_per_rad" in error for error in errors))

    def test_missing_column_fails(self):
        beat, fine = self.runs()
        beat = self.write(synthetic_run(0.0, fref=BEAT_FREF, cycles=5.5), drop="v(tank_n)")
        results, errors = spur.beat_figures(beat, fine, FREF, BEAT_FREF, kvco=KVCO)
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
        self.assertIn("ref_spur_dbc", lines)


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

    def test_plan_script_and_failure(self):
        text = spur.plan_script({"fosc": 19.44e9, "fref": 720e6, "delay_m": 1e-12,
                                 "delay_p": 6e-12})
        self.assertIn("set planned = 1", text.splitlines())
        self.assertIn("set delay_p = 6e-12", text.splitlines())
        folder = tempfile.mkdtemp()
        script = os.path.join(folder, "plan.ng")
        with open(script, "w") as handle:
            handle.write("set planned = 1\n")
        beat = self.write(synthetic_run(0.0, fref=BEAT_FREF, cycles=5.5), drop="v(pulse)")
        with redirect_stderr(io.StringIO()):
            self.assertEqual(spur.main(["plan", "--beat", beat, "--beat-fref", str(BEAT_FREF),
                                        "--script", script]), 1)
        self.assertFalse(os.path.exists(script))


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


class CalibrationTest(unittest.TestCase):
    DECK = """* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
.include cells.spice
vvdd vdd 0 {vdd}
"""

    def test_header_stops_at_the_netlist(self):
        print("reading the corner lines of a run deck")
        header = spur.deck_header(self.DECK)
        self.assertIn(".lib /kit/models/cornerMOSlv.lib mos_tt", header)
        self.assertIn(".param vdd=1.2", header)
        self.assertNotIn("cells.spice", header)
        self.assertNotIn("vvdd", header)

    def test_header_needs_netlist_and_models(self):
        with self.assertRaises(ValueError):
            spur.deck_header(self.DECK.replace(".include cells.spice", ""))
        with self.assertRaises(ValueError):
            spur.deck_header(self.DECK.replace(".lib", "*lib"))

    def test_script_sets_the_code(self):
        print("writing the calibration for the deck")
        text = spur.control_script({"code": 3, "amp_v": 0.512, "freq_ghz": 19.3,
                                    "amp_hi": True})
        lines = text.splitlines()
        self.assertEqual(lines[0], "*ng_script")
        self.assertIn("set amp_v = 3", lines)
        self.assertIn("set cal_hi = 1", lines)
        low = spur.control_script({"code": 7, "amp_v": 0.41, "freq_ghz": 19.3, "amp_hi": False})
        self.assertIn("set cal_hi = 0", low.splitlines())

    def test_missing_deck_writes_nothing(self):
        folder = tempfile.mkdtemp()
        script = os.path.join(folder, "cal.ng")
        with open(script, "w") as handle:
            handle.write("set amp_v = 5\n")
        argv = ["calibrate", "--deck", os.path.join(folder, "none.sp"), "--netlist",
                os.path.join(folder, "cells.spice"), "--band", "6", "--vctrl", "0.6",
                "--script", script]
        with redirect_stderr(io.StringIO()):
            self.assertEqual(spur.main(argv), 1)
        self.assertFalse(os.path.exists(script))


if __name__ == "__main__":
    unittest.main()
