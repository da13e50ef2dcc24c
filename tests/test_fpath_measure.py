"""Frequency path sign measurement tests"""

import io
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

from scripts import fpath_measure

PERIOD = 1 / 720e6
NRATIO = 27
VDD = 1.2
WIDTH = 130e-12
STEP = 50e-6 * WIDTH / 35.5e-12
DRIFT = -0.2e-3 / 1e-9

# div_out edges 3 and 11 open the early and late windows, edge 8 starts the late phase
OPENERS = {"early": 3, "late": 11}
LATE_FROM = 8


def square(t, edges, high):
    """Clock of 30 ps edges rising at each edge time, high for the given time."""
    points = []
    for edge in edges:
        points += [(edge - 15e-12, 0.0), (edge + 15e-12, VDD),
                   (edge + high - 15e-12, VDD), (edge + high + 15e-12, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=0.0)


def run(early_skew=-200e-12, late_skew=200e-12, pump_signs=None, frequency_errors=(0.0, 0.0),
        slip_at=None, late_stretch=0.0, releases=2, unsettled=(0.0, 0.0)):
    """One ideal run of two pump windows: ref placed so that div_out trails it by the
    window's skew, a pump pulse of WIDTH at each div_out edge in a window, vctrl stepping
    by STEP a pulse on a common drift, and nz below vctrl by unsettled in each phase."""
    signs = pump_signs or (np.sign(early_skew), np.sign(late_skew))
    dividers = 1.2e-9 + PERIOD * np.arange(18)
    skews = np.where(np.arange(dividers.size) < LATE_FROM, early_skew, late_skew)
    references = dividers - skews
    if slip_at is not None:
        dividers[slip_at:] += PERIOD / NRATIO
    spans = []
    for side in ("early", "late")[:releases]:
        release = dividers[OPENERS[side]] + 0.7e-9
        end = release + 4 * PERIOD + (late_stretch if side == "late" else 0.0)
        spans.append((release, end))
    stop = dividers[-1] + 0.2e-9
    t = np.arange(0.0, stop, 1e-12)
    boundary = dividers[LATE_FROM] - 0.3e-9

    data = {"time": t, "v(vdd)": np.full(t.size, VDD)}
    data["v(ref_src)"] = square(t, references - 0.15e-9, PERIOD / 2)
    data["v(xdut.ref_out)"] = square(t, references, PERIOD / 2)
    data["v(div_out)"] = square(t, dividers, PERIOD / 2)
    frequency = NRATIO / PERIOD + np.where(t < boundary, frequency_errors[0], frequency_errors[1])
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    data["v(xdut.tank_p)"] = 1.5 + 0.25 * np.sin(phase)
    data["v(xdut.tank_n)"] = 1.5 - 0.25 * np.sin(phase)
    up = np.zeros(t.size)
    dn = np.zeros(t.size)
    vctrl = 0.6 + DRIFT * t
    for sign, (release, end) in zip(signs, spans):
        pulses = dividers[(dividers > release) & (dividers < end)]
        pulse = square(t, pulses, WIDTH)
        if sign > 0:
            up += pulse
        else:
            dn += pulse
        for edge in pulses:
            vctrl += sign * STEP * np.clip((t - edge) / WIDTH, 0.0, 1.0)
    data["v(xdut.up)"] = up
    data["v(xdut.dn)"] = dn
    data["v(xdut.vctrl)"] = vctrl
    data["v(xdut.xfilter.nz)"] = vctrl - np.where(t < boundary, unsettled[0], unsettled[1])
    hold_times, hold_values = [0.0], [VDD]
    for release, end in spans:
        hold_times += [release - 25e-12, release + 25e-12, end - 25e-12, end + 25e-12]
        hold_values += [VDD, 0.0, 0.0, VDD]
    data["v(ff_hold)"] = np.interp(t, hold_times, hold_values)
    return data


def write(folder, data, garble=False):
    names = list(data)
    table = np.column_stack([data[key] for key in names])
    with open(Path(folder) / "fpath.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        if garble:
            handle.write(" ".join(["nan-ish"] * len(names)) + "\n")


def figures(data):
    stripped = {name.replace("xdut.", ""): values for name, values in data.items()}
    return dict(fpath_measure.measure(stripped, NRATIO))


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)

    def test_split_of_ideal_windows(self):
        found = figures(run())
        # three whole steps and the last one's ramp, 635 ps of the final period
        share = 3 + (0.7e-9 - WIDTH / 2) / PERIOD
        self.assertAlmostEqual(found["vctrl_split_mv"], 2 * STEP * share * 1e3, delta=0.01)
        self.assertAlmostEqual(found["skew_late_ps"], 200.0, delta=0.5)
        self.assertAlmostEqual(found["skew_early_ps"], -200.0, delta=0.5)
        self.assertAlmostEqual(found["pump_late_ps"], 130.0, delta=1.0)
        self.assertAlmostEqual(found["pump_early_ps"], -130.0, delta=1.0)
        drift = DRIFT * 4 * PERIOD * 1e3
        self.assertAlmostEqual(found["vctrl_late_mv"], STEP * share * 1e3 + drift, delta=0.01)
        self.assertAlmostEqual(found["vctrl_early_mv"], -STEP * share * 1e3 + drift, delta=0.01)
        self.assertAlmostEqual(found["unsettled_early_mv"], 0.0, delta=0.001)
        self.assertAlmostEqual(found["unsettled_late_mv"], 0.0, delta=0.001)
        self.assertEqual(found["ratio_error"], 0)
        self.assertAlmostEqual(found["freq_error_mhz"], 0.0, delta=1.0)

    def test_swapped_pump_gives_negative_split(self):
        found = figures(run(pump_signs=(1, -1)))
        self.assertLess(found["vctrl_split_mv"], -1.0)
        self.assertLess(found["pump_late_ps"], -100.0)

    def test_unsettled_filter_is_taken_off_either_way(self):
        settled = figures(run())["vctrl_split_mv"]
        for unsettled in ((1.5e-3, -0.5e-3), (-0.5e-3, 1.5e-3)):
            found = figures(run(unsettled=unsettled))
            self.assertAlmostEqual(found["unsettled_early_mv"], unsettled[0] * 1e3, delta=0.001)
            self.assertAlmostEqual(found["unsettled_late_mv"], unsettled[1] * 1e3, delta=0.001)
            self.assertAlmostEqual(found["vctrl_split_mv"], settled - 2.0, delta=0.001)

    def test_frequency_error_worst_of_either_window(self):
        for errors in ((5e6, -12e6), (-12e6, 5e6)):
            found = figures(run(frequency_errors=errors))
            self.assertAlmostEqual(found["freq_error_mhz"], -12.0, delta=0.5)

    def test_ratio_error_in_either_window(self):
        for slip_at in (5, 13):
            found = figures(run(slip_at=slip_at))
            self.assertEqual(found["ratio_error"], 1)


class Refusals(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)

    def test_offset_on_the_wrong_side_gives_no_split(self):
        for skews in ((-200e-12, -200e-12), (200e-12, 200e-12)):
            found = figures(run(*skews))
            self.assertIsInstance(found["vctrl_split_mv"], fpath_measure.MeasureError)

    def test_window_of_the_wrong_length_gives_no_split(self):
        found = figures(run(late_stretch=50e-12))
        self.assertIsInstance(found["vctrl_split_mv"], fpath_measure.MeasureError)

    def test_run_with_one_release_fails(self):
        with self.assertRaises(fpath_measure.MeasureError):
            figures(run(releases=1))

    def test_run_without_release_fails(self):
        with self.assertRaises(fpath_measure.MeasureError):
            figures(run(releases=0))

    def main(self, folder):
        with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()):
            code = fpath_measure.main([folder])
        return code, out.getvalue()

    def test_good_file_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, run())
            code, out = self.main(folder)
        self.assertEqual(code, 0)
        self.assertIn("vctrl_split_mv = ", out)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, out = self.main(folder)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            data = run()
            del data["v(xdut.xfilter.nz)"]
            write(folder, data)
            code, out = self.main(folder)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, run(), garble=True)
            code, out = self.main(folder)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_split_refused_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, run(-200e-12, -200e-12))
            code, out = self.main(folder)
        self.assertEqual(code, 1)
        self.assertNotIn("vctrl_split_mv", out)


if __name__ == "__main__":
    unittest.main()
