"""Loop bench netlist and hook tests"""

import tempfile
import unittest
from pathlib import Path

import numpy as np

from scripts import loop_bench

TOP = """* top
.subckt jersamp ref_in tank_out vcc vdd vss
xbias en ibias_vco vcc vdd vss bias
xsspump vs_p vs_n pulse hold vctrl ibias_ss vdd vss sspump
xfilter vctrl vss filter
cw_vctrl vctrl vss 20f
xvco tank_p tank_n vctrl
+ en ibias_vco vcc vdd vss vco
xcoil tank_p tank_n vcc coil
xdivider tank_p tank_n ref_out en div_out ibias_div vcc vdd vss divider
xclkdiv8 ref_out clk90 vdd vss clkdiv8
.ends jersamp
"""

BLOCKS = {
    "vco": ".subckt vco tank_p tank_n vctrl en ibias vcc vdd vss\n.ends vco\n",
    "coil": ".subckt coil tank_p tank_n vcc\n.ends coil\n",
    "divider": ".subckt divider tank_p tank_n ref en div_out ibias vcc vdd vss\n.ends\n",
    "clkdiv8": ".subckt clkdiv8 clk clk90 vdd vss\n.ends\n",
    "sspump": ".subckt sspump vs_p vs_n pulse hold vctrl ibias vdd vss w=1\n.ends\n",
}
FULL = dict(BLOCKS)


class TopTest(unittest.TestCase):
    def test_replaced_blocks_leave_and_map_their_nets(self):
        print("flattening the top without the oscillator and dividers")
        body, pins = loop_bench.top_body(TOP, BLOCKS, loop_bench.REPLACED, meter=True)
        self.assertNotIn("xvco", body)
        self.assertNotIn("xdivider", body)
        self.assertNotIn("xclkdiv8", body)
        self.assertIn("xbias en ibias_vco vcc vdd 0 bias", body)
        self.assertIn("xsspump vs_p vs_n pulse hold vctrl_pump ibias_ss vdd 0 sspump", body)
        self.assertEqual(pins["vco"]["ibias"], "ibias_vco")
        self.assertEqual(pins["divider"]["ref"], "ref_out")
        self.assertEqual(pins["clkdiv8"]["clk90"], "clk90")
        self.assertEqual(pins["filter"]["name"], "xfilter")

    def test_missing_block_fails(self):
        with self.assertRaises(RuntimeError):
            loop_bench.top_body(TOP.replace("xclkdiv8 ref_out clk90 vdd vss clkdiv8\n", ""),
                                BLOCKS, loop_bench.REPLACED)

    def test_wrong_pin_count_fails(self):
        with self.assertRaises(RuntimeError):
            loop_bench.top_body(TOP.replace("xcoil tank_p tank_n vcc coil",
                                            "xcoil tank_p tank_n coil"), BLOCKS,
                                loop_bench.REPLACED)

    def test_kept_blocks_stay(self):
        body, _ = loop_bench.top_body(TOP, BLOCKS, ("sspump",))
        self.assertIn("xvco tank_p tank_n vctrl en ibias_vco vcc vdd 0 vco", body)
        self.assertNotIn("xsspump", body)
        self.assertIn("cw_vctrl vctrl 0 20f", body)

    def test_outputs_get_loads(self):
        loads = loop_bench.output_loads(["ref_in", "act", "div_out", "vss"])
        self.assertEqual(loads.split("\n")[:2], ["xload_act act_load act vdd 0 sg13g2_inv_1",
                                                 "xload_div_out div_out_load div_out vdd 0 "
                                                 "sg13g2_inv_1"])

    def test_wire_load_on_vctrl(self):
        self.assertAlmostEqual(loop_bench.vctrl_wire_cap(TOP, "vctrl") * 1e15, 20.0)
        self.assertEqual(loop_bench.vctrl_wire_cap(TOP, "tank_p"), 0.0)


