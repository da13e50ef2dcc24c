"""Budget bench tests"""

import concurrent.futures
import unittest
from pathlib import Path
from unittest import mock

from scripts import budget_bench as bench


class FakeCorner:
    name = "tt"
    vdd = 1.2
    temp = 27.0
    vmid = 0.57
    window = (0.25, 0.89)
    preset_step = 0.15
    header = Path("/corner/header.spice")
    netlist = Path("/corner/cells.spice")


def points(band, kvco_cold, kvco_hot, amplitude=0.5):
    """Straight tuning lines through 19.44 GHz at mid-window, at the cold and hot ends and 27 C."""
    rows = []
    for temp, kvco in ((-40.0, kvco_cold), (125.0, kvco_hot), (27.0, 1.5)):
        for volts in (0.25, 0.42, 0.72, 0.89):
            rows.append({"band": band, "temp": temp, "vctrl": volts, "code": 1, "amp": amplitude,
                         "ghz": 19.44 + kvco * (volts - 0.57)})
    return rows


def fitted(kvco_cold=1.5, kvco_hot=1.5):
    from model import blockfit
    rows = points(7, kvco_cold, kvco_hot) + points(10, kvco_cold, kvco_hot)
    return {"channel_bands": {27: 7, 28: 10}, "points": rows, "curves": blockfit.curves(rows),
            "kss": 0.75e-6, "kss_amplitude": 0.5, "trim_gains": [(17 + code) / 25 for code in range(16)],
            "r1": 3.9e3, "c1": 34e-12, "c2": 1.3e-12, "pump_delay": 0.0, "pump_slow": 0.0,
            "pump_ratio": 0.5, "vctrl_loads": [[7, 27.0, 0.6, 3e-13], [10, 27.0, 0.6, 3e-13]]}


class CaseTest(unittest.TestCase):
    def test_every_case_counted_with_its_gains(self):
        print("budget cases: channels, trim temperatures, both temperature ends and window ends")
        rows = bench.cases(fitted(), FakeCorner())
        self.assertEqual(len(rows), 2 * 3 * 2 * 2)
        for label, kss, kvco, c2 in rows:
            self.assertAlmostEqual(kvco, 1.5e9, delta=1e6)
            self.assertAlmostEqual(c2, 1.6e-12, delta=1e-16)
        # N = 27 at 1.5 GHz/V counts a chord of about 5120 over 4 W, which is code 8
        self.assertTrue(all("trim 8" in label for label, *_ in rows if label.startswith("N 27")))
        self.assertAlmostEqual(rows[0][1], 0.75e-6, delta=1e-12)

    def test_steeper_cold_end_gets_a_lower_trim(self):
        rows = bench.cases(fitted(kvco_cold=1.8), FakeCorner())
        cold = [label for label, *_ in rows if "set at -40 C" in label and label.startswith("N 27")]
        self.assertTrue(cold and all("trim 8" not in label for label in cold))

    def test_plan_loop_and_short_r1(self):
        print("budget figures: 0.75 uA/rad, 1.5 GHz/V and R1 3.9 kohm give 3 to 6 MHz; R1 a third falls under 3")
        results = bench.figures(fitted(), bench.cases(fitted(), FakeCorner()))
        self.assertTrue(all(3 < bandwidth < 6 for _, bandwidth, *_ in results))
        short = dict(fitted(), r1=3.9e3 / 3)
        results = bench.figures(short, bench.cases(short, FakeCorner()))
        self.assertTrue(all(bandwidth < 3 for _, bandwidth, *_ in results))

    def test_spread_either_order(self):
        rows = [("a", 4.0, 60.0, 1e-6, 1e9, 0.0), ("b", 5.0, 58.0, 1e-6, 2e9, 0.0), ("c", 3.0, 62.0, 0.5e-6, 1e9, 0.0)]
        self.assertEqual([row[0] for row in bench.spread(rows)], ["c", "b"])
        self.assertEqual([row[0] for row in bench.spread(rows[::-1])], ["c", "b"])

    def test_missing_point_or_falling_curve_fails(self):
        data = fitted()
        data["points"] = [point for point in data["points"] if not (point["temp"] == -40.0 and point["vctrl"] == 0.25)]
        with self.assertRaises(bench.BenchError):
            bench.cases(data, FakeCorner())
        with self.assertRaises(bench.BenchError):
            bench.cases(fitted(kvco_hot=-1.0), FakeCorner())


