"""Lock plot trace tests"""

import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from scripts.plot_lock import lock_trace, run_record
from scripts.waveform import WaveformError

FREF = 720e6
NRATIO = 27


def run(lag):
    time = np.arange(0, 30e-9, 1e-12)
    phase = 2 * np.pi * NRATIO * FREF * (time - lag(time))
    return {
        "time": time,
        "v(ref_in)": 0.6 + 0.6 * np.clip(8 * np.sin(2 * np.pi * FREF * time + 0.2), -1, 1),
        "v(tank_p)": 1.5 + 0.25 * np.sin(phase),
        "v(tank_n)": 1.5 - 0.25 * np.sin(phase),
        "v(vctrl)": np.full_like(time, 0.6),
    }


class TraceTest(unittest.TestCase):
    def test_decaying_lag_reads_against_the_end(self):
        print("tracing a lag that decays from 4 ps")
        data = run(lambda t: 4e-12 * np.exp(-t / 5e-9))
        edges, errors = lock_trace(data, NRATIO, 1.2, 2e-9)
        self.assertGreater(edges[0], 2e-9)
        self.assertAlmostEqual(errors[0] * 1e12, 4 * np.exp(-edges[0] / 5e-9), delta=0.05)
        self.assertAlmostEqual(errors[-1], 0.0)

    def test_lead_reads_negative(self):
        data = run(lambda t: -4e-12 * np.exp(-t / 5e-9))
        _, errors = lock_trace(data, NRATIO, 1.2, 2e-9)
        self.assertLess(errors[0], -1e-12)

    def test_missing_vector_fails(self):
        data = run(lambda t: 0 * t)
        del data["v(vctrl)"]
        with self.assertRaises(WaveformError):
            lock_trace(data, NRATIO, 1.2, 0.0)

    def test_start_past_the_run_fails(self):
        with self.assertRaises(WaveformError):
            lock_trace(run(lambda t: 0 * t), NRATIO, 1.2, 40e-9)


if __name__ == "__main__":
    unittest.main()


class RecordTest(unittest.TestCase):
    def test_close_and_settled_window(self):
        print("reading the settling run's close and first settled window")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "settle.close.json").write_text(json.dumps({"close": 30.61e-9, "lock_delay": 0}))
            (Path(folder) / "settle.check.json").write_text(json.dumps(
                [{"settled_edge": None}, {"settled_edge": 142}, {"settled_edge": 150}]))
            close, settled = run_record(Path(folder) / "settle")
        self.assertAlmostEqual(close, 30.61)
        self.assertEqual(settled, 142)

    def test_run_that_never_settled(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "whole.close.json").write_text(json.dumps({"close": 20e-9}))
            (Path(folder) / "whole.check.json").write_text(json.dumps([{"settled_edge": None}]))
            self.assertIsNone(run_record(Path(folder) / "whole")[1])

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(WaveformError):
                run_record(Path(folder) / "settle")
            (Path(folder) / "settle.close.json").write_text("{\"close\": \"soon\"}")
            (Path(folder) / "settle.check.json").write_text("[]")
            with self.assertRaises(WaveformError):
                run_record(Path(folder) / "settle")
