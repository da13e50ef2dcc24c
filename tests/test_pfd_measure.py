"""PFD dead-zone measurement tests"""

import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

from scripts import pfd_measure

PERIOD = 1 / 720e6
PUMP = 50e-6
VDD = 1.2


def sweep(offsets, edge_up, edge_dn, act_up=None, act_dn=None, baseline=0.0, sign=1.0, clear=True):
    """Waveforms of an ideal dead-zone PFD and pump, one reference cycle per offset (s)."""
    act_up = edge_up if act_up is None else act_up
    act_dn = edge_dn if act_dn is None else act_dn
    corners = {"v(ref)": [], "v(div)": [], "i(vprobe)": [], "v(act)": [], "v(act_clr)": []}
    marks = []
    for cycle, offset in enumerate(offsets):
        edge = 1e-9 + cycle * PERIOD
        marks += [edge, edge + offset]
        corners["v(ref)"] += [(edge - 25e-12, 0), (edge + 25e-12, VDD),
                              (edge + PERIOD / 2 - 25e-12, VDD), (edge + PERIOD / 2 + 25e-12, 0)]
        corners["v(div)"] += [(edge + offset - 25e-12, 0), (edge + offset + 25e-12, VDD),
                              (edge + offset + PERIOD / 2 - 25e-12, VDD),
                              (edge + offset + PERIOD / 2 + 25e-12, 0)]
        width, pumped, late = 0.0, 0.0, offset > 0
        if offset > edge_up:
            width, pumped = offset - edge_up, sign * PUMP
        elif offset < -edge_dn:
            width, pumped = -offset - edge_dn, -sign * PUMP
        start = edge + max(offset, 0.0) + 100e-12
        if width > 0:
            corners["i(vprobe)"] += [(start - 1e-15, 0), (start, pumped),
                                     (start + width, pumped), (start + width + 1e-15, 0)]
        fired = offset > act_up if late else offset < -act_dn
        clear_at = edge + 0.75 * PERIOD
        if fired:
            corners["v(act)"] += [(start - 25e-12, 0), (start + 25e-12, VDD),
                                  (clear_at + 50e-12 if clear else clear_at + 600e-12, VDD),
                                  (clear_at + 100e-12 if clear else clear_at + 650e-12, 0)]
        corners["v(act_clr)"] += [(clear_at - 25e-12, 0), (clear_at + 25e-12, VDD),
                                  (clear_at + 125e-12, VDD), (clear_at + 175e-12, 0)]
    stop = 1e-9 + (len(offsets) + 0.2) * PERIOD
    grid = [np.arange(0, stop, 5e-12)]
    for name in corners:
        grid.append(np.array([point[0] for point in corners[name]]))
    t = np.unique(np.concatenate(grid))
    t = t[(t >= 0) & (t <= stop)]
    data = {"time": t, "v(vdd)": np.full(t.size, VDD)}
    for name, points in corners.items():
        if points:
            times, values = zip(*points)
            data[name] = np.interp(t, times, values, left=0.0, right=0.0)
        else:
            data[name] = np.zeros(t.size)
    data["i(vprobe)"] = data["i(vprobe)"] + baseline
    return data


def write(folder, name, data):
    names = ["time", "v(ref)", "v(div)", "i(vprobe)", "v(act)", "v(act_clr)", "v(vdd)"]
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[key] for key in names]), fmt="%.9e")


def bench_files(folder, edge_up, edge_dn, **options):
    """The coarse and both fine sweeps, as the bench writes them."""
    coarse = [(-250 + 10 * step) * 1e-12 for step in range(48)]
    quiet_up = np.floor(edge_up * 1e12 / 10) * 10
    quiet_dn = np.floor(edge_dn * 1e12 / 10) * 10
    fine_up = [(quiet_up - 5 + 2 * step) * 1e-12 for step in range(9)]
    fine_dn = [-(quiet_dn - 5 + 2 * step) * 1e-12 for step in range(9)]
    write(folder, "pfd_coarse.txt", sweep(coarse, edge_up, edge_dn, **options))
    write(folder, "pfd_fine_up.txt", sweep(fine_up, edge_up, edge_dn, **options))
    write(folder, "pfd_fine_dn.txt", sweep(fine_dn, edge_up, edge_dn, **options))


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = pfd_measure.main(["pfd_measure", folder])
    figures = {}
    for line in out.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


