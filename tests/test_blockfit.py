"""Shared block fit tests"""

import concurrent.futures
import json
import math
import tempfile
import threading
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from model import blockfit as bench


class FakeCorner:
    name = "tt"
    vdd = 1.2
    temp = 27.0
    vmid = 0.57
    window = (0.25, 0.89)
    preset_step = 0.15


def row(c0=19.44, c1=1.5, d1=0.0):
    return {"c0": c0, "c1": c1, "c2": 0.0, "c3": 0.0, "d1": d1, "d2": 0.0}


class TrimTest(unittest.TestCase):
    def test_nominal_kvco_gives_code_8(self):
        print("controller trim rule: 1.5 GHz/V gives code 8, a steeper oscillator a lower code")
        corner = FakeCorner()
        low, high = bench.chord_counts(row(c1=1.5), 27, 27.0, corner)
        self.assertAlmostEqual((high - low) * 27, 5120, delta=27)
        self.assertEqual(bench.rtl_trim(low, high, 27), 8)
        low, high = bench.chord_counts(row(c1=1.8), 27, 27.0, corner)
        self.assertLess(bench.rtl_trim(low, high, 27), 8)
        low, high = bench.chord_counts(row(c1=1.2), 27, 27.0, corner)
        self.assertGreater(bench.rtl_trim(low, high, 27), 8)

    def test_code_range(self):
        self.assertEqual(bench.rtl_trim(0, 1, 27), 15)
        self.assertEqual(bench.rtl_trim(0, 10000, 27), 0)


class TuningLawTest(unittest.TestCase):
    def test_frequency_and_kvco(self):
        print("model tuning law: slope inside the window, straight past it, drift")
        corner = FakeCorner()
        band = row(c0=19.0, c1=1.5, d1=-3e-5)
        self.assertAlmostEqual(bench.model_ghz(band, 0.7, 27.0, corner), 19.195, places=9)
        self.assertAlmostEqual(bench.model_ghz(band, 1.1, 27.0, corner), 19.795, places=9)
        self.assertAlmostEqual(bench.model_ghz(band, 0.57, 127.0, corner), 19.0 * (1 - 3e-3), places=9)
        self.assertAlmostEqual(bench.model_kvco(band, 0.3, 27.0, corner), 1.5e9, places=3)

    def test_lock_vctrl(self):
        corner = FakeCorner()
        volts = bench.lock_vctrl(row(c0=19.0, c1=1.5), 19.3, 27.0, corner)
        self.assertAlmostEqual(volts, 0.77, places=9)
        with self.assertRaises(bench.BenchError):
            bench.lock_vctrl(row(c0=19.0, c1=1.5), 25.0, 27.0, corner)


class FilterTest(unittest.TestCase):
    @staticmethod
    def admittance(freq, r1, c1, c2):
        s = 2j * math.pi * freq
        y = s * c2 + s * c1 / (1 + s * r1 * c1)
        return [freq, y.real, y.imag]

    def test_known_filter(self):
        print("filter values from its admittance: a 4 kohm, 33 pF, 2.5 pF network")
        rows = [self.admittance(freq, 4e3, 33e-12, 2.5e-12) for freq in (1e3, 1e8)]
        r1, c1, c2 = bench.filter_values(rows)
        self.assertAlmostEqual(r1 / 4e3, 1, delta=1e-3)
        self.assertAlmostEqual(c1 / 33e-12, 1, delta=1e-3)
        self.assertAlmostEqual(c2 / 2.5e-12, 1, delta=3e-3)
        r1, c1, c2 = bench.filter_values(rows[::-1])
        self.assertAlmostEqual(r1 / 4e3, 1, delta=1e-3)

    def test_missing_or_wrong_rows_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.filter_values([self.admittance(1e3, 4e3, 33e-12, 2.5e-12)])
        with self.assertRaises(bench.BenchError):
            bench.filter_values([[1e3, 0.0, -1e-7], [1e8, 2.5e-4, 1.6e-3]])


