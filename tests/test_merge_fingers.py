import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "fingers.spice")


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


class MergeFingers(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.lines = handle.readlines()

    def test_parallel_fingers_become_one_device(self):
        merged = merge_fingers.merge(self.lines)
        found = devices(merged)
        self.assertEqual(len(found), 2)
        pmos = found[0]
        self.assertEqual(pmos[1:6], ["A", "G", "VDD", "VDD", "sky130_fd_pr__pfet_g5v0d10v5"])
        values = dict(word.split("=") for word in pmos[6:])
        self.assertEqual((values["m"], values["mult"], values["w"], values["l"]), ("2", "2", "10", "2"))

    def test_swapped_finger_adds_its_source_to_the_drain(self):
        # the second finger's drain is VDD, so its as and ps belong to A
        values = dict(word.split("=") for word in devices(merge_fingers.merge(self.lines))[0][6:])
        self.assertAlmostEqual(float(values["ad"]), (1 + 4) / 2)
        self.assertAlmostEqual(float(values["pd"]), (10 + 40) / 2)
        self.assertAlmostEqual(float(values["as"]), (2 + 3) / 2)
        self.assertAlmostEqual(float(values["ps"]), (20 + 30) / 2)

    def test_other_elements_are_kept(self):
        merged = merge_fingers.merge(self.lines)
        self.assertIn("X3 A B VSS sky130_fd_pr__res_high_po_0p69 l=20", merged)
        self.assertIn("Cw0 A B 1.5e-15", merged)
        self.assertEqual(merged[-1], ".ends")
        single = devices(merged)[1]
        self.assertIn("m=1", single)

    def test_garbled_lines_fail(self):
        broken = [line.replace("ps=20", "ps=") for line in self.lines]
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(broken)
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge([line for line in self.lines if not line.startswith(".ends")])
        with self.assertRaises(merge_fingers.NetlistError):
            merge_fingers.merge(self.lines[:2] + ["L1 A B 1n\n"] + self.lines[2:])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            script = os.path.join(os.path.dirname(CASE), "..", "..", "tools", "merge_fingers.py")
            result = subprocess.run([sys.executable, script, os.path.join(folder, "none.spice"),
                                     os.path.join(folder, "out.spice")], capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main()
