import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim  # noqa: E402

UA = 1e-6


def linear_dac(untrimmed, high_step, low_step, bend=None):
    """Stub of trim.offsets: the offset left at each (code, sign), with an optional bend at one code."""
    calls = []

    def offsets(env, name, codes):
        calls.append(list(codes))
        left = []
        for code, sign in codes:
            value = untrimmed + code * (high_step if sign else low_step)
            if bend and code >= bend[0]:
                value += bend[1]
            left.append(value)
        return left
    return offsets, calls


class Choose(unittest.TestCase):
    def test_negative_offset_takes_the_raising_sign(self):
        # -20 uA, sign 1 adds 5 uA a code: four codes
        self.assertEqual(trim.choose(-20 * UA, -20 * UA + 31 * 5 * UA, -20 * UA - 31 * 5 * UA), (1, 4))

    def test_positive_offset_takes_the_lowering_sign(self):
        self.assertEqual(trim.choose(20 * UA, 20 * UA + 31 * 5 * UA, 20 * UA - 31 * 5 * UA), (0, 4))

    def test_unequal_steps_in_both_orders(self):
        # sign 1 steps 5 uA, sign 0 steps 3 uA: each offset takes its own sign's step
        self.assertEqual(trim.choose(-21 * UA, -21 * UA + 31 * 5 * UA, -21 * UA - 31 * 3 * UA), (1, 4))
        self.assertEqual(trim.choose(21 * UA, 21 * UA + 31 * 5 * UA, 21 * UA - 31 * 3 * UA), (0, 7))
        self.assertEqual(trim.choose(21 * UA, 21 * UA + 31 * 3 * UA, 21 * UA - 31 * 5 * UA), (0, 4))
        self.assertEqual(trim.choose(-21 * UA, -21 * UA + 31 * 3 * UA, -21 * UA - 31 * 5 * UA), (1, 7))

    def test_dac_wired_the_other_way(self):
        # sign 1 lowers the current: a negative offset then needs sign 0
        self.assertEqual(trim.choose(-20 * UA, -20 * UA - 31 * 5 * UA, -20 * UA + 31 * 5 * UA), (0, 4))

    def test_code_is_held_at_full_scale(self):
        self.assertEqual(trim.choose(-500 * UA, -500 * UA + 31 * 5 * UA, -500 * UA - 31 * 5 * UA), (1, 31))

    def test_no_sign_that_helps_fails(self):
        with self.assertRaises(trim.BenchError):
            trim.choose(-20 * UA, -20 * UA, -20 * UA)
        with self.assertRaises(trim.BenchError):
            trim.choose(-20 * UA, -30 * UA, -40 * UA)

    def test_garbled_or_missing_input_fails(self):
        for bad in (float("nan"), float("inf"), None, "1e-6", True):
            with self.assertRaises(trim.BenchError):
                trim.choose(bad, 135 * UA, -175 * UA)
            with self.assertRaises(trim.BenchError):
                trim.choose(-20 * UA, bad, -175 * UA)


