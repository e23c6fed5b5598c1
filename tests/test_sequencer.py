import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import sequencer  # noqa: E402

PRINTED = ("FAIL at 12.0 ns: an example line\nlatency_min_us = 2.001\nlatency_max_us = 2.999\nsettle_us = 2\n"
           "least_lead_us = 4.999\nfailures = 3\nunknown_outputs = 0\n")


class Figures(unittest.TestCase):
    def test_known_answer(self):
        values = sequencer.figures(PRINTED)
        self.assertEqual(values["failures"], 3.0)
        self.assertEqual(values["least_lead_us"], 4.999)
        self.assertEqual(values["unknown_outputs"], 0.0)

    def test_missing_figure_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.figures(PRINTED.replace("unknown_outputs = 0\n", ""))

    def test_garbled_figure_fails(self):
        with self.assertRaises(sequencer.BenchError):
            sequencer.figures(PRINTED.replace("failures = 3", "failures = three"))


if __name__ == "__main__":
    unittest.main()
