"""Figure line tests"""

import contextlib
import io
import unittest

from scripts.figures import print_figures


class PrintTest(unittest.TestCase):
    def run_print(self, figures, digits=2):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = print_figures(figures, "tool", digits)
        return code, out.getvalue(), err.getvalue()

    def test_values_print_as_lines(self):
        print("printing two figures")
        code, out, _ = self.run_print([("a_ps", 12.345), ("count", 3)])
        self.assertEqual(code, 0)
        self.assertEqual(out, "a_ps = 12.35\ncount = 3\n")

    def test_digits_are_kept(self):
        _, out, _ = self.run_print([("a_ps", -0.5)], digits=3)
        self.assertEqual(out, "a_ps = -0.500\n")

    def test_failed_figure_prints_nothing_and_fails(self):
        code, out, err = self.run_print([("a_ps", ValueError("no edge")), ("b_ps", 1.0)])
        self.assertEqual(code, 1)
        self.assertEqual(out, "b_ps = 1.00\n")
        self.assertIn("a_ps not measured: no edge", err)
