#!/usr/bin/env python3
"""Period jitter from the noise spectra of the jitter bench."""

import os
import sys

import numpy as np

OPERATING = "operating.txt"
COMP_HIGH = "noise_comp_h.txt"
COMP_LOW = "noise_comp_l.txt"
CURRENT_SUM = "noise_sum.txt"
CURRENT_DIFFERENCE = "noise_diff.txt"
REQUIRED = ("i_charge", "i_discharge", "v_high", "v_low", "capacitance",
            "rppd_noise_ratio", "rhigh_noise_ratio")

# Above this many multiples of 1/T the weights swing faster than any spectrum
# changes, so they are replaced by their mean there.
AVERAGE_ABOVE = 200.0
LINEAR_STEPS_PER_HARMONIC = 40
POINTS_PER_DECADE = 2000
RESISTOR_TOLERANCE = 0.1
MIN_ROWS = 10


class BenchError(Exception):
    """A bench output that cannot be used."""


def read_operating(path):
    """Read the name = value lines that the deck wrote."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    values = {}
    for line in lines:
        if not line.strip():
            continue
        name, sign, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}: cannot read the line '{line}'")
        if not sign or not np.isfinite(value):
            raise BenchError(f"{path}: cannot read the line '{line}'")
        values[name.strip()] = value
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    for name in ("i_charge", "i_discharge", "capacitance"):
        if values[name] <= 0:
            raise BenchError(f"{path}: {name} is not positive")
    if values["v_high"] <= values["v_low"]:
        raise BenchError(f"{path}: v_high is not above v_low")
    return values


def read_spectrum(path, vectors):
    """Read wrdata columns (frequency, density) once for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if data.shape[1] != 2 * vectors or data.shape[0] < MIN_ROWS:
        raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not a number")
    frequency = data[:, 0]
    for column in range(vectors):
        if not np.array_equal(data[:, 2 * column], frequency):
            raise BenchError(f"{path}: the frequency columns differ")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequency does not rise from above zero")
    densities = [data[:, 2 * column + 1] for column in range(vectors)]
    if any(np.any(density < 0) for density in densities):
        raise BenchError(f"{path} holds a negative noise density")
    return frequency, densities


def grid(start, stop, period):
    """Log grid over the sweep, dense and linear where the weights swing."""
    points = int(POINTS_PER_DECADE * np.log10(stop / start)) + 1
    logarithmic = np.geomspace(start, stop, points)
    top = min(stop, AVERAGE_ABOVE / period)
    steps = int(AVERAGE_ABOVE * LINEAR_STEPS_PER_HARMONIC)
    linear = np.linspace(start, top, steps + 1) if top > start else np.array([])
    return np.unique(np.concatenate([logarithmic, linear]))


def power(frequency, density, points):
    """Power density at the grid points, interpolated in log-log."""
    floor = np.finfo(float).tiny
    log_power = np.log(np.maximum(density, floor) ** 2)
    return np.exp(np.interp(np.log(points), np.log(frequency), log_power))


def comparator_variances(frequency, high, low, period):
    """Timing variances of both comparators, s^2, for either period.

    high and low are timing noise densities in s^2/Hz at the frequencies given.
    Between two vh trips the period holds dh(k) + dh(k+1) + 2*dl(k), so dh is
    weighted by |1 + exp(-j*2*pi*f*T)|^2 and dl by 4. Between two vl trips the
    roles swap.
    """
    pair = 4 * np.cos(np.pi * frequency * period) ** 2
    pair = np.where(frequency * period > AVERAGE_ABOVE, 2.0, pair)
    return {
        "vh": {"comp_h": np.trapezoid(high * pair, frequency),
               "comp_l": np.trapezoid(4 * low, frequency)},
        "vl": {"comp_h": np.trapezoid(4 * high, frequency),
               "comp_l": np.trapezoid(low * pair, frequency)},
    }


