import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model  # noqa: E402
import trim  # noqa: E402

PRINTED = "plus_a = 1.005e-03\nminus_a = -0.995e-03\nasleep_a = 0.000000000e+00\n"


class Error(unittest.TestCase):
    def test_known_answer(self):
        # 1 % high on the plus side, 0.5 % low on the minus side
        worst = model.error_pct({"plus": 1.01e-3, "minus": -0.995e-3}, {"plus": 1.0e-3, "minus": -1.0e-3})
        self.assertAlmostEqual(worst, 1.0, places=6)

    def test_worst_in_both_orders(self):
        reference = {"plus": 1.0e-3, "minus": -1.0e-3}
        self.assertAlmostEqual(model.error_pct({"plus": 1.03e-3, "minus": -1.01e-3}, reference), 3.0, places=6)
        self.assertAlmostEqual(model.error_pct({"plus": 1.01e-3, "minus": -1.03e-3}, reference), 3.0, places=6)

    def test_sign_error_is_large(self):
        # a model with the wrong sign is 200 % out, never a match
        worst = model.error_pct({"plus": -1.0e-3, "minus": 1.0e-3}, {"plus": 1.0e-3, "minus": -1.0e-3})
        self.assertAlmostEqual(worst, 200.0, places=6)

    def test_zero_reference_fails(self):
        with self.assertRaises(trim.BenchError):
            model.error_pct({"plus": 1.0e-3}, {"plus": 0.0})


class Currents(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(model.currents(PRINTED), {"plus": 1.005e-3, "minus": -0.995e-3, "asleep": 0.0})

    def test_missing_line_fails(self):
        with self.assertRaises(trim.BenchError):
            model.currents(PRINTED.replace("minus_a", "minus"))

    def test_garbled_value_fails(self):
        with self.assertRaises(trim.BenchError):
            model.currents(PRINTED.replace("-0.995e-03", "-0.9x5e-03"))
        with self.assertRaises(trim.BenchError):
            model.currents(PRINTED.replace("-0.995e-03", "nan"))

    def test_reported_error_fails(self):
        with self.assertRaises(trim.BenchError):
            model.currents("<command line>: error: invalid value specified for defparam\n" + PRINTED)

    def test_repeated_line_fails(self):
        with self.assertRaises(trim.BenchError):
            model.currents(PRINTED + "plus_a = 2e-3\n")


class FullScale(unittest.TestCase):
    def test_temperature_law(self):
        # 0.80 V at 27 C; 0.94 V at 85 C
        self.assertAlmostEqual(model.full_scale_input(27.0), 0.80, places=9)
        self.assertAlmostEqual(model.full_scale_input(85.0), 0.80 * (358.15 / 300.15) ** 0.9, places=9)
        self.assertAlmostEqual(model.full_scale_input(85.0), 0.94, delta=0.005)


if __name__ == "__main__":
    unittest.main()
