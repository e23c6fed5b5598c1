import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import leaves  # noqa: E402
import measure  # noqa: E402

LSB = 5e-6


def codes_table(step_high=LSB, step_low=LSB, bend=None):
    """Every code of each sign: sign 1 sinks from OUTN, sign 0 from OUTP, with an optional long code."""
    table = {}
    for sign, step in ((1, step_high), (0, step_low)):
        for code in range(32):
            current = code * step
            if bend and bend[0] == sign and code >= bend[1]:
                current += bend[2] * step
            table[(sign, code)] = [1e-12, current] if sign else [current, 1e-12]
    return table


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Dac(unittest.TestCase):
    def test_ideal_dac(self):
        worst, lsb = leaves.dac(codes_table())
        self.assertAlmostEqual(worst, 0.0, places=9)
        self.assertAlmostEqual(lsb[1], LSB, delta=1e-15)

    def test_one_long_code_in_either_sign(self):
        # code 16 lands 0.3 LSB late: its step is 1.3 LSB against an end-point LSB of 1.3/31 more
        for sign in (0, 1):
            worst, lsb = leaves.dac(codes_table(bend=(sign, 16, 0.3)))
            step = LSB * (1 + 0.3 / 31)
            self.assertAlmostEqual(lsb[sign], step, delta=1e-15)
            self.assertAlmostEqual(worst, 1.3 * LSB / step - 1, places=9)

    def test_negative_dnl_counts(self):
        worst, _ = leaves.dac(codes_table(bend=(1, 8, -0.6)))
        self.assertAlmostEqual(worst, 1 - 0.4 * LSB / (LSB * (1 - 0.6 / 31)), places=9)

    def test_unequal_signs_report_each_lsb(self):
        _, lsb = leaves.dac(codes_table(step_high=5e-6, step_low=4e-6))
        self.assertAlmostEqual(lsb[1], 5e-6, delta=1e-15)
        self.assertAlmostEqual(lsb[0], 4e-6, delta=1e-15)

    def test_swapped_leads_fail(self):
        table = {key: value[::-1] for key, value in codes_table().items()}
        with self.assertRaises(leaves.LeafError):
            leaves.dac(table)


