"""Tests of the period jitter estimate."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WHITE = CASES / "jitter_white"
sys.path.insert(0, str(ROOT / "scripts"))
import jitter  # noqa: E402

PERIOD = 1e-6


def run(folder):
    """Run the script on a folder as the sign-off tool would."""
    return subprocess.run([sys.executable, str(ROOT / "scripts/jitter.py"), str(folder)],
                          capture_output=True, text=True)


def figures(stdout):
    """The name = value lines of an output."""
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in stdout.splitlines() if "=" in line}


def white_case(tmp_path):
    """A copy of the white-noise case that a test may change."""
    folder = tmp_path / "run"
    shutil.copytree(WHITE, folder)
    return folder


def test_white_noise_gives_the_analytic_sigma():
    print("white case from tests/cases")
    result = run(WHITE)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)

    # Case: I = 6.5 uA both ways, C = 2 pF, swing 1.65 V, band 100 Hz to 1 GHz.
    current, capacitance, band = 6.5e-6, 2e-12, 1e9 - 1e2
    period = capacitance * 1.65 * 2 / current
    slope = current / capacitance
    high = (10e-9) ** 2 * band / slope ** 2
    low = (20e-9) ** 2 * band / slope ** 2
    branch = (4e-12) ** 2 * period / 4 / current ** 2
    print(f"expected comp_h {np.sqrt(2 * high):.4g}, comp_l {np.sqrt(4 * low):.4g}, "
          f"current {np.sqrt(branch):.4g} s")
    assert values["comp_h_ps"] == pytest.approx(np.sqrt(2 * high) * 1e12, rel=0.03)
    assert values["comp_l_ps"] == pytest.approx(np.sqrt(4 * low) * 1e12, rel=0.03)
    assert values["current_ps"] == pytest.approx(np.sqrt(branch) * 1e12, rel=0.03)
    total = np.sqrt(2 * high + 4 * low + branch) * 1e12
    assert values["period_ps"] == pytest.approx(total, rel=0.03)


def test_white_branch_current_over_one_half_period():
    print("white current, independent branches")
    frequency = jitter.grid(1e2, 1e10, PERIOD)
    density = np.full_like(frequency, 2e-24)
    variance = jitter.current_variance(frequency, density, density, PERIOD, 5e-6)
    # Each branch has 1e-24 A^2/Hz, so each half period adds 1e-24*T/4 of charge.
    expected = 2 * 1e-24 * PERIOD / 4 / 5e-6 ** 2
    assert variance == pytest.approx(expected, rel=0.03)


def test_slow_shared_current_adds_over_the_whole_period():
    print("slow noise shared by both branches")
    frequency = jitter.grid(1e2, 1e3, PERIOD)
    total = np.full_like(frequency, 4e-22)
    variance = jitter.current_variance(frequency, total, np.zeros_like(total), PERIOD, 5e-6)
    # Each branch carries the same slow x, so the period moves by x*T/I.
    expected = 1e-22 * (1e3 - 1e2) * PERIOD ** 2 / 5e-6 ** 2
    assert variance == pytest.approx(expected, rel=0.03)


def test_slow_opposite_current_cancels():
    print("slow noise of opposite sign in the two branches")
    frequency = jitter.grid(1e2, 1e3, PERIOD)
    difference = np.full_like(frequency, 4e-22)
    variance = jitter.current_variance(frequency, np.zeros_like(difference), difference,
                                       PERIOD, 5e-6)
    assert variance < 1e-3 * 1e-22 * 900 * PERIOD ** 2 / 5e-6 ** 2


def test_slow_comparator_noise_counts_twice_at_its_own_edge():
    print("slow comparator noise")
    frequency = jitter.grid(1e2, 1e3, PERIOD)
    density = np.full_like(frequency, 1e-24)
    zero = np.zeros_like(density)
    parts = jitter.comparator_variances(frequency, density, zero, PERIOD)
    # A slow dh is the same at both ends of a period between vh trips.
    assert parts["vh"]["comp_h"] == pytest.approx(4 * 1e-24 * 900, rel=0.03)
    assert parts["vl"]["comp_h"] == pytest.approx(4 * 1e-24 * 900, rel=0.03)


@pytest.mark.parametrize("high, low, edge", [(1e-24, 4e-24, "vh"), (4e-24, 1e-24, "vl")])
def test_worst_period_follows_the_noisier_comparator(high, low, edge):
    print(f"comp_h {high}, comp_l {low} s^2/Hz")
    frequency = jitter.grid(1e2, 1e9, PERIOD)
    parts = jitter.comparator_variances(frequency, np.full_like(frequency, high),
                                        np.full_like(frequency, low), PERIOD)
    assert jitter.worst(parts) == edge
    band = 1e9 - 1e2
    expected = (2 * min(high, low) + 4 * max(high, low)) * band
    assert sum(parts[edge].values()) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("high, low", [(10e-9, 40e-9), (40e-9, 10e-9)])
def test_command_picks_the_worse_period(tmp_path, high, low):
    print(f"comp_h {high}, comp_l {low} V/rtHz")
    folder = white_case(tmp_path)
    for name, density in (("noise_comp_h.txt", high), ("noise_comp_l.txt", low)):
        data = np.loadtxt(folder / name)
        data[:, 1] = 100 * density
        data[:, 3] = density
        np.savetxt(folder / name, data)
    result = run(folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    slope = 6.5e-6 / 2e-12
    band = 1e9 - 1e2
    smaller, larger = sorted((high, low))
    expected = np.sqrt((2 * smaller ** 2 + 4 * larger ** 2) * band) / slope
    expected = np.sqrt(expected ** 2 + values["current_ps"] ** 2 * 1e-24) * 1e12
    assert values["period_ps"] == pytest.approx(expected, rel=0.03)
    assert max(values["comp_h_ps"], values["comp_l_ps"]) > 1.9 * min(values["comp_h_ps"],
                                                                     values["comp_l_ps"])


@pytest.mark.parametrize("name", ["operating.txt", "noise_comp_h.txt", "noise_comp_l.txt",
                                  "noise_sum.txt", "noise_diff.txt"])
def test_missing_file_fails(tmp_path, name):
    print(f"missing {name}")
    folder = white_case(tmp_path)
    (folder / name).unlink()
    result = run(folder)
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.mark.parametrize("case, name", [("jitter_garbled_noise.txt", "noise_sum.txt"),
                                        ("jitter_nan_noise.txt", "noise_diff.txt"),
                                        ("jitter_garbled_operating.txt", "operating.txt")])
def test_garbled_file_fails(tmp_path, case, name):
    print(f"{case} in place of {name}")
    folder = white_case(tmp_path)
    shutil.copy(CASES / case, folder / name)
    result = run(folder)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_silent_resistor_fails(tmp_path):
    print("resistor without thermal noise")
    folder = white_case(tmp_path)
    text = (folder / "operating.txt").read_text()
    (folder / "operating.txt").write_text(text.replace("rppd_noise_ratio = 1",
                                                       "rppd_noise_ratio = 0"))
    result = run(folder)
    assert result.returncode != 0
    assert "=" not in result.stdout