class SpurPhaseTest(unittest.TestCase):
    def test_deck_drives_the_tank_and_delays_the_reference(self):
        print("sub-sampling phase run: tank driven at the measured amplitude and N x fref, trim code set")
        corner = FakeCorner()
        corner.header, corner.netlist = Path("/corner/header.spice"), Path("/corner/cells.spice")
        text = bench.spur_phase_deck(corner, 0.49, 9, 17.1e-12, "ss_1")
        lines = text.splitlines()
        self.assertEqual(lines[1:3], ['.include "/corner/header.spice"', '.include "/corner/cells.spice"'])
        self.assertIn("btp tank_ps 0 v = v(vcc) + 0.24500*sin(6.283185307*1.944000e+10*time)", lines)
        self.assertIn("btn tank_ns 0 v = v(vcc) - 0.24500*sin(6.283185307*1.944000e+10*time)", lines)
        self.assertIn(".param edge=50p delay=1.710000e-11", lines)
        # code 9 is 1001
        for line in ("vtrim0 trim0 0 1.2", "vtrim1 trim1 0 0.0", "vtrim3 trim3 0 1.2", "vhold hold 0 0",
                     "set num_threads=1", "tran 2p 8.33533e-09 0 2p"):
            self.assertIn(line, lines)
        self.assertTrue(any(line.startswith("wrdata ss_1.txt i(vmeter) v(vs_p)") for line in lines))
        self.assertEqual(text.count(".control"), 1)

    def test_missing_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = [Path(folder) / f"ss_{index}.txt" for index in range(3)]
            with self.assertRaises(bench.BenchError):
                bench.subsampling_gain(paths, 1e-5)
            for path in paths:
                path.write_text("time i(vmeter)\n0 1e-6\n")
            with self.assertRaises(bench.BenchError):
                bench.subsampling_gain(paths, 1e-5)


class SettleTest(unittest.TestCase):
    def test_geometric_limit_either_direction(self):
        print("divider delay: a geometrically settling edge is extrapolated to its limit")
        falling = [20 + 12 * 0.8 ** k for k in range(8)]
        self.assertAlmostEqual(bench.settled(falling), 20.0, places=6)
        rising = [-5 - 3 * 0.5 ** k for k in range(6)]
        self.assertAlmostEqual(bench.settled(rising), -5.0, places=6)

    def test_unsettled_keeps_the_last_value(self):
        self.assertEqual(bench.settled([1.0, 2.0, 1.5, 1.7]), 1.7)
        self.assertEqual(bench.settled([1.0, 2.0, 3.0, 4.0]), 4.0)
        self.assertEqual(bench.settled([3.0, 2.0]), 2.0)


class FitFileTest(unittest.TestCase):
    def test_round_trip_keeps_integer_keys(self):
        print("fitted parameters: saved as JSON and read back with their integer keys")
        fitted = {"channel_bands": {27: 8, 28: 12}, "amp_codes": {27: 4, 28: 3},
                  "amplitude": {8: {27.0: 0.52, -40.0: 0.55}, 12: {27.0: 0.5}},
                  "calibration": {8: {"code": 4}, 12: {"code": 3}}, "kss": 4.6e-7}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "fitted.json"
            bench.save_fit(fitted, path)
            self.assertEqual(bench.load_fit(path), fitted)

    def test_missing_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "fitted.json"
            with self.assertRaises(bench.BenchError):
                bench.load_fit(path)
            path.write_text("{not json")
            with self.assertRaises(bench.BenchError):
                bench.load_fit(path)
            path.write_text('{"channel_bands": {"27": 8}}')
            with self.assertRaises(bench.BenchError):
                bench.load_fit(path)


class OutputTest(unittest.TestCase):
    def test_echoed_rows(self):
        rows = bench.echoed("x\npoint 0 5.1e-11 0.5\npoint 1 5.2e-11 0.49\n", "point", 2)
        self.assertEqual(rows[1], [1.0, 5.2e-11, 0.49])

    def test_missing_or_garbled_rows_fail(self):
        with self.assertRaises(bench.BenchError):
            bench.echoed("point 0 5.1e-11 0.5\n", "point", 2)
        with self.assertRaises(bench.BenchError):
            bench.echoed("point 0 nope 0.5\n", "point", 1)

    def test_corner_needs_environment(self):
        with self.assertRaises(bench.BenchError):
            bench.Corner({"SIGNOFF_CORNER": "tt"})
        with self.assertRaises(bench.BenchError):
            bench.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "1.5",
                          "SIGNOFF_TEMP": "27", "SIGNOFF_LCOIL": "1", "SIGNOFF_HEADER": "/nokit/h",
                          "SIGNOFF_NETLIST": "/nokit/n"})