class KnownAnswerTest(unittest.TestCase):
    def measure(self, edge_up, edge_dn, **options):
        with tempfile.TemporaryDirectory() as folder:
            bench_files(folder, edge_up, edge_dn, **options)
            return run(folder)

    def test_unequal_edges(self):
        print("measuring edges of 81 and 66 ps")
        status, figures = self.measure(81e-12, 66e-12)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["dead_zone_up_ps"], 82.0, delta=0.3)
        self.assertAlmostEqual(figures["dead_zone_dn_ps"], 67.0, delta=0.3)
        self.assertAlmostEqual(figures["skew_ps"], 7.5, delta=0.3)
        self.assertAlmostEqual(figures["charge_lead_fc"], 50e-6 * 119e-12 * 1e15, delta=0.05)
        self.assertAlmostEqual(figures["charge_lag_fc"], -50e-6 * 134e-12 * 1e15, delta=0.05)
        self.assertEqual(figures["act_set"], 1)

    def test_edges_in_the_other_order(self):
        print("measuring edges of 66 and 81 ps")
        status, figures = self.measure(66e-12, 81e-12)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["dead_zone_up_ps"], 67.0, delta=0.3)
        self.assertAlmostEqual(figures["dead_zone_dn_ps"], 82.0, delta=0.3)
        self.assertAlmostEqual(figures["skew_ps"], -7.5, delta=0.3)

    def test_swapped_pump_shows_in_charge_sign(self):
        print("measuring a pump with up and dn swapped")
        status, figures = self.measure(70e-12, 70e-12, sign=-1.0)
        self.assertLess(figures["charge_lead_fc"], -5.0)
        self.assertGreater(figures["charge_lag_fc"], 5.0)

    def test_slow_baseline_is_removed(self):
        print("measuring with 0.2 uA of baseline current")
        status, figures = self.measure(75e-12, 72e-12, baseline=0.2e-6)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["dead_zone_up_ps"], 76.0, delta=0.3)
        self.assertAlmostEqual(figures["dead_zone_dn_ps"], 73.0, delta=0.3)

    def test_late_act_is_flagged(self):
        print("measuring an act threshold 15 ps beyond the dead zone")
        status, figures = self.measure(75e-12, 72e-12, act_up=90e-12)
        self.assertEqual(figures["act_set"], 0)

    def test_act_inside_dead_zone_is_flagged(self):
        print("measuring an act threshold 15 ps inside the dead zone")
        status, figures = self.measure(75e-12, 72e-12, act_dn=57e-12)
        self.assertEqual(figures["act_set"], 0)

    def test_act_not_cleared_is_flagged(self):
        print("measuring an act that outlasts its clear")
        status, figures = self.measure(75e-12, 72e-12, clear=False)
        self.assertEqual(figures["act_set"], 0)


class BadInputTest(unittest.TestCase):
    def test_missing_sweep_fails(self):
        print("reading a folder without sweeps")
        with tempfile.TemporaryDirectory() as folder:
            status, figures = run(folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_garbled_sweep_fails(self):
        print("reading a garbled sweep")
        with tempfile.TemporaryDirectory() as folder:
            bench_files(folder, 75e-12, 72e-12)
            with open(os.path.join(folder, "pfd_fine_up.txt"), "a") as handle:
                handle.write("1e-9 0.6 nan 0 0 0 1.2\n")
            status, figures = run(folder)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_missed_edge_prints_no_dead_zone(self):
        print("reading fine sweeps that miss the up edge")
        with tempfile.TemporaryDirectory() as folder:
            bench_files(folder, 75e-12, 72e-12)
            far = [(20 + 2 * step) * 1e-12 for step in range(9)]
            write(folder, "pfd_fine_up.txt", sweep(far, 75e-12, 72e-12))
            status, figures = run(folder)
        self.assertEqual(status, 1)
        self.assertNotIn("dead_zone_up_ps", figures)
        self.assertAlmostEqual(figures["dead_zone_dn_ps"], 73.0, delta=0.3)

    def test_missing_vector_fails(self):
        print("reading a sweep without the pump current")
        data = sweep([0.0] * 6, 75e-12, 72e-12)
        del data["i(vprobe)"]
        with self.assertRaises(pfd_measure.MeasureError):
            pfd_measure.cycle_table(data)


if __name__ == "__main__":
    unittest.main()
