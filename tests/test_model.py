import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402

POINTS = "".join(f"point {role} {side} {value}\n" for role, side, value in (
    ("search", "plus", "1.005e-03"), ("search", "minus", "-0.995e-03"), ("high", "plus", "1.045e-03"),
    ("high", "minus", "-0.955e-03"), ("low", "plus", "0.965e-03"), ("low", "minus", "-1.035e-03")))
TRACE = "".join(f"trace {k * 1e-8 + 5e-9:.6e} {1e-3 * (1 - math.exp(-(k * 1e-8) / 1e-7)):.9e}\n" for k in range(50))
PRINTED = POINTS + TRACE + "asleep_a = 0.000000000e+00\n"


def first_order(t, tau, final=1e-3):
    return final * (1 - np.exp(-np.maximum(t, 0) / tau))


class Error(unittest.TestCase):
    def test_known_answer(self):
        # 1 % high on the plus side, 0.5 % low on the minus side
        worst = model.error_pct({"plus": 1.01e-3, "minus": -0.995e-3}, {"plus": 1.0e-3, "minus": -1.0e-3})
        self.assertAlmostEqual(worst, 1.0, places=6)

    def test_worst_in_both_orders(self):
        reference = {"plus": 1.0e-3, "minus": -1.0e-3}
        self.assertAlmostEqual(model.error_pct({"plus": 1.03e-3, "minus": -1.01e-3}, reference), 3.0, places=6)
        self.assertAlmostEqual(model.error_pct({"plus": 1.01e-3, "minus": -1.03e-3}, reference), 3.0, places=6)

    def test_flipped_trim_sign_is_large(self):
        # 16 codes of 2.7 uA: a model that takes the sign the wrong way round is out by 8.6 %
        transistors = {("high", "plus"): 1.0432e-3, ("low", "plus"): 0.9568e-3}
        flipped = {("high", "plus"): 0.9568e-3, ("low", "plus"): 1.0432e-3}
        self.assertAlmostEqual(model.error_pct(flipped, transistors), 100 * 0.0864 / 0.9568, places=6)

    def test_zero_reference_fails(self):
        with self.assertRaises(trim.BenchError):
            model.error_pct({"plus": 1.0e-3}, {"plus": 0.0})


class Transfer(unittest.TestCase):
    drive = np.round(np.arange(-1.0, 1.0001, 0.2), 9)

    def test_straight_line(self):
        # 2.5 mA/V with 10 uA of offset: the slope over exactly +-2 mA
        self.assertAlmostEqual(model.transfer(self.drive, 2.5e-3 * self.drive + 10e-6), 2.5e-3, delta=1e-12)

    def test_points_beyond_full_scale_are_left_out(self):
        # a clamp at 2.2 mA must not pull the slope down
        current = np.clip(2.5e-3 * self.drive, -2.2e-3, 2.2e-3)
        self.assertAlmostEqual(model.transfer(self.drive, current), 2.5e-3, delta=1e-12)

    def test_too_few_points_fail(self):
        with self.assertRaises(trim.BenchError):
            model.transfer(self.drive, 6e-3 * self.drive)

    def test_sweep_short_of_full_scale_fails(self):
        with self.assertRaises(trim.BenchError):
            model.transfer(self.drive, 1.5e-3 * self.drive)


class HalfScale(unittest.TestCase):
    drive = np.round(np.arange(-1.0, 1.0001, 0.2), 9)

    def test_healthy_sweep_uses_the_crossings(self):
        slope, inputs, fallback = model.half_scale(self.drive, 2.5e-3 * self.drive + 50e-6)
        self.assertAlmostEqual(slope, 2.5e-3, delta=1e-12)
        self.assertAlmostEqual(inputs["plus"], 0.38, delta=1e-9)
        self.assertAlmostEqual(inputs["minus"], -0.42, delta=1e-9)
        self.assertEqual(fallback, "")

    def test_stuck_half_falls_back_to_the_sweep_line(self):
        # the negative half stuck at -0.14 mA, as with a starved op-amp sink
        current = np.where(self.drive < 0, -0.14e-3, 1.2e-3 * self.drive)
        slope, offset = np.polyfit(self.drive, current, 1)
        found, inputs, fallback = model.half_scale(self.drive, current)
        self.assertAlmostEqual(found, slope, delta=1e-12)
        self.assertAlmostEqual(inputs["minus"], (-1e-3 - offset) / slope, delta=1e-9)
        self.assertLess(inputs["minus"], -1.0)
        self.assertIn("rise", fallback)

    def test_falling_sweep_fails(self):
        with self.assertRaises(trim.BenchError):
            model.half_scale(self.drive, -2.5e-3 * self.drive)