class DoneLanes:
    def submit(self, priority, function, *args):
        future = concurrent.futures.Future()
        future.set_result(function(*args))
        return future


class BandSearchTest(unittest.TestCase):
    def setUp(self):
        self.asked = []
        self.saved = bench.run_osc

        def fake(folder, corner, name, points, failures):
            self.asked += [point[0] for point in points]
            return [{"band": band, "vctrl": volts, "temp": temp, "code": code, "ghz": 18.4 + 0.2 * band,
                     "amp": 0.5} for band, volts, temp, code in points]
        bench.run_osc = fake

    def tearDown(self):
        bench.run_osc = self.saved

    def test_search_picks_the_nearest_band(self):
        print("band search: binary search from code 8, then the nearest of the result and its neighbours")
        failures = []
        points, bands = bench.band_search(FakeCorner(), Path("."), DoneLanes(), (27, 28), failures)
        self.assertEqual(failures, [])
        # 19.44 GHz lies 0.2 of a step above band 5, 20.16 GHz 0.2 below band 9
        self.assertEqual(bands, {27: 5, 28: 9})
        self.assertEqual(self.asked[0], 8)
        self.assertEqual(len(self.asked), len(set(self.asked)))
        self.assertEqual({point["band"] for point in points}, set(self.asked))

    def test_channel_beyond_the_bank_fails(self):
        print("band search: a channel more than a band step above band 15 is a failure, one inside is not")
        failures = []
        _, bands = bench.band_search(FakeCorner(), Path("."), DoneLanes(), (27, 31), failures)
        # 31 x 720 MHz is 22.32 GHz, 0.92 GHz above band 15 with 0.2 GHz steps
        self.assertEqual(bands[31], 15)
        self.assertEqual(len(failures), 1)
        self.assertIn("channel 31 lies beyond the bank", failures[0])

    def test_dead_band_fails(self):
        bench.run_osc = lambda folder, corner, name, points, failures: []
        with self.assertRaises(bench.BenchError):
            bench.band_search(FakeCorner(), Path("."), DoneLanes(), (27,), [])


class OscPointTest(unittest.TestCase):
    def test_each_point_its_own_transient(self):
        print("oscillator points: codes, vctrl and temperature of each point, timed after it settles")
        corner = FakeCorner()
        corner.header, corner.netlist = Path("/corner/header.spice"), Path("/corner/cells.spice")
        points = [(8, 0.25, 27.0, 3), (13, 0.95, 125.0, 5)]
        text = bench.osc_deck(corner, points)
        self.assertEqual(text.count("tran 0.1p 0.67n 0 1p"), 2)
        # band 13 is 1101 and code 5 is 101
        self.assertIn("option temp = 125\nalter vb0 dc = 1.2\nalter vb1 dc = 0\nalter vb2 dc = 1.2\n"
                      "alter vb3 dc = 1.2\nalter va0 dc = 1.2\nalter va1 dc = 0\nalter va2 dc = 1.2\n"
                      "alter vvc dc = 0.95000", text)
        self.assertIn("alter vb3 dc = 1.2\nalter va0 dc = 1.2\nalter va1 dc = 1.2\nalter va2 dc = 0\n"
                      "alter vvc dc = 0.25000", text)
        self.assertIn("meas tran period trig vd val=0 td=0.3n rise=1 targ vd val=0 td=0.3n rise=6", text)
        self.assertEqual([line.split()[2] for line in text.splitlines() if line.startswith("echo point")],
                         ["0", "1"])


