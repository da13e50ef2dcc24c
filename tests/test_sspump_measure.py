"""Sub-sampling pump step measurement tests"""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from scripts import sspump_measure
from scripts.waveform import WaveformError, read_wrdata

FREF = 720e6
PERIOD = 1 / FREF
STEP = 2e-12
CYCLES = 23
AMPLITUDE = 0.13
PHASES = (-0.25, 0.25)


def step_run(ratio=0.6, gain=-6e-6, offset=-30e-9, phases=PHASES, first=7, second=15):
    """A step run whose cycle currents follow I(n) = offset + gain * held with memory
    ratio. Each cycle starts at a pulse rise, and the phase moves 0.3 cycles earlier."""
    time = np.arange(0, (CYCLES + 0.6) * PERIOD, STEP)
    cycle = np.floor(time / PERIOD - 0.5).astype(int)
    share = time / PERIOD - 0.5 - cycle
    pulse = np.where(share < 0.45, 1.2, 0.0)
    phase_of_cycle = np.where((np.arange(CYCLES + 2) >= first) & (np.arange(CYCLES + 2) < second),
                              phases[1], phases[0])
    held_of_cycle = AMPLITUDE * np.sin(phase_of_cycle)
    current_of_cycle = np.zeros(CYCLES + 2)
    state = offset + gain * held_of_cycle[0]
    for index in range(CYCLES + 2):
        target = offset + gain * held_of_cycle[index]
        state = ratio * state + (1 - ratio) * target
        current_of_cycle[index] = state
    index = np.clip(cycle, 0, CYCLES + 1)
    early = np.clip(np.floor(time / PERIOD - 0.2).astype(int), 0, CYCLES + 1)
    held = held_of_cycle[index]
    return {"time": time, "v(pulse)": pulse, "i(vctrl)": current_of_cycle[index],
            "v(vs_p)": 0.2 + held / 2, "v(vs_n)": 0.2 - held / 2,
            "v(phase)": phase_of_cycle[early]}


def figures(data):
    return dict(sspump_measure.measure(data))


class StepTest(unittest.TestCase):
    def test_known_pole_gain_and_offset(self):
        print("reading a pump with memory 0.6 a cycle")
        result = figures(step_run())
        pole = -math.log(0.6) * FREF / (2 * math.pi) / 1e6
        self.assertAlmostEqual(result["pump_memory"], 0.6, delta=0.01)
        self.assertAlmostEqual(result["pump_pole_mhz"], pole, delta=0.02 * pole)
        self.assertAlmostEqual(result["pump_gain_ua_per_v"], 6.0, delta=0.06)
        chord = 6e-6 * AMPLITUDE * (math.sin(0.25) - math.sin(-0.25)) / 0.5
        self.assertAlmostEqual(result["kss_ua_per_rad"], chord * 1e6, delta=0.01 * chord * 1e6)
        self.assertAlmostEqual(result["offset_ua"], -0.03, delta=0.002)
        self.assertAlmostEqual(result["offset_ratio"], 0.03e-6 / chord, delta=0.003)

    def test_slow_pump_reads_a_lower_pole(self):
        print("comparing a slow and a fast pump")
        slow, fast = figures(step_run(ratio=0.8)), figures(step_run(ratio=0.4))
        self.assertLess(slow["pump_pole_mhz"], 40)
        self.assertGreater(fast["pump_pole_mhz"], 100)
        self.assertAlmostEqual(slow["pump_memory"], 0.8, delta=0.01)

    def test_double_gain_doubles_kss_and_halves_the_ratio(self):
        single, double = figures(step_run()), figures(step_run(gain=-12e-6))
        self.assertAlmostEqual(double["kss_ua_per_rad"] / single["kss_ua_per_rad"], 2.0, delta=0.02)
        self.assertAlmostEqual(single["offset_ratio"] / double["offset_ratio"], 2.0, delta=0.05)

    def test_offset_sign_is_kept(self):
        result = figures(step_run(offset=40e-9))
        self.assertAlmostEqual(result["offset_ua"], 0.04, delta=0.002)

    def test_wrong_gain_sign_fails(self):
        print("refusing a pump that pushes the wrong way")
        with self.assertRaises(sspump_measure.MeasureError):
            figures(step_run(gain=6e-6))

    def test_step_that_lowers_the_phase_fails(self):
        with self.assertRaises(sspump_measure.MeasureError):
            figures(step_run(phases=PHASES[::-1]))

    def test_missing_vector_fails(self):
        data = step_run()
        del data["i(vctrl)"]
        with self.assertRaises(sspump_measure.MeasureError):
            sspump_measure.measure(data)

    def test_short_run_fails(self):
        data = {name: values[:len(values) // 4] for name, values in step_run().items()}
        with self.assertRaises(sspump_measure.MeasureError):
            sspump_measure.measure(data)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / sspump_measure.STEP_FILE
            path.write_text("time v(pulse) i(vctrl)\n0 1.2\n")
            with self.assertRaises(WaveformError):
                read_wrdata(path)
            self.assertEqual(sspump_measure.main(["sspump_measure", folder]), 1)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(sspump_measure.main(["sspump_measure", folder]), 1)


if __name__ == "__main__":
    unittest.main()
