"""Divider figure tests"""

import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from scripts import divider_ratios

FIN = 19.44e9
VDD = 1.2


def waveforms(cycles, first_edge, high_time=400e-12, release=0.5e-9, ref_first=1.0e-9, tail=2e-9):
    """Tank, reference and divider output with the given output cycles in input periods."""
    period = 1 / FIN
    edges = first_edge + np.concatenate([[0.0], np.cumsum(cycles) * period])
    t = np.arange(0.0, edges[-1] + tail, 1e-12)
    phase = 2 * np.pi * FIN * t
    div = np.zeros_like(t)
    for edge in edges:
        div += np.clip((t - edge) / 20e-12, 0, 1) - np.clip((t - edge - high_time) / 20e-12, 0, 1)
    ref_period = 1 / 720e6
    ref = ((t - ref_first) % ref_period < ref_period / 2) & (t >= ref_first)
    rst = np.where(t < release, VDD, 0.0)
    return {
        "time": t,
        "v(tank_p)": 1.5 + 0.5 * np.sin(phase),
        "v(tank_n)": 1.5 - 0.5 * np.sin(phase),
        "v(div_out)": VDD * div,
        "v(ref)": VDD * ref.astype(float),
        "v(vdd)": np.full_like(t, VDD),
        "v(rst)": rst,
        "i(vvccdiv)": np.full_like(t, -0.014),
    }, edges


def write(data, handle):
    names = list(data)
    handle.write(" " + " ".join(names) + "\n")
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(handle, rows, fmt="%.9e")


class MeasureRunTest(unittest.TestCase):
    def test_step_up_known_answer(self):
        print("measuring 27, 27, 27 then one 28")
        data, edges = waveforms([27, 27, 27, 28, 27, 27], first_edge=4.0e-9)
        step = edges[3] - 0.3e-9
        figures = divider_ratios.measure_run(data, 27, "up", step, 0.5e-9)
        self.assertEqual(figures["ratio"], 27)
        self.assertEqual(figures["step"], 28)
        self.assertEqual(figures["error"], 0)
        # the rising edge, not the falling one 400 ps later, sets the latency
        self.assertAlmostEqual(figures["latency"] * 1e12, 4000 - 1000 + 10, delta=2)

    def test_step_down_known_answer(self):
        print("measuring 28, 28, 28 then one 27")
        data, edges = waveforms([28, 28, 28, 27, 28, 28], first_edge=4.0e-9)
        figures = divider_ratios.measure_run(data, 28, "down", edges[3] - 0.5e-9, 0.5e-9)
        self.assertEqual(figures["ratio"], 28)
        self.assertEqual(figures["step"], 27)
        self.assertEqual(figures["error"], 0)

    def test_half_ratio_is_not_taken_for_both_edges(self):
        print("checking a 50 % duty output still counts 27")
        data, edges = waveforms([27, 27, 27, 28, 27, 27], first_edge=4.0e-9, high_time=13.5 / FIN)
        figures = divider_ratios.measure_run(data, 27, "up", edges[3] - 0.3e-9, 0.5e-9)
        self.assertEqual(figures["ratio"], 27)
        self.assertEqual(figures["step"], 28)
        self.assertEqual(figures["error"], 0)

    def test_worst_error_in_either_order(self):
        print("picking the worst cycle error in both orders")
        first, edges = waveforms([27, 25, 27, 28, 26, 27], first_edge=4.0e-9)
        second, edges_b = waveforms([27, 26, 27, 28, 27, 24], first_edge=4.0e-9)
        a = divider_ratios.measure_run(first, 27, "up", edges[3] - 0.3e-9, 0.5e-9)
        b = divider_ratios.measure_run(second, 27, "up", edges_b[3] - 0.3e-9, 0.5e-9)
        self.assertEqual(a["error"], 2)
        self.assertEqual(b["error"], 3)

    def test_wrong_first_cycle_counts(self):
        print("counting a wrong first cycle after the release as an error")
        data, edges = waveforms([24, 27, 27, 28, 27, 27], first_edge=4.0e-9)
        figures = divider_ratios.measure_run(data, 27, "up", edges[3] - 0.3e-9, 0.5e-9)
        self.assertEqual(figures["error"], 3)

    def test_run_without_step(self):
        print("measuring a restart without a step, 28 then a 29")
        data, edges = waveforms([28, 28, 28, 28], first_edge=4.0e-9)
        figures = divider_ratios.measure_run(data, 28, "none", np.inf, 0.5e-9)
        self.assertEqual(figures["ratio"], 28)
        self.assertIsNone(figures["step"])
        self.assertEqual(figures["error"], 0)
        data, edges = waveforms([28, 28, 29, 28], first_edge=4.0e-9)
        figures = divider_ratios.measure_run(data, 28, "none", np.inf, 0.5e-9)
        self.assertEqual(figures["error"], 1)

    def test_stopped_tank_fails(self):
        print("rejecting a tank that stops before the last output edge")
        data, edges = waveforms([27, 27, 27, 28, 27, 27], first_edge=4.0e-9)
        stopped = data["time"] > edges[-2]
        data["v(tank_p)"][stopped] = 1.5
        data["v(tank_n)"][stopped] = 1.5
        with self.assertRaises(divider_ratios.MeasureError):
            divider_ratios.measure_run(data, 27, "up", edges[3] - 0.3e-9, 0.5e-9)

    def test_fraction_of_a_period_fails(self):
        print("rejecting an output cycle of 27.5 tank periods")
        data, edges = waveforms([27, 27.5, 27, 28, 27, 27], first_edge=4.0e-9)
        with self.assertRaises(divider_ratios.MeasureError):
            divider_ratios.measure_run(data, 27, "up", edges[3] - 0.3e-9, 0.5e-9)

    def test_edge_beside_a_tank_edge_counts_whole(self):
        print("counting 28 when an output edge moves 8 ps across a tank edge")
        period = 1 / FIN
        data, edges = waveforms([28, 28.15, 27.85, 28, 28], first_edge=(78 - 0.1) * period)
        figures = divider_ratios.measure_run(data, 28, "none", np.inf, 0.5e-9)
        self.assertEqual(figures["error"], 0)

    def test_flat_output_fails(self):
        print("rejecting an output without edges")
        data, edges = waveforms([27] * 6, first_edge=4.0e-9)
        data["v(div_out)"] = np.zeros_like(data["time"])
        with self.assertRaises(divider_ratios.MeasureError):
            divider_ratios.measure_run(data, 27, "up", edges[3], 0.5e-9)

    def test_unknown_direction_fails(self):
        print("rejecting an unknown step direction")
        data, edges = waveforms([27] * 6, first_edge=4.0e-9)
        with self.assertRaises(divider_ratios.MeasureError):
            divider_ratios.measure_run(data, 27, "sideways", edges[3], 0.5e-9)


    def test_window_keeps_to_its_run(self):
        print("measuring only inside the run's window")
        data, edges = waveforms([27, 27, 27, 28, 27, 27, 31, 31], first_edge=4.0e-9)
        figures = divider_ratios.measure_run(data, 27, "up", edges[3] - 0.3e-9, 0.5e-9, edges[6] + 0.1e-9)
        self.assertEqual(figures["error"], 0)
        with_tail = divider_ratios.measure_run(data, 27, "up", edges[3] - 0.3e-9, 0.5e-9)
        self.assertEqual(with_tail["error"], 4)


