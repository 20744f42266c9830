"""Tests of the model bench's measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ramps(capacitance, slope, first_rising=True):
    """Source current on tri for a rising and a falling ramp, with a branch current that
    moves with the voltage."""
    span = 1.6 / slope
    time = np.linspace(0.0, 2.0 * span, 4001)
    rising = time <= span
    voltage = np.where(rising, 0.85 + slope * time, 0.85 + slope * (2 * span - time))
    if not first_rising:
        voltage = 0.85 + 1.6 - (voltage - 0.85)
    direction = np.where(rising, 1.0, -1.0) * (1.0 if first_rising else -1.0)
    branch = 6.5e-6 + 2e-8 * voltage
    current = capacitance * slope * direction - branch
    return time, voltage, current, (0.0, span), (span, 2 * span)


def test_ramp_gives_the_capacitance():
    time, voltage, current, up, down = ramps(2.0e-12, 3.2e6)
    value = bench.ramp_capacitance(time, voltage, current, up, down, 3.2e6, 0.9, 2.4)
    assert value == pytest.approx(2.0e-12, rel=1e-4)


def test_ramps_in_the_wrong_order_fail():
    time, voltage, current, up, down = ramps(2.0e-12, 3.2e6, first_rising=False)
    with pytest.raises(bench.BenchError):
        bench.ramp_capacitance(time, voltage, current, up, down, 3.2e6, 0.9, 2.4)


def test_ramp_short_of_its_range_fails():
    time, voltage, current, up, down = ramps(2.0e-12, 3.2e6)
    with pytest.raises(bench.BenchError):
        bench.ramp_capacitance(time, voltage, current, up, down, 3.2e6, 0.5, 2.4)


def reversal(delay, rising_current, transition=0.0):
    """Source current that steps from i_before to i_after at crossing + delay."""
    time = np.linspace(0.0, 200e-9, 20001)
    crossing = 100e-9
    before, after = (0.05e-6, 17.2e-6) if rising_current else (-0.05e-6, -17.2e-6)
    if transition:
        share = np.clip((time - crossing - delay) / transition + 0.5, 0.0, 1.0)
    else:
        share = (time >= crossing + delay).astype(float)
    return time, before + (after - before) * share, crossing


@pytest.mark.parametrize("rising_current", [True, False])
@pytest.mark.parametrize("delay", [4e-9, 9e-9])
def test_turning_delay_of_a_step(delay, rising_current):
    time, current, crossing = reversal(delay, rising_current)
    value = bench.turning_delay(time, current, crossing, 50e-9, 5e-9)
    assert value == pytest.approx(delay, abs=0.02e-9)


def test_turning_delay_of_a_soft_reversal():
    time, current, crossing = reversal(7e-9, True, transition=6e-9)
    assert bench.turning_delay(time, current, crossing, 50e-9, 5e-9) == pytest.approx(7e-9, abs=0.02e-9)


def test_no_reversal_fails():
    time = np.linspace(0.0, 200e-9, 2001)
    current = np.full_like(time, 1e-6)
    with pytest.raises(bench.BenchError):
        bench.turning_delay(time, current, 100e-9, 50e-9, 5e-9)


def test_crossings_in_both_directions():
    time = np.linspace(0.0, 1e-6, 1001)
    voltage = np.where(time < 0.5e-6, time * 4e6, 4.0 - time * 4e6)
    assert bench.crossing_time(time, voltage, 1.0, rising=True) == pytest.approx(0.25e-6)
    assert bench.crossing_time(time, voltage, 1.0, rising=False) == pytest.approx(0.75e-6)
    with pytest.raises(bench.BenchError):
        bench.crossing_time(time, voltage, 3.0, rising=True)


def test_delay_fit_is_exact_for_a_and_b_over_i():
    currents = np.array([8.6e-6, 6.5e-6, 4.6e-6])
    delays = 5e-9 + 2e-14 / currents
    targets = np.array([8.0e-6, 5.0e-6])
    assert bench.fit_against_inverse(currents, delays, targets) == pytest.approx(5e-9 + 2e-14 / targets)


def test_simpson_mean_of_the_inverse():
    assert bench.inverse_mean(2.0, 2.0, 2.0) == pytest.approx(0.5)
    assert bench.inverse_mean(1.0, 2.0, 4.0) == pytest.approx((1 + 2 + 0.25) / 6)


@pytest.mark.parametrize("first, second", [(1.004, 0.997), (0.997, 1.004)])
def test_worst_error_by_magnitude(first, second):
    model = {0: first, 63: second}
    errors, worst = bench.period_errors(model, {0: 1.0, 63: 1.0})
    assert errors[0] == pytest.approx(100 * (first - 1))
    assert worst == pytest.approx(0.4)


def test_period_error_without_a_model_period_fails():
    with pytest.raises(bench.BenchError):
        bench.period_errors({0: 1.0}, {0: 1.0, 32: 1.0})


def test_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "turn", 4)


@pytest.mark.parametrize("case", ["model_turn_garbled.txt", "model_turn_three_columns.txt"])
def test_garbled_file_fails(case):
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / case, 4)


def synthetic_table(path, capacitance, delay):
    """A table whose current follows R(code) = 191 kOhm + code x 2.66 kOhm at 3.3 V."""
    currents = [[1.65 / (191e3 + code * 2.66e3)] * 3 for code in range(64)]
    bench.write_params(path, "tt", 3.3, [0.825, 1.65, 2.475], capacitance, capacitance,
                       currents, currents, [delay] * 64, [delay] * 64)
    return currents


def test_model_calibrates_a_known_table(tmp_path):
    synthetic_table(tmp_path / "params.txt", 2.0e-12, 8e-9)
    model, trim, done, fail, measured = bench.calibrate(tmp_path, tmp_path / "params.txt", 3.3)
    # Each half period is C (vh - vl) / I + 2 td
    expected = {code: 1.0 / (2 * (2.0e-12 * 1.65 * (191e3 + code * 2.66e3) / 1.65 + 16e-9))
                for code in range(64)}
    assert model[0] == pytest.approx(expected[0], rel=1e-6)
    assert model[63] == pytest.approx(expected[63], rel=1e-6)
    nearest = min(range(64), key=lambda code: abs(expected[code] - 1e6))
    assert (done, fail) == (1, 0)
    assert abs(trim - nearest) <= 1
    assert measured == pytest.approx(expected[trim] * 1e-6, rel=1e-4)
    assert abs(measured - 1.0) < 0.008


def test_model_rejects_a_table_with_a_code_missing(tmp_path):
    synthetic_table(tmp_path / "full.txt", 2.0e-12, 8e-9)
    lines = (tmp_path / "full.txt").read_text().splitlines()
    (tmp_path / "params.txt").write_text("\n".join(line for line in lines
                                                   if not line.startswith("code 40 ")) + "\n")
    with pytest.raises(bench.BenchError):
        bench.calibrate(tmp_path, tmp_path / "params.txt", 3.3)