class DoneLanes:
    def submit(self, priority, function, *args):
        future = concurrent.futures.Future()
        future.set_result(function(*args))
        return future


class CheckTest(unittest.TestCase):
    def fake_osc(self, step_ghz, offset_ghz=0.0, runs=None):
        def run(folder, corner, name, points, failures):
            if runs is not None:
                runs.append(name)
            return [{"band": band, "vctrl": volts, "temp": temp, "code": code, "amp": 0.5,
                     "ghz": 19.44 + offset_ghz + step_ghz * (band - 7)} for band, volts, temp, code in points]
        return run

    def test_band_holds_or_not(self):
        print("band check: the preset band stands when it is the nearest of its neighbours")
        preset = {"band": 7, "amp": 1, "trim": 8, "vctrl": 0.6}
        runs = []
        with mock.patch.object(bench.blockfit, "run_osc", self.fake_osc(0.19, runs=runs)):
            self.assertIsNone(bench.band_check(Path("."), FakeCorner(), 27, preset, []))
            self.assertEqual(runs, ["check_band27"])
            message = bench.band_check(Path("."), FakeCorner(), 27, dict(preset, band=8), [])
        self.assertIn("preset band 8 no longer holds", message)
        self.assertIn("picks band 7", message)

    def test_neighbours_run_when_the_band_lies_off_the_channel(self):
        print("band check: a band 80 MHz off the channel is judged against its neighbours, either side")
        preset = {"band": 7, "amp": 1, "trim": 8, "vctrl": 0.6}
        for offset in (0.08, -0.08):
            runs = []
            with mock.patch.object(bench.blockfit, "run_osc", self.fake_osc(0.19, offset, runs)):
                self.assertIsNone(bench.band_check(Path("."), FakeCorner(), 27, preset, []))
            self.assertEqual(runs, ["check_band27", "check_band27_neighbours"])
        with mock.patch.object(bench.blockfit, "run_osc", self.fake_osc(0.15, 0.1)):
            self.assertIn("picks band 6", bench.band_check(Path("."), FakeCorner(), 27, preset, []))

    def test_dead_neighbour_fails(self):
        preset = {"band": 7, "amp": 1, "trim": 8, "vctrl": 0.6}
        with mock.patch.object(bench.blockfit, "run_osc", lambda *args: []):
            self.assertIn("did not oscillate", bench.band_check(Path("."), FakeCorner(), 27, preset, []))

    def test_amplitude_levels(self):
        print("amplitude check: low below the preset code and high at it, either stale case fails")
        preset = {"band": 7, "amp": 2, "trim": 8, "vctrl": 0.6}
        cases = {"ampcheck 1 0.45 -0.01\nampcheck 2 0.50 0.02\n": None,
                 "ampcheck 1 0.45 0.01\nampcheck 2 0.50 0.02\n": "no longer holds",
                 "ampcheck 1 0.45 -0.01\nampcheck 2 0.50 -0.02\n": "no longer holds"}
        for output, expected in cases.items():
            with mock.patch.object(bench.blockfit, "run_deck", lambda *args, **keywords: output):
                message = bench.amplitude_check(Path("."), FakeCorner(), 27, preset)
            if expected is None:
                self.assertIsNone(message)
            else:
                self.assertIn(expected, message)

    def test_amplitude_output_missing_or_garbled_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.amplitude_levels("ampcheck 2 0.50 0.02\n", [1, 2])
        with self.assertRaises(bench.BenchError):
            bench.amplitude_levels("ampcheck 1 -1 0.02\nampcheck 2 0.5 0.02\n", [1, 2])

    def test_trim_check(self):
        data = fitted()
        self.assertIsNone(bench.trim_check(data, FakeCorner(), 27, {"trim": 8}))
        self.assertIn("no longer holds", bench.trim_check(data, FakeCorner(), 27, {"trim": 9}))


if __name__ == "__main__":
    unittest.main()
