"""Tests of the turnover spike measurement."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import spike  # noqa: E402


def triangle(top_bump=0.0, bottom_bump=0.0, periods=12):
    """A 1 MHz triangle from 0.825 to 2.475 V with bumps at its turning points."""
    time = np.arange(0, periods * 1e-6, 0.5e-9)
    phase = (time % 1e-6) / 1e-6
    low, high = 0.825, 2.475
    tri = np.where(phase < 0.5, low + (high - low) * 2 * phase, high - (high - low) * 2 * (phase - 0.5))
    for k in range(periods):
        top, bottom = k * 1e-6 + 0.5e-6, k * 1e-6
        tri += top_bump * np.exp(-(((time - top) / 2e-9) ** 2))
        tri += bottom_bump * np.exp(-(((time - bottom) / 2e-9) ** 2))
    return time, tri


def write(path, time, tri):
    """Store a wave in wrdata's column order."""
    np.savetxt(path, np.column_stack([time, tri, time, np.zeros_like(time)]))


def test_clean_triangle_reads_near_zero():
    print("clean triangle")
    assert spike.spike_mv(*triangle()) < 0.1


def test_known_bump_is_measured():
    print("3 mV bump")
    value = spike.spike_mv(*triangle(top_bump=3e-3, bottom_bump=3e-3))
    assert 2.8 < value < 3.2


def test_dip_counts_like_a_bump():
    print("3 mV dip at the top")
    value = spike.spike_mv(*triangle(top_bump=-3e-3))
    assert 2.8 < value < 3.2


@pytest.mark.parametrize("top, bottom", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_worst_turning_point_wins(top, bottom):
    print(f"top {top}, bottom {bottom}")
    value = spike.spike_mv(*triangle(top_bump=top, bottom_bump=bottom))
    assert 4.7 < value < 5.3


def test_command_prints_the_figure(tmp_path):
    print("command line")
    path = tmp_path / "tri.txt"
    write(path, *triangle(top_bump=4e-3))
    result = subprocess.run([sys.executable, str(ROOT / "scripts/spike.py"), str(path)],
                            capture_output=True, text=True, check=True)
    value = float(result.stdout.split("spike_mv =")[1])
    assert 3.8 < value < 4.2


def test_missing_file_fails(tmp_path):
    print("missing file")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/spike.py"), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "spike_mv" not in result.stdout


@pytest.mark.parametrize("case", ["spike_garbled.txt", "spike_short.txt"])
def test_bad_file_fails(case):
    print(f"bad input {case}")
    result = subprocess.run([sys.executable, str(ROOT / "scripts/spike.py"), str(CASES / case)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "spike_mv" not in result.stdout


def test_two_settled_points_fail():
    print("too short a window")
    time, tri = triangle(periods=12)
    keep = time < 3.6e-6
    with pytest.raises(SystemExit):
        spike.spike_mv(time[keep], tri[keep])


def test_flat_wave_fails():
    print("no turning points")
    time = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(SystemExit):
        spike.spike_mv(time, np.full_like(time, 1.65))
