import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import measure  # noqa: E402


def write(rows, folder, name):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return path


def run(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = measure.main(argv)
    figures = {}
    for line in out.getvalue().splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return status, figures


class Linearity(unittest.TestCase):
    def test_quadratic_term(self):
        # best-fit deviation of b*x^2 on a symmetric grid is 2b/3 at the ends
        x = np.linspace(-1, 1, 201)
        slope, pct = measure.linearity(x, 2.5e-3 * x + 30e-6 * x**2)
        self.assertAlmostEqual(slope, 2.5e-3, delta=1e-7)
        self.assertAlmostEqual(pct, 1.0, delta=0.01)

    def test_sign_is_kept(self):
        x = np.linspace(-1, 1, 21)
        slope, pct = measure.linearity(x, -2e-3 * x)
        self.assertLess(slope, 0)
        self.assertAlmostEqual(pct, 0.0, delta=1e-9)

    def test_rejects_short_or_unordered(self):
        with self.assertRaises(measure.MeasureError):
            measure.linearity([0, 1, 2], [0, 1, 2])
        with self.assertRaises(measure.MeasureError):
            measure.linearity([0, 2, 1, 3, 4], [0, 1, 2, 3, 4])


class PhaseMargin(unittest.TestCase):
    # DC gain 1e4, first pole at 100 Hz, so unity near 1 MHz, second pole at ratio * 1 MHz
    def transfer(self, f, pole_ratio, sign=1):
        s = 2j * np.pi * np.asarray(f, float)
        p1, p2 = 2 * np.pi * 100, 2 * np.pi * 1e6 * pole_ratio
        return sign * 1e4 / (1 + s / p1) / (1 + s / p2)

    def loop(self, pole_ratio, sign=1):
        f = np.logspace(0, 9, 901)
        return f, self.transfer(f, pole_ratio, sign)

    def exact(self, pole_ratio):
        lo, hi = 1.0, 1e9
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if abs(self.transfer(mid, pole_ratio)) > 1 else (lo, mid)
        return 180 + math.degrees(np.angle(self.transfer(lo, pole_ratio)))

    def test_second_pole_at_crossover(self):
        f, t = self.loop(1.0)
        self.assertAlmostEqual(measure.phase_margin(f, t), self.exact(1.0), delta=0.3)
        self.assertAlmostEqual(self.exact(1.0), 51.8, delta=0.3)

    def test_second_pole_at_half_crossover(self):
        f, t = self.loop(0.5)
        self.assertAlmostEqual(measure.phase_margin(f, t), self.exact(0.5), delta=0.3)

    def test_positive_feedback_fails(self):
        f, t = self.loop(1.0, sign=-1)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(f, t)

    def test_no_crossing_fails(self):
        f = np.logspace(0, 3, 31)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(f, 10 * np.ones_like(f))
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(f, 0.5 * np.ones_like(f))

    def test_worst_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, ratio in (("good", 3.0), ("poor", 0.5)):
                f, t = self.loop(ratio)
                paths.append(write(zip(f, t.real, t.imag), folder, name))
            for order in (paths, paths[::-1]):
                status, figures = run(["phase-margin"] + order)
                self.assertEqual(status, 0)
                self.assertAlmostEqual(figures["phase_margin_deg"], self.exact(0.5), delta=0.3)


class Biphasic(unittest.TestCase):
    def pair(self, second=-2e-3):
        t = np.arange(0, 300e-6, 0.1e-6)
        i = np.where((t >= 50e-6) & (t < 150e-6), 2e-3, 0.0)
        i = np.where((t >= 170e-6) & (t < 270e-6), second, i)
        return t, i

    def test_known_imbalance(self):
        t, i = self.pair(-1.98e-3)
        net, error, amplitudes = measure.biphasic(t, i, 50e-6, 100e-6, 20e-6, 5e-6)
        self.assertAlmostEqual(net, 1.0, delta=0.01)
        self.assertAlmostEqual(error, 1.0, delta=0.01)
        self.assertGreater(amplitudes[0], 0)

    def test_worst_phase_in_both_orders(self):
        t, i = self.pair(-1.9e-3)
        self.assertAlmostEqual(measure.biphasic(t, i, 50e-6, 100e-6, 20e-6)[1], 5.0, delta=0.01)
        self.assertAlmostEqual(measure.biphasic(t, -i[::-1] * 0 + i * -1, 50e-6, 100e-6, 20e-6)[1], 5.0, delta=0.01)
        t2 = t.copy()
        i2 = np.where((t >= 50e-6) & (t < 150e-6), 1.9e-3, 0.0)
        i2 = np.where((t >= 170e-6) & (t < 270e-6), -2e-3, i2)
        self.assertAlmostEqual(measure.biphasic(t2, i2, 50e-6, 100e-6, 20e-6)[1], 5.0, delta=0.01)

    def test_same_sign_phases_fail(self):
        t, i = self.pair(2e-3)
        with self.assertRaises(measure.MeasureError):
            measure.biphasic(t, i, 50e-6, 100e-6, 20e-6)

    def test_window_outside_record_fails(self):
        t, i = self.pair()
        with self.assertRaises(measure.MeasureError):
            measure.biphasic(t, i, 250e-6, 100e-6, 20e-6)


class Wake(unittest.TestCase):
    # WAKE at 5 us, released with drive at 18 us, shorted again at 41 us,
    # asleep at 45 us, awake at 55 us and released at zero drive at 70 us
    def record(self, glitch_hold=15e-6, glitch_release=25e-6):
        t = np.arange(0, 85e-6, 0.01e-6)
        wake = np.where((t > 5e-6) & (t < 45e-6) | (t > 55e-6), 1.8, 0.0)
        gate = np.where((t > 18e-6) & (t < 41e-6) | (t > 70e-6), 0.0, 5.0)
        i = np.where((t > 18e-6) & (t < 41e-6), 1e-3 * (1 - np.exp(-(t - 18e-6) / 0.5e-6)), 0.0)
        i = i + np.where(np.abs(t - 10e-6) < 0.05e-6, glitch_hold, 0.0)
        i = i + np.where(np.abs(t - 72e-6) < 0.05e-6, -glitch_release, 0.0)
        return t, i, wake, gate

    def measure(self, t, i, wake, gate, release=10e-6):
        return measure.wake(t, i, wake, gate, 0.9, 2.5, 30e-6, release)

    def test_settle_and_glitch(self):
        settle, glitch = self.measure(*self.record())
        self.assertAlmostEqual(settle, 13e-6 + 0.5e-6 * math.log(100), delta=0.02e-6)
        self.assertAlmostEqual(glitch, 25e-6, delta=0.1e-6)

    def test_glitch_in_both_orders(self):
        self.assertAlmostEqual(self.measure(*self.record(25e-6, 15e-6))[1], 25e-6, delta=0.1e-6)

    def test_drive_phase_is_not_a_glitch(self):
        # 1 mA flows while the switch is open with drive; it must not be read
        self.assertLess(self.measure(*self.record(1e-6, 2e-6))[1], 3e-6)

    def test_glitch_past_the_release_window_is_not_read(self):
        t, i, wake, gate = self.record(1e-6, 2e-6)
        i = i + np.where(np.abs(t - 82e-6) < 0.05e-6, 40e-6, 0.0)
        self.assertLess(self.measure(t, i, wake, gate)[1], 3e-6)
        self.assertAlmostEqual(self.measure(t, i, wake, gate, release=14e-6)[1], 40e-6, delta=0.1e-6)

    def test_missing_zero_drive_release_fails(self):
        t, i, wake, gate = self.record()
        with self.assertRaises(measure.MeasureError):
            self.measure(t, i, wake, np.where(t > 41e-6, 5.0, gate))

    def test_release_window_past_record_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.measure(*self.record(), release=20e-6)

    def test_switch_open_before_wake_fails(self):
        # the sequencer's outputs were unknown until a clocked state set them
        t, i, wake, gate = self.record()
        with self.assertRaises(measure.MeasureError):
            self.measure(t, i, wake, np.where((t > 0.5e-6) & (t < 1.5e-6), 0.0, gate))
        with self.assertRaises(measure.MeasureError):
            self.measure(t, i, wake, np.where(t < 1.5e-6, 0.0, gate))

    def test_wake_edge_direction(self):
        # a WAKE that only falls must not be taken as the wake edge
        t, i, wake, gate = self.record()
        with self.assertRaises(measure.MeasureError):
            self.measure(t, i, 1.8 - np.where(t > 5e-6, 1.8, 0.0), gate)


class Tables(unittest.TestCase):
    def test_missing_file_fails(self):
        status, _ = run(["linearity", "/nonexistent/table.txt"])
        self.assertEqual(status, 1)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bad.txt")
            with open(path, "w") as handle:
                handle.write("0 1\n1 nan\n2 x\n")
            self.assertEqual(run(["linearity", path])[0], 1)
            with open(path, "w") as handle:
                handle.write("0 1 0\n1 2 1\n")
            self.assertEqual(run(["linearity", path])[0], 1)

    def test_both_layouts(self):
        with tempfile.TemporaryDirectory() as folder:
            f = np.logspace(0, 9, 91)
            t = 1e6 / (1j * f)
            single = write(zip(f, t.real, t.imag), folder, "single")
            repeated = write(zip(f, t.real, f, t.imag), folder, "repeated")
            self.assertEqual(run(["phase-margin", single])[1], run(["phase-margin", repeated])[1])
            shifted = write(zip(f, t.real, f * 1.01, t.imag), folder, "shifted")
            self.assertEqual(run(["phase-margin", shifted])[0], 1)


if __name__ == "__main__":
    unittest.main()
