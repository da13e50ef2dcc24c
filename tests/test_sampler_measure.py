"""Sampler load measurement tests"""

import io
import math
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from scripts import sampler_measure
from scripts.waveform import WaveformError

FOSC = 19.44e9


def run(c_p, c_n, track=True):
    """Columns of a static run: each tank side loaded by a known capacitance."""
    t = np.arange(0, 1.6e-9, 0.5e-12)
    omega = 2 * math.pi * FOSC
    data = {"time": t}
    for side, sign, capacitance in (("p", 1, c_p), ("n", -1, c_n)):
        data[f"v(tank_{side})"] = 1.5 + sign * 0.25 * np.sin(omega * t)
        # the source's current runs against the current into the tank node
        data[f"i(vt{side})"] = -capacitance * sign * 0.25 * omega * np.cos(omega * t)
    high, low = np.full_like(t, 1.2), np.zeros_like(t)
    data["v(samp)"], data["v(samp_b)"] = (high, low) if track else (low, high)
    return data


class LoadTest(unittest.TestCase):
    def write(self, data, drop=None):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        names = [name for name in data if name != drop]
        handle.write(" " + " ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_known_capacitance(self):
        print("measuring a known tank load")
        data = run(16e-15, 15e-15)
        self.assertAlmostEqual(sampler_measure.side_capacitance(data, "p", FOSC) * 1e15, 16, places=3)
        self.assertAlmostEqual(sampler_measure.side_capacitance(data, "n", FOSC) * 1e15, 15, places=3)

    def test_larger_step_wins_either_side(self):
        print("picking the larger load step of the two sides")
        track = run(16.0e-15, 16.0e-15)
        for hold, expected in ((run(15.9e-15, 15.95e-15, False), 0.1),
                               (run(15.95e-15, 16.2e-15, False), 0.2)):
            results = sampler_measure.figures(track, hold, FOSC)
            self.assertAlmostEqual(results["load_step_ff"], expected, places=4)
            self.assertAlmostEqual(results["c_track_ff"], 16.0, places=3)

    def test_swapped_state_fails(self):
        path = self.write(run(16e-15, 16e-15, track=False))
        with self.assertRaises(WaveformError):
            sampler_measure.load(path, True)

    def test_missing_column_exits_nonzero(self):
        track = self.write(run(16e-15, 16e-15), drop="i(vtn)")
        hold = self.write(run(16e-15, 16e-15, track=False))
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            self.assertEqual(sampler_measure.main(["--fosc", str(FOSC), track, hold]), 1)
        self.assertEqual(output.getvalue(), "")

    def test_command_line_prints_figures(self):
        track = self.write(run(16.0e-15, 16.0e-15))
        hold = self.write(run(15.9e-15, 16.0e-15, track=False))
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            self.assertEqual(sampler_measure.main(["--fosc", str(FOSC), track, hold]), 0)
        lines = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertAlmostEqual(float(lines["load_step_ff"]), 0.1, places=3)


if __name__ == "__main__":
    unittest.main()
