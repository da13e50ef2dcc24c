"""Loop budget tests"""

import unittest

from model import loop_budget


class CrossoverTest(unittest.TestCase):
    def test_proportional_path_alone(self):
        print("checking fc of a pure integrator with R1")
        fc, margin = loop_budget.crossover(1e-6, 1e9, 4e3, 1.0, 1e-18)
        self.assertAlmostEqual(fc / 4e6, 1.0, places=3)
        self.assertAlmostEqual(margin, 90.0, places=1)

    def test_plan_values(self):
        fc, margin = loop_budget.crossover(0.85e-6, 1.45e9, 4e3, 33e-12, 2.5e-12)
        self.assertAlmostEqual(fc / 1e6, 4.58, delta=0.02)
        self.assertAlmostEqual(margin, 60.3, delta=0.2)

    def test_delay_costs_margin(self):
        _, plain = loop_budget.crossover(0.85e-6, 1.45e9, 4e3, 33e-12, 2.5e-12)
        _, delayed = loop_budget.crossover(0.85e-6, 1.45e9, 4e3, 33e-12, 2.5e-12, delay=5e-9)
        self.assertAlmostEqual(plain - delayed, 360 * 4.58e6 * 5e-9, delta=0.3)

    def test_no_crossing_fails(self):
        with self.assertRaises(ValueError):
            loop_budget.crossover(1e-3, 1e12, 4e3, 33e-12, 2.5e-12)


if __name__ == "__main__":
    unittest.main()