class LanesTest(unittest.TestCase):
    def test_urgent_first_and_errors_returned(self):
        print("lanes: one lane runs the most urgent queued run first, errors come back")
        gate = threading.Event()
        done = []
        lanes = bench.Lanes(1)
        try:
            first = lanes.submit(5, gate.wait)
            late = lanes.submit(9, done.append, "late")
            soon = lanes.submit(1, done.append, "soon")
            broken = lanes.submit(3, int, "x")
            gate.set()
            for job in (first, late, soon):
                job.result(timeout=10)
            with self.assertRaises(ValueError):
                broken.result(timeout=10)
            self.assertEqual(done, ["soon", "late"])
        finally:
            lanes.close()

    def test_cancel_drops_queued_runs(self):
        gate = threading.Event()
        lanes = bench.Lanes(1)
        running = lanes.submit(0, gate.wait)
        queued = lanes.submit(1, int, "1")
        threading.Timer(0.2, gate.set).start()
        lanes.close(cancel=True)
        self.assertTrue(queued.cancelled())
        self.assertTrue(running.done())


class GuessTest(unittest.TestCase):
    """A failed operating point reruns once with the bias guess toggled."""

    def run_with(self, text, errors):
        calls = []

        def run_once(folder, name, deck, tolerate):
            calls.append(deck)
            if errors:
                raise bench.BenchError(errors.pop(0))
            return "done"

        with mock.patch.object(bench, "run_once", side_effect=run_once):
            return bench.run_deck(Path("."), "deck", text), calls

    def test_guess_taken_out_or_put_in(self):
        print("operating point: a failed deck reruns without the guess, or with it where it had none")
        failed = f"deck: {bench.OP_FAILED}"
        _, calls = self.run_with(f"title\n{bench.BIAS_GUESS}\n", [failed])
        self.assertEqual([bench.BIAS_GUESS in deck for deck in calls], [True, False])
        self.assertIn(bench.NO_GUESS, calls[1])
        _, calls = self.run_with(f"title\n{bench.NO_GUESS}\n", [failed])
        self.assertEqual([bench.BIAS_GUESS in deck for deck in calls], [False, True])

    def test_other_errors_and_second_failures_raise(self):
        with self.assertRaises(bench.BenchError):
            self.run_with(f"title\n{bench.BIAS_GUESS}\n", ["ngspice failed in deck"])
        failed = f"deck: {bench.OP_FAILED}"
        with self.assertRaises(bench.BenchError):
            self.run_with(f"title\n{bench.NO_GUESS}\n", [failed, failed])
        with self.assertRaises(bench.BenchError):
            self.run_with("title without the cell\n", [failed])


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    Path(path).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                          for row in rows) + "\n")


class StepFitTest(unittest.TestCase):
    def synthetic(self, settled, slow, ratio, lag, cycles=14):
        fast, slow_part = bench.step_shares(cycles, ratio, lag)
        return settled * ((1 - slow) * fast + slow * slow_part)

    def test_known_steps_recovered(self):
        print("pump step fit: settled charge, slow share, ratio and delay of known steps")
        for slow, ratio, lag in ((1.0, 0.68, 0.48), (0.3, 0.8, 0.2), (0.6, 0.5, 0.9)):
            charges = self.synthetic(1e-16, slow, ratio, lag)
            settled, share, found, delay = bench.step_fit(charges)
            self.assertAlmostEqual(settled / 1e-16, 1, delta=0.01)
            self.assertAlmostEqual(share, slow, delta=0.02)
            self.assertAlmostEqual(found, ratio, delta=0.011)
            self.assertAlmostEqual(delay, lag, delta=0.021)

    def test_slower_step_reads_a_larger_ratio(self):
        quick = bench.step_fit(self.synthetic(1e-16, 1.0, 0.5, 0.3))[2]
        slow = bench.step_fit(self.synthetic(1e-16, 1.0, 0.8, 0.3))[2]
        self.assertLess(quick, slow)

    def test_short_or_garbled_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.step_fit([1.0, 2.0, 3.0])
        with self.assertRaises(bench.BenchError):
            bench.step_fit([1.0, 2.0, float("nan"), 3.0, 3.0, 3.0])
        with self.assertRaises(bench.BenchError):
            bench.step_fit([0.0] * 10)