def current_variance(frequency, total, difference, period, current):
    """Timing variance of the branch current noise, s^2.

    total and difference are the densities of (i_charge + i_discharge) and of
    (i_charge - i_discharge) in A^2/Hz. The charge over one half period has the
    window |sin(pi*f*T/2)/(pi*f)|^2. The shared part adds over the whole period
    and the rest over each half with opposite sign, which gives the cos^2 and
    sin^2 of pi*f*T/2 on the two densities.
    """
    phase = np.pi * frequency * period / 2
    window = np.sin(phase) ** 2 / (np.pi * frequency) ** 2
    weighted = (total * np.cos(phase) ** 2 + difference * np.sin(phase) ** 2) * window
    mean = (total / 8 + 3 * difference / 8) / (np.pi * frequency) ** 2
    weighted = np.where(frequency * period > AVERAGE_ABOVE, mean, weighted)
    return np.trapezoid(weighted, frequency) / current ** 2


def estimate(folder):
    """Variances of the period in both orders, with their parts."""
    print(f"jitter: reading {OPERATING}")
    operating = read_operating(os.path.join(folder, OPERATING))
    for name in ("rppd", "rhigh"):
        ratio = operating[f"{name}_noise_ratio"]
        print(f"jitter: {name} thermal noise is {ratio:.4f} of 4kTR")
        if abs(ratio - 1) > RESISTOR_TOLERANCE:
            raise BenchError(f"{name} does not give its thermal noise ({ratio:.4f} of 4kTR)")

    capacitance = operating["capacitance"]
    charge, discharge = operating["i_charge"], operating["i_discharge"]
    swing = operating["v_high"] - operating["v_low"]
    period = capacitance * swing * (1 / charge + 1 / discharge)
    print(f"jitter: C {capacitance * 1e12:.4f} pF, I {charge * 1e6:.4f} and "
          f"{discharge * 1e6:.4f} uA, ramp period {period * 1e6:.4f} us")

    timing = {}
    for name, path, slope in (("comp_h", COMP_HIGH, charge / capacitance),
                              ("comp_l", COMP_LOW, discharge / capacitance)):
        print(f"jitter: reading {path}")
        frequency, (output, referred) = read_spectrum(os.path.join(folder, path), 2)
        if referred[0] <= 0:
            raise BenchError(f"{path}: the input noise at {frequency[0]:g} Hz is zero")
        gain = output[0] / referred[0]
        print(f"jitter: {name} gain {gain:.1f} at {frequency[0]:g} Hz, slope {slope * 1e-6:.4f} V/us")
        timing[name] = (frequency, output / (gain * slope))

    start = max(timing["comp_h"][0][0], timing["comp_l"][0][0])
    stop = min(timing["comp_h"][0][-1], timing["comp_l"][0][-1])
    points = grid(start, stop, period)
    high = power(*timing["comp_h"], points)
    low = power(*timing["comp_l"], points)
    variances = comparator_variances(points, high, low, period)

    print(f"jitter: reading {CURRENT_SUM} and {CURRENT_DIFFERENCE}")
    frequency, (total,) = read_spectrum(os.path.join(folder, CURRENT_SUM), 1)
    other, (difference,) = read_spectrum(os.path.join(folder, CURRENT_DIFFERENCE), 1)
    if not np.array_equal(frequency, other):
        raise BenchError(f"{CURRENT_SUM} and {CURRENT_DIFFERENCE} differ in frequency")
    points = grid(frequency[0], frequency[-1], period)
    current = current_variance(points, power(frequency, total, points),
                               power(frequency, difference, points),
                               period, (charge + discharge) / 2)
    for parts in variances.values():
        parts["current"] = current
    return variances


def worst(variances):
    """The pair of trips whose period varies most."""
    totals = {edge: sum(parts.values()) for edge, parts in variances.items()}
    for edge, value in totals.items():
        print(f"jitter: period between {edge} trips {np.sqrt(value) * 1e12:.3f} ps")
    return max(totals, key=totals.get)


def main(argv):
    """Print the period jitter of the run folder."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        variances = estimate(folder)
    except BenchError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    edge = worst(variances)
    print(f"jitter: worst period is between {edge} trips")
    for name, value in variances[edge].items():
        print(f"{name}_ps = {np.sqrt(value) * 1e12:.4f}")
    print(f"period_ps = {np.sqrt(sum(variances[edge].values())) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
