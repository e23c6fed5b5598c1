#!/usr/bin/env python3
"""Plot the electrode current of the channel bench: plot_channel.py channel.txt out.png"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 1)[0])
import measure  # noqa: E402


def main(source, target):
    t, i, _, _ = measure.read_table(source, 3)
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(t * 1e6, i * 1e3, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("electrode current (mA)")
    axis.set_title("channel bench, tt, extracted core, other leaves schematic")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