class PumpResponseTest(unittest.TestCase):
    """Two synthetic runs: sampling edges at 0.826 of each cycle, a held step of +-15 mV
    and a pump current gated by pulse (0.4 of a cycle from each edge), lagged and then
    passed through one pole, as the model delivers it."""

    def runs(self, folder, gain=5e-6, ratio=0.7, lag=0.3, falls_at=0.826):
        tref = 1 / 720e6
        time_axis = np.linspace(0, (bench.PUMP_SETTLE_CYCLES + bench.PUMP_CYCLES + 0.9) * tref, 40001)
        first = (bench.PUMP_SETTLE_CYCLES + falls_at) * tref
        phase = (time_axis / tref) % 1
        samp = np.where((phase > falls_at - 0.6) & (phase < falls_at), 1.2, 0.0)
        pulse = 1.2 - samp
        drive = np.where((time_axis > first) & (pulse > 0.6), 1 / 0.4, 0.0)
        lagged, response = np.zeros_like(time_axis), np.zeros_like(time_axis)
        pole = math.log(1 / ratio) / tref
        for k in range(1, time_axis.size):
            dt = time_axis[k] - time_axis[k - 1]
            lagged[k] = drive[k] + (lagged[k - 1] - drive[k]) * math.exp(-dt / (lag * tref))
            response[k] = lagged[k] + (response[k - 1] - lagged[k]) * math.exp(-pole * dt)
        paths = []
        for sign in (1, -1):
            held = np.where(time_axis > first, sign * 0.015, 0.0)
            current = 1e-9 - sign * gain * 0.015 * response
            path = Path(folder) / f"pump_{sign}.txt"
            write_columns(path, {"time": time_axis, "i(vmeter)": current, "v(vs_p)": 0.3 + held / 2,
                                 "v(vs_n)": 0.3 - held / 2, "v(samp)": samp, "v(pulse)": pulse,
                                 "v(ref_in)": samp})
            paths.append(path)
        return paths

    def test_gain_ratio_and_delay(self):
        print("pump step: 5 uA/V settled, ratio 0.7 a cycle, lag 0.3 of a cycle, from the odd part")
        with tempfile.TemporaryDirectory() as folder:
            result = bench.pump_response(*self.runs(folder), 1.2)
        self.assertAlmostEqual(result["pump_gain"] / 5e-6, 1, delta=0.03)
        self.assertAlmostEqual(result["pump_ratio"], 0.7, delta=0.021)
        self.assertAlmostEqual(result["pump_delay"] * 720e6, 0.3, delta=0.04)
        self.assertAlmostEqual(result["pump_gate"], 0.4, delta=0.01)
        self.assertGreater(result["pump_slow"], 0.95)

    def test_later_pump_reads_a_longer_lag(self):
        with tempfile.TemporaryDirectory() as folder:
            early = bench.pump_response(*self.runs(folder, lag=0.2), 1.2)["pump_delay"]
            late = bench.pump_response(*self.runs(folder, lag=0.9), 1.2)["pump_delay"]
        self.assertAlmostEqual(late * 720e6, 0.9, delta=0.05)
        self.assertLess(early, late)

    def test_runs_in_the_wrong_order_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            up, down = self.runs(folder)
            with self.assertRaises(bench.BenchError):
                bench.pump_response(down, up, 1.2)

    def test_late_sampling_edge_or_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.BenchError):
                bench.pump_response(*self.runs(folder, falls_at=0.5), 1.2)
            up, down = self.runs(folder)
            Path(down).write_text("time i(vmeter)\n0 0\n1e-9 0\n")
            with self.assertRaises(bench.BenchError):
                bench.pump_response(up, down, 1.2)


class PresetsTest(unittest.TestCase):
    GOOD = {"generator": "scripts/presets.py", "tt 27": {"band": 7, "amp": 1, "trim": 8, "vctrl": 0.62}}

    def read(self, table):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "presets.json"
            path.write_text(json.dumps(table) if isinstance(table, dict) else table)
            return bench.read_presets(path)

    def test_entries_by_corner_and_channel(self):
        print("presets: read by corner and channel, the generator line left out")
        presets = self.read(self.GOOD)
        self.assertEqual(bench.preset_for(presets, "tt", 27)["band"], 7)
        with self.assertRaises(bench.BenchError):
            bench.preset_for(presets, "tt", 28)

    def test_missing_field_generator_or_garbled_file_fails(self):
        with self.assertRaises(bench.BenchError):
            self.read({"generator": "x", "tt 27": {"band": 7, "amp": 1, "vctrl": 0.6}})
        with self.assertRaises(bench.BenchError):
            self.read({"tt 27": self.GOOD["tt 27"]})
        with self.assertRaises(bench.BenchError):
            self.read({"generator": "x", "tt": self.GOOD["tt 27"]})
        with self.assertRaises(bench.BenchError):
            self.read("{ not json")
        with self.assertRaises(bench.BenchError):
            bench.read_presets(Path("/nonexistent/presets.json"))


