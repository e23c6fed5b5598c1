import os
import re
import shutil
import subprocess
import tempfile
import unittest


def bench(name, corner="tt"):
    """Figures that `signoff sim` prints for one bench at one corner.

    A row of the same bench that misses its limit makes the command exit 1, so
    only the line of figures is required here.
    """
    result = subprocess.run(["signoff", "sim", "signoff/stim.toml", name, "--corner", corner],
                            capture_output=True, text=True)
    line = re.search(rf"^{name} {corner}: (.*)$", result.stdout, re.M)
    if not line:
        raise AssertionError(f"signoff sim {name} gave no figures:\n{result.stdout}{result.stderr}")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", line.group(1))}


class Channel(unittest.TestCase):
    def test_transfer_is_positive(self):
        # VIN above VMID must drive current out of OUTP
        figures = bench("linearity")
        self.assertGreater(figures["transfer_ma_per_v"], 1.0)
        self.assertLess(figures["transfer_ma_per_v"], 4.0)
        for name in ("nonlinearity_pct", "knee_ratio", "one_volt_ma"):
            self.assertIn(name, figures)


class CapitalPath(unittest.TestCase):
    # ngspice folds a deck to lower case, quoted d_cosim paths included, so a
    # project whose path has capitals must still find the compiled sequencer.
    def test_wake_from_a_path_with_capitals(self):
        files = subprocess.run(["git", "ls-files", "-z"], capture_output=True, text=True, check=True).stdout
        scratch = tempfile.mkdtemp(prefix="AlderStim")
        try:
            root = os.path.join(scratch, "Project")
            for name in filter(None, files.split("\0")):
                os.makedirs(os.path.join(root, os.path.dirname(name)), exist_ok=True)
                shutil.copy2(name, os.path.join(root, name))
            home = os.path.join(scratch, "home")
            os.mkdir(home)
            env = dict(os.environ, HOME=home)
            build = subprocess.run(["make", "all", "layout", "merged"], cwd=root, env=env, capture_output=True, text=True)
            self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
            result = subprocess.run(["signoff", "sim", "signoff/stim.toml", "wake", "--corner", "tt", "--samples", "0"],
                                    cwd=root, env=env, capture_output=True, text=True)
            output = result.stdout + result.stderr
            self.assertRegex(output, r"(?m)^wake tt: .*settle_us=", output)
            self.assertEqual(result.returncode, 0, output)
        finally:
            shutil.rmtree(scratch)


if __name__ == "__main__":
    unittest.main()
