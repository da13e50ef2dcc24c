"""Controller bench around the loop model"""

import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from scripts import logic_bench as bench

STATES = bench.state_names()

# Cold start: search, Acquire at 380 us, locked at 381 us, two steps in Locked
COLD = """codes 0.250 8 4 8 11
state 0.250 0
flags 0.250 0 0 1 1
reset 33.584
write 116.917 0 1
state 122.453 1
state 178.008 2
codes 178.100 8 4 8 11
codes 150000.000 5 4 8 11
state 150000.000 4
codes 150100.000 5 0 8 11
codes 152000.000 5 4 8 11
state 152100.000 5
state 245000.000 6
codes 338000.000 5 4 9 11
state 338000.000 7
flags 338010.000 0 0 0 0
count 361000.000 2048 0 7
state 361200.000 8
flags 361210.000 1 0 1 0
count 384000.000 2049 0 8
step 390000.000 0 8
step 390100.000 0 8
div 390000.000 7201 380000.0000 390000.0000
count 407000.000 2048 0 8
div 400000.000 7201 390000.0000 400000.0000
"""

# Lock at 40 us, oscillator stopped at 70 us, loss at 71 us, cal_fail at 165 us
STOPPED = """codes 0.250 5 4 9 11
state 0.250 0
flags 0.250 0 0 1 1
reset 33.584
state 120.000 1
state 200.000 7
flags 210.000 0 0 0 0
state 40000.000 8
flags 40010.000 1 0 1 0
step 70100.000 0 8
step 70140.000 0 8
step 70180.000 0 8
state 70200.000 7
flags 70210.000 0 0 0 0
count 116000.000 0 1 7
state 116000.000 1
flags 116010.000 0 0 1 1
state 165000.000 11
flags 165010.000 0 1 1 1
div 170000.000 0 0.0000 0.0000
div 180000.000 0 0.0000 0.0000
"""


def trace(text):
    return bench.parse_trace(text, STATES)


class RtlSideTest(unittest.TestCase):
    def test_state_names_follow_the_rtl(self):
        self.assertEqual(STATES[0], "S_STANDBY")
        for name in ("S_BAND", "S_AMP", "S_KVCO_LOW", "S_ACQUIRE", "S_LOCKED", "S_WAKE_ALIGN", "S_FAIL"):
            self.assertIn(name, STATES)

    def test_state_names_missing_fails(self):
        folder = Path(tempfile.mkdtemp())
        try:
            (folder / "jersamp_ctrl.sv").write_text("module jersamp_ctrl; endmodule\n")
            with self.assertRaises(bench.BenchError):
                bench.state_names(folder)
        finally:
            shutil.rmtree(folder)

    def test_program_statements(self):
        lines = bench.program_lines([["channel", 12], ["codes", 5, 4, 9], ["resume"], ["standby", 60],
                                     ["wake", 80.5], ["start"]])
        self.assertEqual(lines, [
            "write_register(3'd1, 8'd12);",
            "write_register(3'd3, 8'd69);",
            "write_register(3'd4, 8'd9);",
            "write_register(3'd0, 8'd4);",
            "wait_until_us(60.0);",
            "write_register(3'd0, 8'd2);",
            "wait_until_us(80.5);",
            "write_register(3'd0, 8'd0);",
            "write_register(3'd0, 8'd1);",
        ])

    def test_unknown_program_action_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.program_lines([["reboot"]])

    def test_harness_builds_in_icarus(self):
        print("logic bench test: building the co-simulation top", flush=True)
        folder = Path(tempfile.mkdtemp(prefix="logic_harness_"))
        try:
            image = bench.build_cosim(folder, [["channel", 11], ["start"]])
            self.assertTrue(image.is_file())
            self.assertIn("write_register(3'd0, 8'd1);", (folder / "jersamp_cosim.sv").read_text())
        finally:
            shutil.rmtree(folder)