class ControllerTrimTest(unittest.TestCase):
    def test_nominal_and_steeper_slopes(self):
        print("controller trim about the new window middle: 1.5 GHz/V gives code 8, steeper a lower code")
        self.assertEqual(bench.controller_trim(1.5e9, 0.62, 27), 8)
        self.assertLess(bench.controller_trim(1.7e9, 0.62, 27), 8)
        self.assertGreater(bench.controller_trim(1.3e9, 0.62, 27), 8)


class LeakTest(unittest.TestCase):
    def test_worst_point_either_order(self):
        print("held leakage: the largest magnitude over the window, signed, in either order")
        rows = [[0.25, 1e-10, 2e-11], [0.57, -3e-10, 1e-11], [0.89, 2e-10, 5e-11]]
        self.assertEqual(bench.leak_values(rows), (-3e-10, 1e-11, 0.57))
        self.assertEqual(bench.leak_values(rows[::-1]), (-3e-10, 1e-11, 0.57))

    def test_sweep_short_of_the_window_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.leak_values([[0.25, 1e-10, 0.0], [0.6, 1e-10, 0.0]])


class LoadTest(unittest.TestCase):
    def test_loads_read_and_nearest_taken(self):
        print("load on vctrl: each point read, the nearest temperature and voltage taken")
        points = [(7, 1, 0.25, -40.0), (7, 1, 0.89, 125.0)]
        loads = bench.vctrl_loads("vctrlload 0 3.1e-13\nvctrlload 1 3.4e-13\n", points)
        fitted = {"vctrl_loads": loads}
        self.assertEqual(bench.load_at(fitted, 7, -40.0, 0.3), 3.1e-13)
        self.assertEqual(bench.load_at(fitted, 7, 125.0, 0.8), 3.4e-13)
        with self.assertRaises(bench.BenchError):
            bench.load_at(fitted, 8, 27.0, 0.5)

    def test_missing_or_unphysical_load_fails(self):
        points = [(7, 1, 0.25, -40.0), (7, 1, 0.89, 125.0)]
        with self.assertRaises(bench.BenchError):
            bench.vctrl_loads("vctrlload 0 3.1e-13\n", points)
        with self.assertRaises(bench.BenchError):
            bench.vctrl_loads("vctrlload 0 3.1e-13\nvctrlload 1 -2e-13\n", points)



class SettleAmplitudeTest(unittest.TestCase):
    def test_reads_scaled_to_the_settled_amplitude(self):
        print("amplitude: short reads scaled by the settled amplitude at mid-window, neighbours too")
        corner = FakeCorner()
        points = [{"band": 7, "code": 1, "temp": 27.0, "vctrl": 0.42, "amp": 0.50},
                  {"band": 7, "code": 1, "temp": 27.0, "vctrl": 0.72, "amp": 0.56},
                  {"band": 7, "code": 1, "temp": 125.0, "vctrl": 0.25, "amp": 0.60},
                  {"band": 8, "code": 1, "temp": 27.0, "vctrl": 0.57, "amp": 0.52}]
        fitted = {"points": [dict(point) for point in points]}
        bench.settle_amplitudes(fitted, corner, {27: 7}, {27: 1}, {27: 0.477}, log=lambda *a, **k: None)
        factor = 0.477 / 0.53
        self.assertAlmostEqual(fitted["amplitude_factors"][7], factor)
        for before, after in zip(points, fitted["points"]):
            self.assertAlmostEqual(after["amp"], before["amp"] * factor)
            self.assertEqual(after["amp_short"], before["amp"])

    def test_no_settled_amplitude_leaves_the_reads(self):
        fitted = {"points": [{"band": 7, "code": 1, "temp": 27.0, "vctrl": 0.57, "amp": 0.5}]}
        bench.settle_amplitudes(fitted, FakeCorner(), {27: 7}, {27: 1}, {27: None}, log=lambda *a, **k: None)
        self.assertEqual(fitted["points"][0]["amp"], 0.5)
        self.assertNotIn("amplitude_factors", fitted)


