import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import crossing  # noqa: E402
import trim  # noqa: E402

KIT = "/kit/combined"


def header(passives):
    return "\n".join([
        "* corner",
        f".include {KIT}/continuous/parameters_fet_ss.spice",
        f".include {KIT}/continuous/parameters_res_{passives}.spice",
        f".include {KIT}/continuous/parameters_cap_{passives}.spice",
        f".include {KIT}/corners/ss.spice",
        f".include {KIT}/rescap/res_{passives}__cap_{passives}.spice",
        f".include {KIT}/rescap/res_{passives}__cap_{passives}__lin.spice",
        ".temp 0", ""])


class CrossedHeader(unittest.TestCase):
    def test_slow_corner_gets_low_passives(self):
        self.assertEqual(crossing.crossed_header(header("high"), "ss"), header("low"))

    def test_fast_corner_gets_high_passives(self):
        self.assertEqual(crossing.crossed_header(header("low"), "ff"), header("high"))

    def test_devices_and_temperature_stay(self):
        text = crossing.crossed_header(header("high"), "ss")
        self.assertIn("parameters_fet_ss.spice", text)
        self.assertIn("corners/ss.spice", text)
        self.assertIn(".temp 0", text)

    def test_passives_already_crossed_fail(self):
        with self.assertRaises(trim.BenchError):
            crossing.crossed_header(header("low"), "ss")

    def test_missing_include_fails(self):
        text = header("high").replace(f".include {KIT}/rescap/res_high__cap_high__lin.spice\n", "")
        with self.assertRaises(trim.BenchError):
            crossing.crossed_header(text, "ss")

    def test_other_corner_fails(self):
        with self.assertRaises(trim.BenchError):
            crossing.crossed_header(header("high"), "tt")


class CommonMode(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(crossing.common_mode("# op\ncm_error_mv = 12.5\n"), 12.5)

    def test_missing_or_twice_fails(self):
        for output in ("", "cm_error_mv = 1\ncm_error_mv = 2\n", "cm_error_mv = -1\n", "cm_error_mv = nan\n"):
            with self.assertRaises(trim.BenchError):
                crossing.common_mode(output)


if __name__ == "__main__":
    unittest.main()