class MainTest(unittest.TestCase):
    def run_main(self, argv):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            code = divider_ratios.main(argv)
        return code, out.getvalue()

    def test_prints_figures(self):
        print("printing the figures of two runs")
        paths = []
        for cycles in ([27, 27, 27, 28, 27, 27], [28, 28, 28, 27, 28, 28]):
            data, edges = waveforms(cycles, first_edge=4.0e-9)
            handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
            write(data, handle)
            handle.close()
            self.addCleanup(os.unlink, handle.name)
            paths.append((handle.name, f"{edges[3] - 0.3e-9:.6e}"))
        code, out = self.run_main(["--run", paths[0][0], "27", "up", "0.5e-9", paths[0][1], "1e-7",
                                   "--run", paths[1][0], "28", "down", "0.5e-9", paths[1][1], "1e-7",
                                   "--run", paths[0][0], "27", "none", "0.5e-9", "1e-7", "1e-7"])
        self.assertEqual(code, 0)
        for line in ("ratio_27_run1 = 27", "step_up_ratio = 28", "ratio_28_run2 = 28",
                     "step_down_ratio = 27", "ratio_error = 1", "div_ma = 14.000"):
            self.assertIn(line, out)

    def test_missing_file_prints_no_ratio(self):
        print("failing on a missing file")
        code, out = self.run_main(["--run", "/nonexistent/run.txt", "27", "up", "0.5e-9", "9e-9", "2e-8"])
        self.assertEqual(code, 1)
        self.assertNotIn("ratio", out)

    def test_garbled_file_fails(self):
        print("failing on a garbled file")
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(" time v(div_out)\n 0 zero\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        code, out = self.run_main(["--run", handle.name, "27", "up", "0.5e-9", "9e-9", "2e-8"])
        self.assertEqual(code, 1)
        self.assertNotIn("ratio", out)


if __name__ == "__main__":
    unittest.main()