class ReadCodes(unittest.TestCase):
    def text(self):
        lines = ["# sign code outp_a outn_a"]
        for (sign, code), (outp, outn) in sorted(codes_table().items()):
            lines.append(f"{sign} {code} {outp:.6g} {outn:.6g}")
        return "\n".join(lines) + "\n"

    def test_known_table(self):
        with tempfile.TemporaryDirectory() as folder:
            table = leaves.read_codes(write(folder, "dac.txt", self.text()))
        self.assertEqual(len(table), 64)
        self.assertAlmostEqual(table[(0, 3)][0], 15e-6, delta=1e-15)

    def test_missing_garbled_or_repeated_code_fails(self):
        text = self.text()
        for bad in (text.replace("1 31 ", "1 30 "), text.replace("\n0 5 ", "\n0 5 x"),
                    text.replace("\n0 5 2.5e-05", "\n0 5 nan"), text.replace("\n0 5 ", "\n2 5 "),
                    "\n".join(text.splitlines()[:-1]) + "\n", text + "1 4 1e-12 2e-05\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(leaves.LeafError):
                    leaves.read_codes(write(folder, "dac.txt", bad))
        with self.assertRaises(leaves.LeafError):
            leaves.read_codes("/nonexistent/dac.txt")


class Switch(unittest.TestCase):
    POINTS = ("vdd 5\non_v 0.00227\non_a 9.8e-05\nleak_a 2.2e-12 -2.3e-12 -2.4e-12 2.2e-12\n"
              "open_gates 2e-07 5 2e-07 5\n")

    def release(self):
        t = np.linspace(0, 4e-6, 4001)
        current = np.where(t >= 1e-6, 2e-12 * np.exp(-(t - 1e-6) / 1e-7), 0.0)
        closed = t < 1.01e-6
        return t, current, np.where(closed, 5.0, 0.0), np.where(closed, 0.0, 5.0)

    def test_on_resistance(self):
        self.assertAlmostEqual(leaves.on_resistance(2.27e-3, 9.8e-5), 23.163265, places=5)
        with self.assertRaises(leaves.LeafError):
            leaves.on_resistance(2.27e-3, 0.0)

    def test_release_charge(self):
        # 2 pA for 100 ns: 0.2 fC
        charge = leaves.release_charge(*self.release(), release=1e-6, vdd=5.0)
        self.assertAlmostEqual(charge, 2e-19, delta=1e-21)

    def test_release_without_a_closed_or_open_switch_fails(self):
        t, current, gate_n, gate_p = self.release()
        with self.assertRaises(leaves.LeafError):
            leaves.release_charge(t, current, np.zeros_like(t), np.full_like(t, 5.0), 1e-6, 5.0)
        with self.assertRaises(leaves.LeafError):
            leaves.release_charge(t, current, np.full_like(t, 5.0), np.zeros_like(t), 1e-6, 5.0)
        with self.assertRaises(leaves.LeafError):
            leaves.release_charge(t, current, gate_n, gate_p, 5e-6, 5.0)

    def test_open_gates(self):
        leaves.check_open([(0.0, 5.0)], 5.0)
        for gates in ((4.9, 5.0), (0.0, 0.1)):
            with self.assertRaises(leaves.LeafError):
                leaves.check_open([(0.0, 5.0), gates], 5.0)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            points = write(folder, "switch.txt", self.POINTS)
            t, current, gate_n, gate_p = self.release()
            table = "".join(f"{a:.10e} {b:.10e} {a:.10e} {c:.10e} {a:.10e} {d:.10e}\n"
                            for a, b, c, d in zip(t, current, gate_n, gate_p))
            release = write(folder, "release.txt", table)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                self.assertEqual(leaves.main(["switch", points, release, "--at", "1e-6"]), 0)
            self.assertIn("ron_ohm = 23.1633", output.getvalue())
            self.assertIn("leakage_na = 0.0024", output.getvalue())
            for bad in (self.POINTS.replace("on_a 9.8e-05\n", ""), self.POINTS.replace("open_gates 2e-07 5", "open_gates 5 5"),
                        self.POINTS + "on_v 1\n", self.POINTS.replace("on_v 0.00227", "on_v 0.0022x")):
                write(folder, "switch.txt", bad)
                with contextlib.redirect_stderr(io.StringIO()):
                    self.assertEqual(leaves.main(["switch", points, release, "--at", "1e-6"]), 1)


class Bias(unittest.TestCase):
    def values(self, copies, vmid=2.4979, vdd=5.0):
        found = {"ibias": [10e-6], "vmid": [vmid], "vdd": [vdd]}
        found.update({f"copy{k + 1}": [value] for k, value in enumerate(copies)})
        return found

    def test_known_answer(self):
        worst, vmid = leaves.bias(self.values([10.5e-6, 10e-6, 10e-6, 10e-6, 10e-6]))
        self.assertAlmostEqual(worst, 5.0, places=9)
        self.assertAlmostEqual(vmid, -2.1e-3, places=12)

    def test_worst_copy_in_both_directions(self):
        self.assertAlmostEqual(leaves.bias(self.values([10.2e-6, 10e-6, 10e-6, 10e-6, 9.3e-6]))[0], 7.0, places=9)
        self.assertAlmostEqual(leaves.bias(self.values([9.8e-6, 10e-6, 10e-6, 10e-6, 10.7e-6]))[0], 7.0, places=9)

    def test_dead_pin_fails(self):
        found = self.values([10e-6] * 5)
        found["ibias"] = [0.0]
        with self.assertRaises(leaves.LeafError):
            leaves.bias(found)


class ReadValues(unittest.TestCase):
    def test_missing_repeated_unknown_or_garbled_fails(self):
        counts = {"a": 1, "b": 2}
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(leaves.read_values(write(folder, "v.txt", "a 1\nb 2 3\n"), counts),
                             {"a": [1.0], "b": [2.0, 3.0]})
            for bad in ("a 1\n", "a 1\na 2\nb 2 3\n", "a 1\nb 2 3\nc 4\n", "a 1\nb 2\n", "a x\nb 2 3\n", "a inf\nb 2 3\n"):
                with self.assertRaises(leaves.LeafError):
                    leaves.read_values(write(folder, "v.txt", bad), counts)


class DriveError(unittest.TestCase):
    vin = np.linspace(1.5, 3.5, 101)
    vmid = np.full(101, 2.5)

    def test_known_answer_of_each_op_amp(self):
        # A1 0.3 mV low everywhere, A2 0.8 mV high at the top of the sweep only
        vp = self.vin - 0.3e-3
        vn = 2 * self.vmid - self.vin + np.where(self.vin > 3.4, 0.8e-3, 0.0)
        self.assertAlmostEqual(leaves.drive_error(self.vin, self.vmid, vp, vn), 0.8e-3, delta=1e-12)
        self.assertAlmostEqual(leaves.drive_error(self.vin, self.vmid, self.vin + 0.9e-3, vn), 0.9e-3, delta=1e-12)

    def test_vn_is_judged_against_its_mirror(self):
        # VN equal to VIN is 2 V off at the ends of the sweep
        self.assertAlmostEqual(leaves.drive_error(self.vin, self.vmid, self.vin, self.vin), 2.0, delta=1e-9)

    def test_falling_sweep_fails(self):
        with self.assertRaises(measure.MeasureError):
            leaves.drive_error(self.vin[::-1], self.vmid, self.vin[::-1], self.vin)


if __name__ == "__main__":
    unittest.main()