class Crossing(unittest.TestCase):
    drive = np.round(np.arange(-1.0, 1.0001, 0.2), 9)

    def test_known_answer_of_each_sign(self):
        current = 2.5e-3 * self.drive + 50e-6
        self.assertAlmostEqual(model.crossing(self.drive, current, 1e-3), 0.38, delta=1e-12)
        self.assertAlmostEqual(model.crossing(self.drive, current, -1e-3), -0.42, delta=1e-12)

    def test_falling_or_short_sweep_fails(self):
        with self.assertRaises(trim.BenchError):
            model.crossing(self.drive, -2.5e-3 * self.drive, 1e-3)
        with self.assertRaises(trim.BenchError):
            model.crossing(self.drive, 0.5e-3 * self.drive, 1e-3)
        with self.assertRaises(measure.MeasureError):
            model.crossing(self.drive[::-1], 2.5e-3 * self.drive[::-1], 1e-3)


class SettleError(unittest.TestCase):
    t = np.linspace(0, 4e-6, 40001)

    def test_matching_traces(self):
        error, settle, settle_model = model.settle_error_pct((self.t, first_order(self.t, 1e-7)),
                                                             (self.t, first_order(self.t, 1e-7)))
        self.assertAlmostEqual(error, 0.0, places=9)
        self.assertAlmostEqual(settle, 1e-7 * math.log(100), delta=2e-10)

    def test_slow_or_fast_model_in_both_orders(self):
        # one settles in twice the time of the other: at the earlier 1 % point, the slower is 10 % off
        slow, fast = first_order(self.t, 2e-7), first_order(self.t, 1e-7)
        for model_i, transistor_i in ((slow, fast), (fast, slow)):
            error, _, _ = model.settle_error_pct((self.t, model_i), (self.t, transistor_i))
            self.assertAlmostEqual(error, 9.0, delta=0.01)

    def test_other_final_value(self):
        error, _, _ = model.settle_error_pct((self.t, first_order(self.t, 1e-7, 1.03e-3)),
                                             (self.t, first_order(self.t, 1e-7)))
        self.assertAlmostEqual(error, 3.0, delta=0.01)

    def test_traces_that_never_settle_fail(self):
        short = self.t[self.t < 3e-7]
        with self.assertRaises(trim.BenchError):
            model.settle_error_pct((short, first_order(short, 1e-6)), (short, first_order(short, 1e-6)))


class Released(unittest.TestCase):
    t = np.linspace(-0.5e-6, 2.5e-6, 301)

    def test_known_record(self):
        t, i = model.released(self.t, first_order(self.t, 1e-7))
        self.assertEqual(len(t), 301)

    def test_current_while_shorted_fails(self):
        with self.assertRaises(trim.BenchError):
            model.released(self.t, first_order(self.t, 1e-7) + 20e-6)

    def test_record_without_release_fails(self):
        with self.assertRaises(trim.BenchError):
            model.released(self.t + 1e-6, first_order(self.t, 1e-7))


class Currents(unittest.TestCase):
    def test_known_answer(self):
        points, (t, i), asleep = model.currents(PRINTED)
        self.assertEqual(points[("high", "plus")], 1.045e-3)
        self.assertEqual(points[("low", "minus")], -1.035e-3)
        self.assertEqual(len(points), 6)
        self.assertEqual(asleep, 0.0)
        # the trace starts at the release, where the muted model gives nothing
        self.assertEqual((t[0], i[0]), (0.0, 0.0))
        self.assertAlmostEqual(t[1], 5e-9, delta=1e-15)
        self.assertEqual(len(t), 51)

    def test_missing_line_fails(self):
        for text in (PRINTED.replace("point low minus", "point low"), PRINTED.replace("asleep_a", "asleep"),
                     POINTS + "asleep_a = 0\n"):
            with self.assertRaises(trim.BenchError):
                model.currents(text)

    def test_garbled_value_fails(self):
        for text in (PRINTED.replace("-0.995e-03", "-0.9x5e-03"), PRINTED.replace("-0.995e-03", "nan"),
                     PRINTED.replace("asleep_a = 0.000000000e+00", "asleep_a = 0.0x"),
                     PRINTED.replace("trace 5.000000e-09", "trace 5.0x0000e-09")):
            with self.assertRaises(trim.BenchError):
                model.currents(text)

    def test_reported_error_fails(self):
        with self.assertRaises(trim.BenchError):
            model.currents("<command line>: error: invalid value specified for defparam\n" + PRINTED)

    def test_repeated_line_fails(self):
        with self.assertRaises(trim.BenchError):
            model.currents(PRINTED + "point high plus 2e-3\n")
        with self.assertRaises(trim.BenchError):
            model.currents(PRINTED + "asleep_a = 0\n")


class Roles(unittest.TestCase):
    def test_fixed_code_of_each_sign(self):
        self.assertEqual(model.roles(3, 0), {"search": (3, 0), "high": (16, 1), "low": (16, 0)})


if __name__ == "__main__":
    unittest.main()
