"""Noise bench and phase-noise plot tests"""

import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import jitter
from scripts import noise_bench as bench
from scripts import plot_noise


class FakeCorner:
    name = "tt"
    temp = 27.0


def fitted(low_ghz=19.40, high_ghz=19.49):
    return {"channel_bands": {27: 7}, "lock_vctrl": {27: 0.62},
            "points": [{"band": 7, "temp": 27.0, "vctrl": 0.59, "ghz": low_ghz, "amp": 0.50},
                       {"band": 7, "temp": 27.0, "vctrl": 0.65, "ghz": high_ghz, "amp": 0.52}],
            "kss": 0.75e-6, "kss_amplitude": 0.5, "r1": 3.9e3, "c1": 34e-12, "c2": 1.0e-12,
            "vctrl_load": 0.3e-12, "pump_delay": 1e-9, "pump_slow": 0.9, "pump_ratio": 0.7}


class LockLoopTest(unittest.TestCase):
    def test_gains_at_the_lock_point(self):
        print("noise loop: Kvco from the points about lock, Kss at the amplitude there, C2 with the load")
        loop, vctrl = bench.lock_loop(fitted(), FakeCorner(), 27)
        self.assertEqual(vctrl, 0.62)
        self.assertAlmostEqual(loop["kvco"], 1.5e9, delta=1e3)
        self.assertAlmostEqual(loop["kss"], 0.75e-6 * 0.51 / 0.5, delta=1e-12)
        self.assertAlmostEqual(loop["c2"], 1.3e-12, delta=1e-18)
        self.assertEqual((loop["delay"], loop["slow_share"], loop["slow_ratio"]), (1e-9, 0.9, 0.7))

    def test_falling_or_missing_points_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.lock_loop(fitted(19.49, 19.40), FakeCorner(), 27)
        data = fitted()
        data["points"] = data["points"][:1]
        with self.assertRaises(bench.BenchError):
            bench.lock_loop(data, FakeCorner(), 27)

    def test_pump_pole_shapes_the_loop(self):
        print("noise loop: the pump's slow part lowers the open-loop gain well above its pole")
        loop, _ = bench.lock_loop(fitted(), FakeCorner(), 27)
        plain = dict(loop, slow_share=0.0, delay=0.0)
        freq = np.array([1e6, 3e8])
        with_pole = np.abs(jitter.open_loop(freq, loop))
        without = np.abs(jitter.open_loop(freq, plain))
        self.assertAlmostEqual(with_pole[0] / without[0], 1, delta=0.01)
        self.assertLess(with_pole[1] / without[1], 0.3)


class SpectraTest(unittest.TestCase):
    def result(self):
        freq = np.logspace(4, 9, 11)
        shaped = {name: np.full_like(freq, 1e-14) for name in jitter.SOURCES}
        return {"jitter_ps": 0.2, "loop": {"kss": 0.75e-6, "kvco": 1.5e9, "r1": 3.9e3, "c1": 34e-12,
                                           "c2": 1.3e-12, "n": 27.0},
                "spectra": {"freq": freq, "shaped": shaped, "free": freq ** -2}}

    def test_round_trip_names_the_run(self):
        print("phase-noise spectra: saved by the bench, read back by the plot with the run's name")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "spectra.json"
            bench.save_spectra(self.result(), path, "noise bench, corner tt, run build/noise_tt")
            result, label = plot_noise.load(path)
        self.assertEqual(label, "noise bench, corner tt, run build/noise_tt")
        self.assertEqual(result["jitter_ps"], 0.2)
        self.assertTrue(np.allclose(result["spectra"]["free"], np.logspace(4, 9, 11) ** -2))

    def test_missing_or_garbled_spectra_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(plot_noise.PlotError):
                plot_noise.load(Path(folder))
            path = Path(folder) / "spectra.json"
            bench.save_spectra(self.result(), path, "run")
            saved = json.loads(path.read_text())
            saved["shaped"]["osc"] = saved["shaped"]["osc"][:3]
            path.write_text(json.dumps(saved))
            with self.assertRaises(plot_noise.PlotError):
                plot_noise.load(path)
            del saved["shaped"]["osc"]
            path.write_text(json.dumps(saved))
            with self.assertRaises(plot_noise.PlotError):
                plot_noise.load(path)


if __name__ == "__main__":
    unittest.main()
