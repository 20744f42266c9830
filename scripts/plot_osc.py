#!/usr/bin/env python3
"""Plot of clk and the triangle."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    """Draw the wrdata file argv[1] (time, tri, time, clk) into argv[2]."""
    if len(argv) != 3:
        raise SystemExit("usage: plot_osc.py TRI.txt OUT.png")
    print(f"plot: reading {argv[1]}")
    try:
        data = np.loadtxt(argv[1], ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot: cannot read {argv[1]}: {error}")
    if data.shape[1] < 4:
        raise SystemExit(f"plot: {argv[1]} needs four columns")
    time = data[:, 0] * 1e6
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    axis.plot(time, data[:, 3], color="0.6", linewidth=0.8, label="clk")
    axis.plot(time, data[:, 1], color="C0", linewidth=1.2, label="tri")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.legend(loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(argv[2]) or ".", exist_ok=True)
    figure.savefig(argv[2])
    print(f"plot: wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
