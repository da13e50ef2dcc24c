"""Waveform reader tests"""

import os
import tempfile
import unittest

import numpy as np

from scripts import waveform


class CrossingTest(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 2e-9, 1e-12)
        self.v = np.sin(2 * np.pi * 20e9 * self.t + 0.3)

    def test_frequency_of_known_sine(self):
        print("timing a 20 GHz sine")
        self.assertAlmostEqual(waveform.frequency(self.t, self.v, 0.0) / 20e9, 1.0, places=5)

    def test_rise_and_fall_are_not_swapped(self):
        rise = waveform.crossings(self.t, self.v, 0.0, "rise")
        fall = waveform.crossings(self.t, self.v, 0.0, "fall")
        expected_rise = (2 * np.pi - 0.3) / (2 * np.pi * 20e9)
        self.assertAlmostEqual(rise[0] * 1e12, expected_rise * 1e12, places=2)
        self.assertAlmostEqual(fall[0] * 1e12, expected_rise * 1e12 - 25.0, places=2)

    def test_unknown_edge_fails(self):
        with self.assertRaises(waveform.WaveformError):
            waveform.crossings(self.t, self.v, 0.0, "both")

    def test_flat_signal_fails(self):
        with self.assertRaises(waveform.WaveformError):
            waveform.frequency(self.t, np.zeros_like(self.t), 0.5)


class ReadTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-12 3 4\n")
        data = waveform.read_wrdata(path)
        self.assertEqual(list(data), ["time", "v(a)", "v(b)"])
        self.assertEqual(data["v(b)"][1], 4.0)

    def test_missing_file_fails(self):
        with self.assertRaises(waveform.WaveformError):
            waveform.read_wrdata("/nonexistent/run.txt")

    def test_garbled_row_fails(self):
        path = self.write(" time v(a)\n 0 1\n 1e-12 oops\n")
        with self.assertRaises(waveform.WaveformError):
            waveform.read_wrdata(path)

    def test_empty_file_fails(self):
        with self.assertRaises(waveform.WaveformError):
            waveform.read_wrdata(self.write(""))


if __name__ == "__main__":
    unittest.main()
