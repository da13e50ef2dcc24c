"""Presets generator tests"""

import json
import tempfile
import unittest
from pathlib import Path

from scripts import presets


class FakeCorner:
    name = "tt"
    temp = 27.0
    vmid = 0.57
    window = (0.25, 0.89)
    preset_step = 0.15


def point(band, volts, ghz, code=1, temp=27.0):
    return {"band": band, "vctrl": volts, "ghz": ghz, "code": code, "temp": temp, "amp": 0.5}


class EntryTest(unittest.TestCase):
    def fitted(self):
        return {"channel_bands": {27: 7}, "amp_codes": {27: 1},
                "calibration": {7: {"amp_v": 0.507}},
                "points": [point(7, 0.57, 19.3, code=4), point(7, 0.42, 19.215), point(7, 0.72, 19.665)]}

    def test_trim_and_fields_from_the_chord(self):
        print("presets: trim from the two chord counts, lock vctrl and the fields the benches read")
        entries = presets.entries(self.fitted(), FakeCorner(), {27: 0.6213})
        entry = entries["tt 27"]
        self.assertEqual((entry["band"], entry["amp"], entry["vctrl"]), (7, 1, 0.6213))
        self.assertAlmostEqual(entry["kvco_ghz_v"], 1.5, places=6)
        # 1.5 GHz/V over 0.3 V at 27 x 720 MHz is about 5120 counts of chord, code 8
        self.assertEqual(entry["trim"], 8)

    def test_missing_chord_point_fails(self):
        fitted = self.fitted()
        fitted["points"] = fitted["points"][:2]
        with self.assertRaises(presets.BenchError):
            presets.entries(fitted, FakeCorner(), {27: 0.62})

    def test_lock_estimate(self):
        volts, slope = presets.lock_estimate([0.42, 0.72], [19.215, 19.665], 19.44)
        self.assertAlmostEqual(volts, 0.57, places=9)
        self.assertAlmostEqual(slope, 1.5, places=9)
        with self.assertRaises(presets.BenchError):
            presets.lock_estimate([0.42, 0.72], [19.665, 19.215], 19.44)

    def test_write_keeps_other_corners(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "presets.json"
            path.write_text(json.dumps({"generator": "old", "slow 27": {"band": 11}}))
            presets.write(path, {"tt 27": {"band": 7}})
            table = json.loads(path.read_text())
        self.assertEqual(list(table), ["generator", "slow 27", "tt 27"])
        self.assertEqual(table["generator"], presets.GENERATOR)


if __name__ == "__main__":
    unittest.main()