class NumberTest(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(loop_bench.spice_number("20f"), 20e-15)
        self.assertAlmostEqual(loop_bench.spice_number("2.5p"), 2.5e-12)
        self.assertAlmostEqual(loop_bench.spice_number("4k"), 4e3)
        self.assertAlmostEqual(loop_bench.spice_number("1meg"), 1e6)

    def test_garbled_value_fails(self):
        with self.assertRaises(RuntimeError):
            loop_bench.spice_number("abc")


class TimesTest(unittest.TestCase):
    def test_children_line(self):
        text = "0m0.001000s 0m0.002000s\n12m3.500000s 0m1.250000s\n"
        self.assertAlmostEqual(loop_bench.child_seconds(text), 12 * 60 + 3.5 + 1.25)

    def test_garbled_times_fail(self):
        with self.assertRaises(RuntimeError):
            loop_bench.child_seconds("0m0.001s 0m0.002s\n")
        with self.assertRaises(RuntimeError):
            loop_bench.child_seconds("0m0.001s 0m0.002s\nlots\n")


class DeckTest(unittest.TestCase):
    def test_unfilled_field_fails(self):
        with self.assertRaises(RuntimeError):
            loop_bench.fill("x @A@ @B@", {"A": 1})
        self.assertEqual(loop_bench.fill("x @A@", {"A": 1}), "x 1")

    def test_code_levels(self):
        fields = loop_bench.level_fields({"band": 6, "trim": 2, "amp": 4}, 1.2, 27)
        self.assertEqual([fields[f"BAND{i}"] for i in range(4)], ["0", "1.2", "1.2", "0"])
        self.assertEqual([fields[f"P{i}"] for i in range(4)], ["1.2", "1.2", "0", "1.2"])
        self.assertEqual([fields[f"AMP{i}"] for i in range(3)], ["0", "0", "1.2"])
        self.assertEqual([fields[f"TRIM{i}"] for i in range(4)], ["0", "1.2", "0", "0"])

    def test_trim_left_out_until_set(self):
        fields = loop_bench.level_fields({"band": 6, "amp": 4}, 1.2, 27)
        self.assertNotIn("TRIM0", fields)
        with self.assertRaises(RuntimeError):
            loop_bench.fill("vtrim0 trim0 0 @TRIM0@", fields)

    def test_phase_steps_share_a_turn(self):
        print("integrating the detector's phase steps")
        f0 = 19.44e9
        values = [float(v) for v in loop_bench.phase_steps(f0).split()]
        times, ghz = np.array(values[0::2]), np.array(values[1::2])
        self.assertTrue(np.all(np.diff(times) > 0))
        turn = 2 * np.pi * np.trapezoid((ghz * 1e9 - f0), times)
        windows = loop_bench.WINDOWS
        self.assertAlmostEqual(turn, (windows - 1) * 2 * np.pi / windows, places=6)
        ends = loop_bench.window_ends()
        inside = (times > ends[0] + loop_bench.ADVANCE + 2e-12) & (times < ends[1] - 1e-13)
        self.assertFalse(np.any(inside))

    def test_raw_file_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "hook.raw"
            loop_bench.write_raw(path, {"close": 1.5e-8, "next": 2e-8})
            lines = path.read_text().splitlines()
        self.assertIn("No. Variables: 2", lines)
        self.assertEqual(lines[-2].split(), ["0", "1.500000000000000e-08"])
        self.assertEqual(lines[-1].split(), ["2.000000000000000e-08"])


class TrimTest(unittest.TestCase):
    def test_fast_oscillator_lowers_vctrl(self):
        print("trimming a preset 2 MHz fast")
        volts, c1_charge, vctrl_charge = loop_bench.trim_step(2e6, 1.4e9, 33e-12, 2.8e-12)
        self.assertAlmostEqual(volts * 1e3, -2 / 1.4, places=9)
        self.assertAlmostEqual(c1_charge, 33e-12 * volts)
        self.assertAlmostEqual(vctrl_charge, 2.8e-12 * volts)

    def test_slow_oscillator_raises_vctrl(self):
        volts, _, _ = loop_bench.trim_step(-3e6, 1.4e9, 33e-12, 2.8e-12)
        self.assertGreater(volts, 0)

    def test_small_error_is_left(self):
        self.assertEqual(loop_bench.trim_step(0.5e6, 1.4e9, 33e-12, 2.8e-12), (0.0, 0.0, 0.0))

    def test_probe_adds_to_the_step(self):
        volts, _, _ = loop_bench.trim_step(2e6, 1.4e9, 33e-12, 2.8e-12, probe=0.015)
        self.assertAlmostEqual(volts, 0.015 - 2e6 / 1.4e9)
        self.assertEqual(loop_bench.trim_step(0.5e6, 1.4e9, 33e-12, 2.8e-12, probe=-0.015)[0], -0.015)

    def test_chord_between_checks(self):
        print("reading the whole deck's tuning chord")
        history = [{"vctrl": 0.55, "frequency": 19.40e9}]
        self.assertEqual(loop_bench.chord_kvco([], 0.55, 19.4e9, 1.7e9), 1.7e9)
        self.assertAlmostEqual(loop_bench.chord_kvco(history, 0.57, 19.43e9, 1.7e9), 1.5e9, delta=1)
        self.assertAlmostEqual(loop_bench.chord_kvco(history, 0.53, 19.37e9, 1.7e9), 1.5e9, delta=1)
        self.assertEqual(loop_bench.chord_kvco(history, 0.552, 19.403e9, 1.7e9), 1.7e9)
        with self.assertRaises(RuntimeError):
            loop_bench.chord_kvco(history, 0.57, 19.39e9, 1.7e9)

    def test_currents_follow_the_checks(self):
        history = [{"c1_charge": 2e-15, "vctrl_charge": 3e-16}, {"c1_charge": -1e-15, "vctrl_charge": 0.0}]
        currents = loop_bench.trim_currents(history)
        self.assertAlmostEqual(currents["qz1"], 2e-15 / loop_bench.TRIM_PULSE)
        self.assertAlmostEqual(currents["qv1"], 3e-16 / loop_bench.TRIM_PULSE)
        self.assertAlmostEqual(currents["qz2"], -1e-15 / loop_bench.TRIM_PULSE)
        self.assertEqual(currents["qz3"], 0.0)

    def test_trim_sources_rise_in_time(self):
        text = loop_bench.trim_checks("warm", "/root", "/run/warm.json")
        self.assertEqual(text.count("--hook trim"), len(loop_bench.TRIM_CHECKS))
        line = next(line for line in text.splitlines() if line.startswith("alter @itrim_c1"))
        words = line.split("= [")[1].split("]")[0].split()
        moments = [float(word) for word in words[0::2]]
        self.assertTrue(all(later > earlier for earlier, later in zip(moments, moments[1:])))
        self.assertIn("$qz3_value", words)


class ZeroStepTest(unittest.TestCase):
    def test_trapezoidal_slowing_is_undone(self):
        print("taking a 2 ps frequency to a zero step")
        self.assertAlmostEqual(loop_bench.zero_step(19.3e9, 2e-12) / 1e9, 19.3948, places=3)
        self.assertAlmostEqual(loop_bench.zero_step(19.3e9, 1e-15) / 1e9, 19.3, places=6)
        self.assertLess(loop_bench.zero_step(19.3e9, 1e-12), loop_bench.zero_step(19.3e9, 2e-12))


class ChordTest(unittest.TestCase):
    def test_count_on_the_channel_is_the_window(self):
        print("counting the controller's chord")
        self.assertEqual(loop_bench.chord_count(27 * 720e6, 27), 8192)
        self.assertEqual(loop_bench.chord_count(27 * 720e6 * (1 + 1e-3), 27), 8200)
        self.assertEqual(loop_bench.chord_count(27 * 720e6 * (1 - 1e-3), 27), 8183)

    def test_steeper_tuning_gets_a_lower_code(self):
        def trim(kvco):
            counts = [loop_bench.chord_count(27 * 720e6 + kvco * (volts - 0.62), 27) for volts in (0.42, 0.72)]
            return loop_bench.blockfit.rtl_trim(*counts, 27)
        self.assertLess(trim(1.7e9), trim(1.3e9))
        self.assertGreater(trim(1.3e9), trim(1.7e9))


class ForkTest(unittest.TestCase):
    LOCK = {"pulse_stop": 1.75e-9, "sample": 1.13e-9}

    def test_fork_a_share_after_the_edge(self):
        period = 1 / 720e6
        fork = loop_bench.fork_time(30e-9, 5e-12, self.LOCK, period)
        self.assertAlmostEqual(fork, 30e-9 + 5e-12 + loop_bench.FORK_SHARE * period)

    def test_late_pulse_fails(self):
        with self.assertRaises(RuntimeError):
            loop_bench.fork_time(30e-9, 0.0, {"pulse_stop": 1.389e-9 + 0.55e-9, "sample": 1.13e-9},
                                 1 / 720e6)

    def test_early_sample_fails(self):
        with self.assertRaises(RuntimeError):
            loop_bench.fork_time(30e-9, 0.0, {"pulse_stop": 1.75e-9, "sample": 0.6e-9}, 1 / 720e6)

    def test_finish_saves_or_closes(self):
        self.assertIn("snsave warm.snap", loop_bench.finish_lines("warm", "fork", 1.2))
        lines = loop_bench.finish_lines("whole", "close", 1.2, "/run/whole.json", 42)
        self.assertIn("alter @vss_hold", lines)
        self.assertIn("repeat 42", lines)
        self.assertIn("--hook check --state /run/whole.json", lines)
        self.assertIn("load whole_check.raw", lines)
        with self.assertRaises(RuntimeError):
            loop_bench.finish_lines("warm", "hold", 1.2)


if __name__ == "__main__":
    unittest.main()


class CorrectionSignTest(unittest.TestCase):
    def test_pulled_back_is_right(self):
        print("reading a 12% pull-back with C1 charged up as right")
        self.assertEqual(loop_bench.correction_sign(0.12, 0.07e-3), 1)

    def test_growing_error_is_wrong(self):
        print("reading a growing error as wrong")
        self.assertEqual(loop_bench.correction_sign(-0.016, 0.07e-3), -1)

    def test_charge_the_wrong_way_is_wrong(self):
        self.assertEqual(loop_bench.correction_sign(0.12, -0.07e-3), -1)

    def test_no_correction_fails(self):
        with self.assertRaises(Exception):
            loop_bench.correction_sign(0.0, 0.07e-3)
        with self.assertRaises(Exception):
            loop_bench.correction_sign(float("nan"), 0.07e-3)


class PresetChangesTest(unittest.TestCase):
    PRESET = {"band": 8, "amp": 2, "trim": 9, "vctrl": 0.6884}
    FOUND = {"band": 8, "trim": 9, "vctrl": 0.6902, "amp_hi": True}

    def test_fresh_preset_has_no_changes(self):
        print("passing a preset the loop's deck confirms")
        self.assertEqual(loop_bench.preset_changes(self.PRESET, self.FOUND), [])
        self.assertEqual(loop_bench.preset_changes(self.PRESET, {**self.FOUND, "trim": 10}), [])
        self.assertEqual(loop_bench.preset_changes(self.PRESET, {**self.FOUND, "trim": 8}), [])

    def test_band_trim_and_amplitude_are_named(self):
        print("naming a band, a trim and an amplitude code that no longer hold")
        changes = loop_bench.preset_changes(self.PRESET, {**self.FOUND, "band": 7, "trim": 11, "amp_hi": False})
        self.assertEqual(changes, ["band 8 to 7", "amplitude code 2 does not set amp_hi", "trim 9 to 11"])
        changes = loop_bench.preset_changes({**self.PRESET, "band": 7, "trim": 11}, self.FOUND)
        self.assertEqual(changes, ["band 7 to 8", "trim 11 to 9"])

    def test_vctrl_off_either_way_is_a_change(self):
        for vctrl in (0.6884 + 0.015, 0.6884 - 0.015):
            changes = loop_bench.preset_changes(self.PRESET, {**self.FOUND, "vctrl": vctrl})
            self.assertEqual(len(changes), 1)
            self.assertIn("vctrl", changes[0])

    def test_missing_field_fails(self):
        with self.assertRaises(KeyError):
            loop_bench.preset_changes(self.PRESET, {"band": 8, "vctrl": 0.6884, "amp_hi": True})