class SearchFrom(unittest.TestCase):
    def search(self, untrimmed, high_step, low_step, bend=None):
        offsets, calls = linear_dac(untrimmed, high_step, low_step, bend)
        plus, minus = untrimmed + 31 * high_step, untrimmed + 31 * low_step
        with mock.patch.object(trim, "offsets", offsets):
            return trim.search_from({}, untrimmed, plus, minus), calls

    def test_first_code_and_its_neighbours(self):
        # -12 uA at 5 uA a code: first guess 2, codes 1 to 3 tried, 2 leaves -2 uA
        (code, sign, left), calls = self.search(-12 * UA, 5 * UA, -5 * UA)
        self.assertEqual(calls, [[(1, 1), (2, 1), (3, 1)]])
        self.assertEqual((code, sign), (2, 1))
        self.assertAlmostEqual(left, -2 * UA, delta=1e-12)

    def test_upper_neighbour_wins(self):
        # the DAC's third code is 3 uA long, so code 3 leaves less than the first guess
        (code, sign, left), _ = self.search(-12 * UA, 5 * UA, -5 * UA, bend=(3, -3 * UA))
        self.assertEqual((code, sign), (3, 1))
        self.assertAlmostEqual(left, 0.0, delta=1e-12)

    def test_lower_neighbour_wins(self):
        # codes 2 and on sink 10 uA more, so code 1 leaves the least
        (code, sign, left), _ = self.search(12 * UA, 5 * UA, -5 * UA, bend=(2, -10 * UA))
        self.assertEqual((code, sign), (1, 0))
        self.assertAlmostEqual(left, 7 * UA, delta=1e-12)

    def test_neighbours_stay_inside_the_code_range(self):
        _, calls = self.search(-1 * UA, 5 * UA, -5 * UA)
        self.assertEqual(calls, [[(0, 1), (1, 1)]])
        _, calls = self.search(-500 * UA, 5 * UA, -5 * UA)
        self.assertEqual(calls, [[(30, 1), (31, 1)]])

    def test_zero_offset_needs_no_search(self):
        (code, sign, left), calls = self.search(0.0, 5 * UA, -5 * UA)
        self.assertEqual(((code, sign, left), calls), ((0, 0, 0.0), []))

    def test_missing_or_garbled_offsets_fail(self):
        for result in ([-2 * UA, 3 * UA], [-7 * UA, float("nan"), 3 * UA], [-7 * UA, None, 3 * UA]):
            with mock.patch.object(trim, "offsets", lambda env, name, codes, result=result: result):
                with self.assertRaises(trim.BenchError):
                    trim.search_from({}, -12 * UA, -12 * UA + 155 * UA, -12 * UA - 155 * UA)


class ParseOffsets(unittest.TestCase):
    PRINTED = "offset 0 -8.6e-12\nnoise\noffset 1 8.36329E-05\noffset 2 -8.36329E-05\n"

    def test_known_answer(self):
        self.assertEqual(trim.parse_offsets("t", self.PRINTED, 3), [-8.6e-12, 8.36329e-05, -8.36329e-05])

    def test_missing_failed_garbled_or_repeated_fails(self):
        for text in (self.PRINTED.replace("offset 1", "offset 7"),
                     self.PRINTED.replace("8.36329E-05\noffset 2", "failed\noffset 2"),
                     self.PRINTED.replace("-8.6e-12", "-8.6x-12"),
                     self.PRINTED.replace("-8.6e-12", "nan"),
                     self.PRINTED + "offset 2 1e-6\n",
                     self.PRINTED + "offset 3 1e-6\n"):
            with self.assertRaises(trim.BenchError):
                trim.parse_offsets("t", text, 3)


class CheckedOp(unittest.TestCase):
    # The second operating point has no solution: B1 is asked to equal its own inverse.
    DECK = """checked operating point
Vctl ctl 0 0
B1 c 0 V = v(ctl) > 0.5 ? (v(c) < 0.5 ? 1 : 0) : 0.2
R1 c 0 1k
.control
{first}
alter vctl dc = 1
{second}
.endc
.end
"""

    def run_deck(self):
        text = self.DECK.format(first="\n".join(trim.checked_op("offset 0", "v(c)")),
                                second="\n".join(trim.checked_op("offset 1", "v(c)")))
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(trim.SPICEINIT)
            with open(os.path.join(folder, "deck.sp"), "w") as handle:
                handle.write(text)
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=120)
        return result.stdout

    def test_failed_op_prints_no_figure(self):
        output = self.run_deck()
        self.assertRegex(output, r"(?m)^offset 0 0\.2$")
        self.assertRegex(output, r"(?m)^offset 1 failed$")
        with self.assertRaises(trim.BenchError):
            trim.parse_offsets("t", output, 2)


if __name__ == "__main__":
    unittest.main()
