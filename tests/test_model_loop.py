"""Loop deck template tests"""

import re
import unittest

from model import loop_model


def osdi_paths():
    return {name: f"/run/{name}.osdi" for name in ("osc", "divphase", "tuning")}


class RenderTest(unittest.TestCase):
    def render(self, params=None, pulsed=False):
        controller = loop_model.static_controller(loop_model.locked_levels(5, 4, 8, 27))
        return loop_model.render(params or {}, loop_model.default_tuning(), controller,
                                 "tran 100p 1u 0 100p uic", osdi_paths(), pulsed=pulsed)

    def test_fields_filled(self):
        print("rendering the loop template in Locked")
        text = self.render({"nratio": 28, "kss": 0.8e-6})
        self.assertNotIn("@", text)
        self.assertIn("pre_osdi /run/osc.osdi", text)
        self.assertRegex(text, r"\.param vdd=1\.2 fref=720e6 nratio=28 ")
        self.assertRegex(text, r"\bkss=8e-07\b")
        self.assertIn("c0_15=21.39", text)

    def test_static_levels(self):
        print("static controller levels: one source each, bridged into the digital nodes")
        text = loop_model.static_controller(loop_model.locked_levels(5, 4, 9, 27))
        self.assertIn("vband0 band0_level 0 1", text)
        self.assertIn("vband1 band1_level 0 0", text)
        self.assertIn("vband2 band2_level 0 1", text)
        self.assertIn("vtrim3 trim3_level 0 1", text)
        self.assertIn("vp0 p0_level 0 1", text)
        self.assertIn("vp3 p3_level 0 1", text)
        self.assertIn("vss_hold ss_hold_level 0 0", text)
        self.assertIn("vff_hold ff_hold_level 0 1", text)
        sources = [line for line in text.splitlines() if line.startswith("v")]
        self.assertEqual(len(sources), len(loop_model.INPUTS))
        self.assertRegex(text, r"astatic \[band0_level .*\]\n\+ \[band0 .*act_clr\] tobit")

    def test_unknown_input_fails(self):
        with self.assertRaises(loop_model.ModelError):
            loop_model.static_controller({"bnad0": 1})

    def test_unknown_parameter_fails(self):
        with self.assertRaises(loop_model.ModelError):
            self.render({"no_such_knob": 1})

    def test_short_tuning_table_fails(self):
        with self.assertRaises(loop_model.ModelError):
            loop_model.tuning_card(loop_model.default_tuning()[:15])

    def test_reference_phase(self):
        print("placing the d_osc edges: rise at 200 ps on a 1.389 ns period")
        period = 1 / 720e6
        phase = loop_model.clock_phase(200e-12, period, 0.5)
        self.assertAlmostEqual(phase, (0.5 - 200e-12 / period) * 360, places=6)
        # measured on ngspice's d_osc: duty 0.3 and phase 90 rise at 0.45 of the period
        self.assertAlmostEqual(loop_model.clock_phase(0.45e-9, 1e-9, 0.3), 90.0, places=6)

    def test_pulsed_gate(self):
        averaged = self.render()
        pulsed = self.render(pulsed=True)
        self.assertIn("vgate gate 0 {tp_share}", averaged)
        self.assertNotIn("vgate gate 0", pulsed)
        self.assertRegex(pulsed, r"duty_cycle=\{tp_share\}")

    def test_spice_numbers(self):
        self.assertAlmostEqual(loop_model.spice_number("2.5p"), 2.5e-12)
        self.assertAlmostEqual(loop_model.spice_number("4k"), 4e3)
        self.assertAlmostEqual(loop_model.spice_number("1meg"), 1e6)
        with self.assertRaises(ValueError):
            loop_model.spice_number("{vdd/2}")

    def test_template_defaults(self):
        values = loop_model.template_defaults()
        self.assertEqual(values["nratio"], 27)
        self.assertAlmostEqual(values["c1"], 33e-12)
        self.assertAlmostEqual(values["tref0"], 200e-12)

    def test_ratio_read_from_p(self):
        print("the divider divides by 16 + p as the controller sets it")
        text = self.render()
        self.assertIn("bratio ratio 0 v=16 + (v(p0_a)>0.5) + 2*(v(p1_a)>0.5)", text)
        self.assertRegex(text, r"ndiv theta slip steps divgate_a alive freq temp ratio ")

    def test_marker_once(self):
        text = loop_model.TEMPLATE.read_text()
        self.assertEqual(len(re.findall(r"\* @CONTROLLER@", text)), 1)



class LeakTableTest(unittest.TestCase):
    def test_table_against_vctrl_held_at_its_ends(self):
        print("leakage against vctrl: a table in nA, clamped to the measured range, or leak_na alone")
        card = loop_model.leak_card([[0.89, 0.02], [0.25, -9.08], [0.57, -1.18]])
        self.assertEqual(card, "pwl(min(max(v(vctrl), 0.2500), 0.8900), 0.2500, -9.08, 0.5700, -1.18, 0.8900, 0.02)")
        controller = loop_model.static_controller(loop_model.locked_levels(5, 4, 8, 27))
        text = loop_model.render({}, loop_model.default_tuning(), controller, "op", osdi_paths(),
                                 leak_table=[[0.25, -9.08], [0.89, 0.02]])
        self.assertIn("bleak vctrl 0 i=leak_sign*pwl(min(max(v(vctrl), 0.2500), 0.8900)", text)
        plain = loop_model.render({}, loop_model.default_tuning(), controller, "op", osdi_paths())
        self.assertIn("bleak vctrl 0 i=leak_sign*leak_na*1e-9", plain)

    def test_short_or_garbled_table_fails(self):
        with self.assertRaises(loop_model.ModelError):
            loop_model.leak_card([[0.25, 1.0]])
        with self.assertRaises(loop_model.ModelError):
            loop_model.leak_card([[0.25, 1.0], [0.25, 2.0]])
        with self.assertRaises(loop_model.ModelError):
            loop_model.leak_card([[0.25, 1.0], [0.5, float("nan")]])

if __name__ == "__main__":
    unittest.main()
