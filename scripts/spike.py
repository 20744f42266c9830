#!/usr/bin/env python3
"""Turnover spike of the triangle."""

import os
import sys

import numpy as np

GUARD = 40e-9
SPAN = 200e-9
SETTLE_POINTS = 4
MIN_POINTS = 3


def load_wave(path):
    """Read wrdata columns (time, tri, time, clk) and return time and tri."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"spike: cannot read {path}: {error}")
    if data.shape[1] < 2 or data.shape[0] < 100:
        raise SystemExit(f"spike: {path} holds too few samples or columns")
    time, tri = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(tri))):
        raise SystemExit(f"spike: {path} holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise SystemExit(f"spike: time in {path} does not increase")
    return time, tri


def turning_points(time, tri):
    """Index of each extreme, one for every excursion across the middle."""
    middle = 0.5 * (tri.max() + tri.min())
    above = tri > middle
    edges = np.flatnonzero(np.diff(above.astype(int))) + 1
    points = []
    for start, stop in zip(edges[:-1], edges[1:]):
        segment = tri[start:stop]
        if above[start]:
            points.append((start + int(np.argmax(segment)), True))
        else:
            points.append((start + int(np.argmin(segment)), False))
    return points


def deviation(time, tri, index, top):
    """Largest distance of tri from the tent of the two fitted ramps."""
    apex = time[index]
    before = (time > apex - SPAN) & (time < apex - GUARD)
    after = (time > apex + GUARD) & (time < apex + SPAN)
    near = (time >= apex - GUARD) & (time <= apex + GUARD)
    if before.sum() < 5 or after.sum() < 5:
        return None
    rise = np.polyfit(time[before], tri[before], 1)
    fall = np.polyfit(time[after], tri[after], 1)
    line_before = np.polyval(rise, time[near])
    line_after = np.polyval(fall, time[near])
    tent = np.minimum(line_before, line_after) if top else np.maximum(line_before, line_after)
    return float(np.max(np.abs(tri[near] - tent)))


def spike_mv(time, tri):
    """Worst turnover spike over the settled turning points, in mV."""
    points = turning_points(time, tri)[SETTLE_POINTS:]
    values = [deviation(time, tri, index, top) for index, top in points]
    values = [value for value in values if value is not None]
    if len(values) < MIN_POINTS:
        raise SystemExit(f"spike: {len(values)} settled turning points, fewer than {MIN_POINTS}")
    return 1e3 * max(values)


def main(argv):
    """Print the spike of the run folder's triangle."""
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tri.txt")
    print(f"spike: reading {path}")
    time, tri = load_wave(path)
    print(f"spike_mv = {spike_mv(time, tri):.4f}")


if __name__ == "__main__":
    main(sys.argv)
