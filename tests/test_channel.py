import re
import subprocess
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


if __name__ == "__main__":
    unittest.main()
