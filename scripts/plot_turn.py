#!/usr/bin/env python3
"""Plot of one top turning point of the triangle, before and after a change.

Generates doc/turn_tt.png from two osc bench runs (their tri.txt files).
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spike  # noqa: E402

SPAN = 60e-9


def last_top(path):
    """Time from the last top turning point and tri minus its value there, in mV."""
    print(f"plot: reading {path}")
    time, tri = spike.load_wave(path)
    tops = [index for index, top in spike.turning_points(time, tri) if top]
    if len(tops) < 2:
        raise SystemExit(f"plot: {path} holds fewer than two top turning points")
    index = tops[-2]
    near = np.abs(time - time[index]) < SPAN
    return (time[near] - time[index]) * 1e9, (tri[near] - tri[index]) * 1e3


def main(argv):
    """Draw the turning points of argv[1] (before) and argv[2] (after) into argv[3]."""
    if len(argv) != 4:
        raise SystemExit("usage: plot_turn.py BEFORE_tri.txt AFTER_tri.txt OUT.png")
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for path, name, colour in ((argv[1], "pair below one shared cascode", "C3"),
                               (argv[2], "a cascode on each path", "C0")):
        offset, level = last_top(path)
        axis.plot(offset, level, color=colour, linewidth=1.2, label=name)
    axis.set_xlabel("time from the top turning point (ns)")
    axis.set_ylabel("tri - tri at the top (mV)")
    axis.grid(True, color="0.9")
    axis.legend(loc="lower center", frameon=False)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(argv[3])), exist_ok=True)
    figure.savefig(argv[3])
    print(f"plot: wrote {argv[3]}")


if __name__ == "__main__":
    main(sys.argv)
