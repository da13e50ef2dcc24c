"""Model bench tests"""

import math
import shutil
import tempfile
import unittest
from pathlib import Path

from scripts import model_bench as bench


class FakeCorner:
    name = "tt"
    vdd = 1.2
    temp = 27.0
    vmid = 0.57
    window = (0.25, 0.89)
    preset_step = 0.15


def row(c0=19.44, c1=1.5, d1=0.0):
    return {"c0": c0, "c1": c1, "c2": 0.0, "c3": 0.0, "d1": d1, "d2": 0.0}


class ResidualTest(unittest.TestCase):
    def fitted(self, d1):
        tuning = [row(c0=18.0 + 0.2 * band, d1=d1) for band in range(16)]
        return {"tuning": tuning, "channel_bands": {27: 7}}

    def test_side_follows_drift(self):
        print("worst residual on the side the drift uses up, both drift signs")
        corner = FakeCorner()
        _, high, shift, residual = bench.residual_start(self.fitted(-3e-5), corner, 27, -40.0, 125.0)
        self.assertGreater(high, corner.vmid)
        self.assertAlmostEqual(residual, 100 + 2 * 27 * 720 / 2048, delta=0.5)
        _, low, _, _ = bench.residual_start(self.fitted(3e-5), corner, 27, -40.0, 125.0)
        self.assertLess(low, corner.vmid)
        _, low, _, _ = bench.residual_start(self.fitted(-3e-5), corner, 27, 125.0, -40.0)
        self.assertLess(low, corner.vmid)
        self.assertTrue(math.isfinite(shift))


class TraceTest(unittest.TestCase):
    def parse(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "trace.txt"
            path.write_text(text)
            return bench.ramp_trace(path, 60e-6)

    def test_switches_and_losses(self):
        print("reading band switches and losses of lock from a controller trace")
        text = ("reset 44.4\ncodes 100.0 7 4 8 11\nflags 50000.0 1 0 1 0\n"
                "codes 80000.0 8 4 8 11\nflags 90000.0 0 0 0 0\nflags 95000.0 1 0 1 0\n"
                "codes 120000.0 7 4 8 11\n")
        self.assertEqual(self.parse(text), (2, True, 1))

    def test_not_locked_at_start(self):
        text = "codes 100.0 7 4 8 11\nflags 70000.0 1 0 1 0\n"
        self.assertEqual(self.parse(text), (0, False, 0))

    def test_garbled_line_fails(self):
        with self.assertRaises(bench.BenchError):
            self.parse("codes 100.0 7 four 8 11\n")
        with self.assertRaises(bench.BenchError):
            self.parse("flags 100.0 1\n")

    def test_no_codes_fails(self):
        with self.assertRaises(bench.BenchError):
            self.parse("reset 44.4\n")


class RelockTraceTest(unittest.TestCase):
    TRACE = """reset 44.4
write 100.0 1 11
write 60010.0 0 2
write 160005.556 0 0
flags 30000.0 1 0 1 0
flags 60020.0 0 0 1 1
flags 160400.0 1 0 1 0
"""

    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ctrl_trace.txt"
            path.write_text(text)
            return bench.relock_trace(path, 160e-6)

    def test_relock_from_the_wake_edge(self):
        print("relock: time from the clk90 edge that takes the wake to locked")
        locked, relock = self.read(self.TRACE)
        self.assertTrue(locked)
        self.assertAlmostEqual(relock * 1e9, 160400.0 - (160005.556 - 5.5556), places=2)

    def test_no_relock_or_no_lock_before(self):
        locked, relock = self.read(self.TRACE.replace("flags 160400.0 1 0 1 0\n", ""))
        self.assertIsNone(relock)
        locked, _ = self.read(self.TRACE.replace("flags 30000.0 1 0 1 0\n", ""))
        self.assertFalse(locked)

    def test_missing_or_garbled_trace_fails(self):
        with self.assertRaises(bench.BenchError):
            self.read(self.TRACE.replace("write 160005.556 0 0\n", ""))
        with self.assertRaises(bench.BenchError):
            self.read(self.TRACE.replace("write 60010.0 0 2\n", ""))
        with self.assertRaises(bench.BenchError):
            self.read(self.TRACE + "flags 170000.0 1\n")
        with self.assertRaises(bench.BenchError):
            bench.relock_trace(Path("/nonexistent/ctrl_trace.txt"), 160e-6)


LIMITS = """
[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "slow"
temp = 125
"""


class RelockRerunTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.limits = self.folder / "limits.toml"
        self.limits.write_text(LIMITS)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def corner(self, name, temp):
        corner = FakeCorner()
        corner.name, corner.temp = name, temp
        return corner

    def test_rerun_at_125_c_or_in_its_folder(self):
        print("relock rerun: 125 C away from the corner's own temperature, or the slow corner's own rerun folder")
        self.assertTrue(bench.relock_rerun(self.corner("tt", 125.0), self.folder / "tt_temp_125", self.limits))
        self.assertFalse(bench.relock_rerun(self.corner("tt", 27.0), self.folder / "tt", self.limits))
        self.assertFalse(bench.relock_rerun(self.corner("slow", 125.0), self.folder / "slow", self.limits))
        self.assertTrue(bench.relock_rerun(self.corner("slow", 125.0), self.folder / "slow_temp_125", self.limits))
        self.assertTrue(bench.relock_rerun(self.corner("slow", 125.0), self.folder / "slow_temp_125.0", self.limits))
        self.assertFalse(bench.relock_rerun(self.corner("slow", 125.0), self.folder / "slow_temp_1250", self.limits))

    def test_unknown_corner_or_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.own_temperature("nokit", self.limits)
        with self.assertRaises(bench.BenchError):
            bench.own_temperature("tt", self.folder / "missing.toml")
        self.limits.write_text("[[corner]]\nname = \"tt\"\n")
        with self.assertRaises(bench.BenchError):
            bench.own_temperature("tt", self.limits)


if __name__ == "__main__":
    unittest.main()
