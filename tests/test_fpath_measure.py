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


def square(t, edges, high):
    """Clock of 30 ps edges rising at each edge time, high for the given time."""
    points = []
    for edge in edges:
        points += [(edge - 15e-12, 0.0), (edge + 15e-12, VDD),
                   (edge + high - 15e-12, VDD), (edge + high + 15e-12, 0.0)]
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=0.0)


def run(skew, pump_sign=None, frequency_error=0.0, slip_at=None, release_shift=0.0, release=True):
    """One ideal run: ref moved so that div_out trails it by skew, a pump pulse of WIDTH
    at each div_out edge after the release, and vctrl stepping by STEP a pulse on a
    common drift."""
    pump_sign = np.sign(skew) if pump_sign is None else pump_sign
    dividers = 1.2e-9 + PERIOD * np.arange(12)
    references = dividers - skew
    release_time = dividers[3] + 0.7e-9 + release_shift
    end = dividers[3] + 0.7e-9 + 4 * PERIOD
    if slip_at is not None:
        dividers[slip_at:] += PERIOD / NRATIO
    t = np.arange(0.0, end, 1e-12)
    t = np.append(t[t < end - 0.5e-12], end)
    pulses = dividers[(dividers > release_time) & (dividers < end)]

    data = {"time": t, "v(vdd)": np.full(t.size, VDD)}
    data["v(ref_src)"] = square(t, references - 0.15e-9, PERIOD / 2)
    data["v(xdut.ref_out)"] = square(t, references, PERIOD / 2)
    data["v(div_out)"] = square(t, dividers, PERIOD / 2)
    phase = 2 * np.pi * (NRATIO / PERIOD + frequency_error) * t
    data["v(xdut.tank_p)"] = 1.5 + 0.25 * np.sin(phase)
    data["v(xdut.tank_n)"] = 1.5 - 0.25 * np.sin(phase)
    pulse = square(t, pulses, WIDTH)
    data["v(xdut.up)"] = pulse if pump_sign > 0 else np.zeros(t.size)
    data["v(xdut.dn)"] = pulse if pump_sign < 0 else np.zeros(t.size)
    vctrl = 0.6 + DRIFT * t
    for edge in pulses:
        vctrl += pump_sign * STEP * np.clip((t - edge) / WIDTH, 0.0, 1.0)
    data["v(xdut.vctrl)"] = vctrl
    if release:
        data["v(ff_hold)"] = np.interp(t, [release_time - 25e-12, release_time + 25e-12], [VDD, 0.0])
    else:
        data["v(ff_hold)"] = np.full(t.size, VDD)
    return data


def write(folder, name, data, garble=False):
    names = list(data)
    table = np.column_stack([data[key] for key in names])
    with open(Path(folder) / name, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        if garble:
            handle.write(" ".join(["nan-ish"] * len(names)) + "\n")


def strip(data):
    return {name.replace("xdut.", ""): values for name, values in data.items()}


def figures(late, early):
    return dict(fpath_measure.measure(strip(late), strip(early), NRATIO))


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)

    def test_split_of_ideal_runs(self):
        found = figures(run(200e-12), run(-200e-12))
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
        self.assertEqual(found["ratio_error"], 0)
        self.assertAlmostEqual(found["freq_error_mhz"], 0.0, delta=1.0)

    def test_swapped_pump_gives_negative_split(self):
        found = figures(run(200e-12, pump_sign=-1), run(-200e-12, pump_sign=1))
        self.assertLess(found["vctrl_split_mv"], -1.0)
        self.assertLess(found["pump_late_ps"], -100.0)

    def test_frequency_error_worst_of_either_run(self):
        for late_error, early_error in ((5e6, -12e6), (-12e6, 5e6)):
            found = figures(run(200e-12, frequency_error=late_error),
                            run(-200e-12, frequency_error=early_error))
            self.assertAlmostEqual(found["freq_error_mhz"], -12.0, delta=0.5)

    def test_ratio_error_in_either_run(self):
        for late_slip, early_slip in ((6, None), (None, 6)):
            found = figures(run(200e-12, slip_at=late_slip), run(-200e-12, slip_at=early_slip))
            self.assertEqual(found["ratio_error"], 1)


class Refusals(unittest.TestCase):
    def setUp(self):
        print(f"\n  {self.id().split('.')[-1]}", flush=True)

    def test_offset_on_the_wrong_side_gives_no_split(self):
        found = figures(run(-200e-12), run(-200e-12))
        self.assertIsInstance(found["vctrl_split_mv"], fpath_measure.MeasureError)

    def test_runs_released_apart_give_no_split(self):
        found = figures(run(200e-12), run(-200e-12, release_shift=50e-12))
        self.assertIsInstance(found["vctrl_split_mv"], fpath_measure.MeasureError)

    def test_run_without_release_fails(self):
        with self.assertRaises(fpath_measure.MeasureError):
            figures(run(200e-12, release=False), run(-200e-12))

    def main(self, folder):
        with redirect_stdout(io.StringIO()) as out, redirect_stderr(io.StringIO()):
            code = fpath_measure.main([folder])
        return code, out.getvalue()

    def test_good_files_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "fpath_late.txt", run(200e-12))
            write(folder, "fpath_early.txt", run(-200e-12))
            code, out = self.main(folder)
        self.assertEqual(code, 0)
        self.assertIn("vctrl_split_mv = ", out)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "fpath_late.txt", run(200e-12))
            code, out = self.main(folder)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            late = run(200e-12)
            del late["v(xdut.vctrl)"]
            write(folder, "fpath_late.txt", late)
            write(folder, "fpath_early.txt", run(-200e-12))
            code, out = self.main(folder)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "fpath_late.txt", run(200e-12))
            write(folder, "fpath_early.txt", run(-200e-12), garble=True)
            code, out = self.main(folder)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_split_refused_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "fpath_late.txt", run(-200e-12))
            write(folder, "fpath_early.txt", run(-200e-12))
            code, out = self.main(folder)
        self.assertEqual(code, 1)
        self.assertNotIn("vctrl_split_mv", out)


if __name__ == "__main__":
    unittest.main()