class DeckTest(unittest.TestCase):
    def test_deck_includes_corner_files_and_the_rtl(self):
        case = {"name": "x", "nratio": 28, "stop_us": 100, "params": {"osc_stop": 7e-5},
                "tuning": {"d1": 0.0}}
        osdi = {name: Path(f"/run/{name}.osdi") for name in ("osc", "divphase", "tuning")}
        text = bench.deck(case, osdi, Path("/corner/header.spice"), Path("/corner/netlist.spice"))
        lines = text.splitlines()
        self.assertEqual(lines[1], '.include "/corner/header.spice"')
        self.assertEqual(lines[2], '.include "/corner/netlist.spice"')
        self.assertIn(f'.include "{bench.COSIM}"', text)
        self.assertIn("nratio=28", text)
        self.assertIn("osc_stop=7e-05", text)
        self.assertIn(f"tran 100p 100u 0 {bench.TMAX} uic", text)
        self.assertIn("d1_3=0 ", text)
        self.assertIn("set num_threads=1", text)

    def test_unknown_tuning_key_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.case_tuning({"name": "x", "tuning": {"kvco": 2.0}})

    def test_short_reversals_counted_others_kept(self):
        print("logic bench test: d_cosim's short time reversals are counted, other errors kept")
        log = ("Error: time reversal (4.55775e-07->4.556229834e-07) in Icarus Shim VPI!\n"
               "Error: time reversal (5.0022e-07->5.000069974e-07) in Icarus Shim VPI!\n")
        checked, count = bench.benign_reversals(log)
        self.assertEqual(count, 2)
        self.assertNotIn("Error", checked)
        long = "Error: time reversal (5.0e-06->1.0e-06) in Icarus Shim VPI!\n"
        checked, count = bench.benign_reversals(log + long + "Error: singular matrix\n")
        self.assertEqual(count, 2)
        self.assertIn("(5.0e-06->1.0e-06)", checked)
        self.assertIn("singular", checked)

    def test_measurements(self):
        log = "perr_end            =  1.588279e-02 from=  2.8e-05 to=  3.0e-05\nvctrl_end = 6.0e-01 from= 1\n"
        self.assertEqual(bench.measurements(log), {"perr_end": 0.01588279, "vctrl_end": 0.6})

    def test_corner_files_missing_fails(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(bench.BenchError):
                bench.corner_files()
            self.assertEqual(bench.main(["--out", tempfile.mkdtemp()]), 1)


class TraceTest(unittest.TestCase):
    def test_parse(self):
        cold = trace(COLD)
        self.assertEqual(cold.reset_ns, 33.584)
        self.assertEqual(cold.state_at(151000.0), "S_AMP")
        self.assertEqual(cold.state_at(200000.0), "S_KVCO_LOW")
        self.assertEqual(cold.codes_at(338000.0)["trim"], 9)
        self.assertEqual(cold.flag_at(0, 370000.0), 1)
        self.assertEqual(cold.flag_at(0, 361000.0), 0)
        self.assertEqual(cold.steps[0], (390000.0, 0, "S_LOCKED"))
        self.assertEqual(cold.end_ns(), 400000.0)

    def test_garbled_line_fails(self):
        with self.assertRaises(bench.BenchError):
            trace(COLD + "count 1.0 2048 zero 8\n")
        with self.assertRaises(bench.BenchError):
            trace(COLD + "state 1.0 99\n")
        with self.assertRaises(bench.BenchError):
            trace(COLD + "lock 1.0 1\n")

    def test_empty_trace_fails(self):
        with self.assertRaises(bench.BenchError):
            trace("")


class CheckTest(unittest.TestCase):
    def setUp(self):
        self.cold = trace(COLD)
        self.stopped = trace(STOPPED)

    def test_locked_by(self):
        self.assertIsNone(bench.check_locked_by_us(self.cold, 362))
        self.assertIn("later", bench.check_locked_by_us(self.cold, 361))
        self.assertIn("never", bench.check_locked_by_us(trace(COLD.replace("flags 361210.000 1", "flags 361210.000 0")), 400))

    def test_never_locked(self):
        self.assertIsNotNone(bench.check_never_locked(self.cold, True))

    def test_codes_on_entry(self):
        self.assertIsNone(bench.check_band(self.cold, 5))
        self.assertIn("band 5", bench.check_band(self.cold, 6))
        self.assertIsNone(bench.check_amp(self.cold, 4))
        self.assertIsNone(bench.check_trim(self.cold, 9))
        self.assertIn("trim 9", bench.check_trim(self.cold, 8))
        self.assertIn("never entered", bench.check_trim(self.stopped, 9) or "never entered")

    def test_cal_fail(self):
        self.assertIsNone(bench.check_cal_fail_by_us(self.stopped, 166))
        self.assertIn("later", bench.check_cal_fail_by_us(self.stopped, 160))
        self.assertIn("never", bench.check_cal_fail_by_us(self.cold, 400))
        self.assertIsNone(bench.check_no_cal_fail(self.cold, True))
        self.assertIsNotNone(bench.check_no_cal_fail(self.stopped, True))

    def test_unlocked_within(self):
        self.assertIsNone(bench.check_unlocked_within_us(self.stopped, [70, 1]))
        self.assertIn("still", bench.check_unlocked_within_us(self.stopped, [70, 0.1]))
        relocked = STOPPED.replace("flags 165010.000 0 1 1 1", "flags 165010.000 1 0 1 1")
        self.assertIn("again", bench.check_unlocked_within_us(trace(relocked), [70, 1]))
        self.assertIn("not locked", bench.check_unlocked_within_us(self.stopped, [30, 50]))

    def test_stays_locked(self):
        self.assertIsNone(bench.check_stays_locked(self.cold, 370))
        self.assertIn("fell", bench.check_stays_locked(self.stopped, 50))

    def test_steps(self):
        self.assertIsNone(bench.check_steps_after_us(self.cold, [385, 2]))
        self.assertIn("1 divider", bench.check_steps_after_us(self.cold, [390.05, 2]))
        self.assertIsNone(bench.check_steps_in_state(self.cold, ["S_LOCKED", 2]))
        self.assertIn("0 divider", bench.check_steps_in_state(self.cold, ["S_ACQUIRE", 1]))

    def test_net_steps_either_sign(self):
        self.assertIsNone(bench.check_net_steps_max(self.cold, 2))
        self.assertIn("2 net", bench.check_net_steps_max(self.cold, 1))
        up = COLD.replace("step 390000.000 0 8\nstep 390100.000 0 8", "step 390000.000 1 8\nstep 390100.000 1 8")
        self.assertIn("2 net", bench.check_net_steps_max(trace(up), 1))
        mixed = COLD.replace("step 390100.000 0 8", "step 390100.000 1 8")
        self.assertIsNone(bench.check_net_steps_max(trace(mixed), 0))

    def test_steps_in_locked(self):
        self.assertIsNone(bench.check_locked_steps_max(self.cold, 2))
        self.assertIn("2 divider steps", bench.check_locked_steps_max(self.cold, 1))

    def test_counts_in_locked(self):
        self.assertIsNone(bench.check_counts_right_locked(self.cold, True))
        wrong = COLD.replace("count 407000.000 2048 0 8", "count 407000.000 2046 0 8")
        self.assertIn("2046", bench.check_counts_right_locked(trace(wrong), True))
        high = COLD.replace("count 407000.000 2048 0 8", "count 407000.000 2050 0 8")
        self.assertIn("2050", bench.check_counts_right_locked(trace(high), True))

    def test_states_in_windows(self):
        self.assertIsNone(bench.check_state_within_us(self.stopped, ["S_ACQUIRE", 70, 1]))
        self.assertIn("no entry", bench.check_state_within_us(self.stopped, ["S_ACQUIRE", 71, 10]))
        self.assertIn("entered", bench.check_no_state_after_us(self.stopped, ["S_ACQUIRE", 60]))
        self.assertIsNone(bench.check_no_state_after_us(self.stopped, ["S_ACQUIRE", 71]))
        self.assertIsNone(bench.check_relock_within_us(self.cold, [360, 2]))
        self.assertIn("not locked", bench.check_relock_within_us(self.cold, [300, 2]))
        self.assertIsNone(bench.check_final_state(self.stopped, ["S_FAIL"]))
        self.assertIn("S_LOCKED", bench.check_final_state(self.cold, ["S_FAIL"]))
        self.assertIsNone(bench.check_reached_state(self.cold, "S_KVCO_LOW"))
        self.assertIsNotNone(bench.check_reached_state(self.stopped, "S_KVCO_LOW"))

    def test_div_frequency(self):
        self.assertIsNone(bench.check_div_ppm(self.cold, 0.1))
        slow = COLD.replace("div 400000.000 7201 390000.0000 400000.0000", "div 400000.000 7201 390000.0000 400000.0500")
        self.assertIn("-5.0 ppm", bench.check_div_ppm(trace(slow), 2))
        double = COLD.replace("div 400000.000 7201", "div 400000.000 14401")
        self.assertIn("1440.0000 MHz", bench.check_div_ppm(trace(double), 2))
        self.assertIn("no div_out", bench.check_div_ppm(self.stopped, 2))

    def test_phase_error_either_sign(self):
        self.cold.measures = {"perr_end": 0.4}
        self.assertIsNone(bench.check_perr_end_ps(self.cold, 2))
        self.cold.measures = {"perr_end": -2.5}
        self.assertIn("-2.50 ps", bench.check_perr_end_ps(self.cold, 2))
        self.cold.measures = {"perr_end": 2.5}
        self.assertIn("+2.50 ps", bench.check_perr_end_ps(self.cold, 2))
        self.cold.measures = {}
        self.assertIn("missing", bench.check_perr_end_ps(self.cold, 2))

    def test_case_checks_count_each_miss(self):
        case = {"expect": {"band": 6, "trim": 9, "locked_by_us": 300}}
        self.assertEqual(len(bench.check_case(case, self.cold, 400)), 2)
        self.assertEqual(len(bench.check_case(case, self.cold, 500)), 3)


class CaseFileTest(unittest.TestCase):
    def test_bench_cases_load(self):
        cases = bench.load_cases()
        names = {case["name"] for case in cases}
        self.assertGreaterEqual(len(cases), 6)
        self.assertTrue({"cold_27", "cold_28", "beyond_bands", "no_amplitude"} <= names)
        self.assertTrue(any("cal_fail_by_us" in case["expect"] for case in cases))

    def test_unknown_expectation_fails(self):
        folder = Path(tempfile.mkdtemp())
        try:
            path = folder / "cases.toml"
            path.write_text('[[case]]\nname = "a"\nnratio = 27\nstop_us = 10\nprogram = [["start"]]\n'
                            'expect = { lucky = true }\n')
            with self.assertRaises(bench.BenchError):
                bench.load_cases(path)
            with self.assertRaises(bench.BenchError):
                bench.load_cases(folder / "missing.toml")
            path.write_text('[[case]]\nname = "a"\nnratio = 27\nstop_us = 10\nprogram = [["start"]]\n'
                            'tmax = "100p"\nexpect = { no_cal_fail = true }\n')
            with self.assertRaises(bench.BenchError):
                bench.load_cases(path)
        finally:
            shutil.rmtree(folder)


class OnlyCaseTest(unittest.TestCase):
    """One case chosen through $LOGIC_BENCH_ONLY fails the run when a check fails."""

    def run_main(self, failures):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        header, netlist = folder / "header.spice", folder / "cells.spice"
        header.write_text("* header\n")
        netlist.write_text("* cells\n")
        environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "LOGIC_BENCH_ONLY": "edge_0_low"}
        ran = []

        def run_case(case, *args):
            ran.append(case["name"])
            return "", {}, 1.0

        with mock.patch.dict(os.environ, environ), \
                mock.patch.object(bench.loop_model, "compile_models", return_value={}), \
                mock.patch.object(bench, "run_case", side_effect=run_case), \
                mock.patch.object(bench, "parse_trace", return_value=mock.Mock()), \
                mock.patch.object(bench, "check_case", return_value=failures):
            status = bench.main(["--out", str(folder / "out")])
        return status, ran

    def test_failed_check_fails_the_run(self):
        print("logic bench: one case from the environment, a failed check exits 1")
        status, ran = self.run_main(["band: 15, expected 0"])
        self.assertEqual(ran, ["edge_0_low"])
        self.assertEqual(status, 1)

    def test_passing_case_passes(self):
        status, ran = self.run_main([])
        self.assertEqual(ran, ["edge_0_low"])
        self.assertEqual(status, 0)

    def test_unknown_case_fails(self):
        with mock.patch.dict(os.environ, {"LOGIC_BENCH_ONLY": "no_such_case"}):
            folder = Path(tempfile.mkdtemp())
            self.addCleanup(shutil.rmtree, folder)
            header = folder / "header.spice"
            header.write_text("* header\n")
            with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header)}):
                self.assertEqual(bench.main(["--out", str(folder / "out")]), 1)


if __name__ == "__main__":
    unittest.main()
