import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import records  # noqa: E402

BENCH = "# trim code 0\ntransfer_ma_per_v = 2.51\noffset_ua = -3.5\ntrim_step_ua = 2.7\nsettle_us = 0.34\nerror_pct = 0.4\n"


def printed(pairs=5, skip=None):
    lines = [f"trim {s} {c} {(c if s else -c) * 2.7e-6 - 3.5e-6:.9e}" for s in (0, 1) for c in range(32)
             if (s, c) != skip]
    lines += ["chosen 1 1 8.0e-07", f"train {pairs} 1.0e-03 -0.999e-03"]
    return "\n".join(lines) + "\n"


class BenchFigures(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(records.bench_figures(BENCH),
                         {"transfer_ma_per_v": 2.51, "offset_ua": -3.5, "trim_step_ua": 2.7, "settle_us": 0.34})

    def test_missing_figure_fails(self):
        with self.assertRaises(records.RecordError):
            records.bench_figures(BENCH.replace("settle_us", "settle"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            records.bench_figures(BENCH.replace("2.51", "2.5x1"))


class ModelOutput(unittest.TestCase):
    def test_known_answer(self):
        table, chosen, train = records.model_output(printed(), 5)
        self.assertAlmostEqual(table[(1, 31)], 31 * 2.7e-6 - 3.5e-6, places=12)
        self.assertAlmostEqual(table[(0, 31)], -31 * 2.7e-6 - 3.5e-6, places=12)
        self.assertEqual(chosen, (1, 1, 8.0e-7))
        self.assertEqual(train, (1.0e-3, -0.999e-3))

    def test_missing_code_fails(self):
        with self.assertRaises(records.RecordError):
            records.model_output(printed(skip=(1, 17)), 5)

    def test_train_of_another_length_fails(self):
        with self.assertRaises(records.RecordError):
            records.model_output(printed(pairs=4), 5)


class NetCharge(unittest.TestCase):
    def test_known_answer(self):
        # 1000 pairs of 200 nC each way, 0.2 nC net per pair: 0.1 % of a phase
        self.assertAlmostEqual(records.net_charge_pct(200.2e-6, -200.0e-6, 1000), 0.1, places=9)

    def test_sign_follows_the_net(self):
        self.assertAlmostEqual(records.net_charge_pct(200.0e-6, -200.2e-6, 1000), -0.1, places=9)


if __name__ == "__main__":
    unittest.main()