class ParamsTest(unittest.TestCase):
    @staticmethod
    def fitted():
        return {"channel_bands": {27: 7}, "amp_codes": {27: 1}, "amplitude": {7: {27.0: 0.5}},
                "kss": 0.75e-6, "kss_amplitude": 0.5, "iclip": 2e-6, "tp_share": 0.45,
                "pulser_delay": 4.5e-10, "pump_slow": 0.9, "pump_ratio": 0.7, "pump_delay": 1.4e-9,
                "r1": 3.9e3, "c1": 34e-12, "c2": 1.0e-12, "vctrl_load": 0.3e-12}

    def test_amplitude_sets_kss_and_load_joins_c2(self):
        print("model parameters: Kss follows the amplitude given, C2 takes the load on vctrl")
        params = bench.model_params(self.fitted(), FakeCorner(), 27, amplitude=0.45)
        self.assertAlmostEqual(params["kss"], 0.75e-6 * 0.9, delta=1e-15)
        self.assertAlmostEqual(params["amp_cal"], 0.45)
        self.assertAlmostEqual(params["c2"], 1.3e-12, delta=1e-18)
        self.assertEqual((params["vmid"], params["window_low"], params["window_high"]), (0.57, 0.25, 0.89))

    def test_unmeasured_paths_keep_the_template(self):
        params = bench.model_params(self.fitted(), FakeCorner(), 27)
        self.assertEqual(params["iup"], bench.loop_model.template_defaults()["iup"])
        fitted = dict(self.fitted(), iup=4e-5)
        self.assertEqual(bench.model_params(fitted, FakeCorner(), 27)["iup"], 4e-5)
        with self.assertRaises(KeyError):
            bench.model_params({key: value for key, value in self.fitted().items() if key != "pump_slow"},
                               FakeCorner(), 27)


class BiasGuessTest(unittest.TestCase):
    def test_guess_follows_the_temperature(self):
        print("guessing the bias cell at 27 and 125 C")
        self.assertIn("v(xbias.va)=0.705", bench.bias_guess(27))
        self.assertIn("v(xbias.va)=0.589", bench.bias_guess(125))
        self.assertIn("v(xbias.vb)=0.784", bench.bias_guess(-40))

    def test_deck_temperature(self):
        self.assertEqual(bench.deck_temperature("title\n.temp 125.0\nv1 a 0 1\n"), 125.0)
        self.assertEqual(bench.deck_temperature("title\n.temp -40\n"), -40.0)
        self.assertIsNone(bench.deck_temperature("title\n* .temp 125\n"))

    def test_third_try_at_the_deck_temperature(self):
        print("running a deck whose operating point fails twice")
        texts = []

        def fake(folder, name, text, tolerate, prefix=()):
            texts.append(text)
            if len(texts) < 3:
                raise bench.BenchError(bench.OP_FAILED)
            return "done"

        deck = f"title\n.temp 125.0\n{bench.BIAS_GUESS}\n.end\n"
        with mock.patch.object(bench, "run_once", side_effect=fake):
            self.assertEqual(bench.run_deck("/tmp", "divider", deck), "done")
        self.assertIn(bench.NO_GUESS, texts[1])
        self.assertIn(bench.bias_guess(125), texts[2])

    def test_no_temperature_fails(self):
        def fake(folder, name, text, tolerate, prefix=()):
            raise bench.BenchError(bench.OP_FAILED)

        with mock.patch.object(bench, "run_once", side_effect=fake):
            with self.assertRaises(bench.BenchError):
                bench.run_deck("/tmp", "divider", f"title\n{bench.BIAS_GUESS}\n.end\n")


if __name__ == "__main__":
    unittest.main()
