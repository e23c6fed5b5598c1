import re
import subprocess
import unittest


def bench(name, corner="tt"):
    """Figures that `signoff sim` prints for one bench at one corner."""
    result = subprocess.run(["signoff", "sim", "signoff/stim.toml", name, "--corner", corner],
                            capture_output=True, text=True)
    line = re.search(rf"^{name} {corner}: (.*)$", result.stdout, re.M)
    if result.returncode != 0 or not line:
        raise AssertionError(f"signoff sim {name} gave no figures:\n{result.stdout}{result.stderr}")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", line.group(1))}


class Channel(unittest.TestCase):
    def test_transfer_is_positive(self):
        # VIN above VMID must drive current out of OUTP
        transfer = bench("linearity")["transfer_ma_per_v"]
        self.assertGreater(transfer, 1.0)
        self.assertLess(transfer, 4.0)


if __name__ == "__main__":
    unittest.main()
