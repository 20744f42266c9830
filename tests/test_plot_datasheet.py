"""Tests of the datasheet plots."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet as datasheet  # noqa: E402

PNG = b"\x89PNG\r\n\x1a\n"


def copy(case, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, path)


def model_folder(root, command="datasheet_model_command.log", cal="datasheet_osc_cal.log"):
    """A model bench run folder that trims to code 30."""
    copy("datasheet_model_sweep.log", root / "calibration" / "run.log")
    copy(command, root / "command.log")
    copy(cal, root / "osc_cal_30" / "run.log")
    return root


def triangle_wave(path):
    """A 1 MHz triangle from 0.825 to 2.475 V that starts 0.2 us after enable at 3 us."""
    time = np.arange(0, 10.5e-6, 2e-9)
    low, high = 0.825, 2.475
    phase = ((time - 3.2e-6) % 1e-6) / 1e-6
    tri = np.where(phase < 0.5, low + (high - low) * 2 * phase, high - (high - low) * 2 * (phase - 0.5))
    tri = np.where(time < 3.2e-6, 0.0, tri)
    np.savetxt(path, np.column_stack([time, tri, time, np.zeros_like(time)]), fmt="%.10e")


def spec_tree(root):
    """A sign-off spec folder with every input of the plots at the four corners."""
    for corner in datasheet.CORNERS:
        model_folder(root / "model" / corner)
        copy("datasheet_supply.log", root / "supply" / corner / "run.log")
        copy("datasheet_temp.log", root / "temp" / corner / "run.log")
    copy("datasheet_osc.sp", root / "osc" / "tt" / "run.sp")
    triangle_wave(root / "osc" / "tt" / "tri.txt")
    return root


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_datasheet.py"), *map(str, args)],
                          capture_output=True, text=True)


def test_model_sweep_in_code_order():
    print("model sweep written out of order")
    mhz, trimmed = datasheet.model_sweep(CASES / "datasheet_model_sweep.log")
    assert len(mhz) == 64
    assert mhz[0] == pytest.approx(1.30)
    assert mhz[30] == pytest.approx(1.00)
    assert mhz[63] == pytest.approx(0.67)
    assert np.all(np.diff(mhz) < 0)
    assert trimmed == 30


@pytest.mark.parametrize("case, message", [("datasheet_model_sweep_gap.log", "no frequency at code 17"),
                                           ("datasheet_model_sweep_garbled.log", "not a number")])
def test_bad_model_sweep_fails(case, message):
    print(f"bad model sweep {case}")
    with pytest.raises(SystemExit, match=message):
        datasheet.model_sweep(CASES / case)


def test_model_checks_by_code():
    print("transistor periods at codes 63, 0, 32")
    code_cal, check_mhz, confirm_mhz = datasheet.model_checks(CASES / "datasheet_model_command.log")
    assert code_cal == 30
    assert check_mhz[0] == pytest.approx(1.25)
    assert check_mhz[32] == pytest.approx(1.0)
    assert check_mhz[63] == pytest.approx(0.625)
    assert confirm_mhz == pytest.approx(0.980392)


def test_garbled_check_line_fails():
    print("garbled transistor line")
    with pytest.raises(SystemExit, match="garbled line 'code 32"):
        datasheet.model_checks(CASES / "datasheet_model_command_garbled.log")


def test_model_folder(tmp_path):
    print("whole model folder")
    model = datasheet.read_model(model_folder(tmp_path))
    assert model["code_cal"] == 30
    assert model["cal_mhz"] == pytest.approx(1 / 1.02)
    assert model["model_mhz"][30] == pytest.approx(1.00)


def test_chosen_period_off_by_two_fails(tmp_path):
    print("period at the chosen code twice f_confirm_mhz")
    with pytest.raises(SystemExit, match="f_confirm_mhz"):
        datasheet.read_model(model_folder(tmp_path, cal="datasheet_osc_cal_double.log"))


def test_missing_chosen_run_fails(tmp_path):
    print("no osc_cal run")
    folder = model_folder(tmp_path)
    shutil.rmtree(folder / "osc_cal_30")
    with pytest.raises(SystemExit, match="osc_cal_30"):
        datasheet.read_model(folder)


def test_supply_in_voltage_order(tmp_path):
    print("supply written out of order")
    copy("datasheet_supply.log", tmp_path / "run.log")
    mhz, spread = datasheet.read_supply(tmp_path)
    assert mhz == pytest.approx([0.95, 0.96, 0.97, 0.98])
    assert spread == pytest.approx(3.15789)


@pytest.mark.parametrize("case, message", [("datasheet_supply_garbled.log", "not a number"),
                                           ("datasheet_supply_short.log", "no frequency at VDD 3.6")])
def test_bad_supply_fails(tmp_path, case, message):
    print(f"bad supply {case}")
    copy(case, tmp_path / "run.log")
    with pytest.raises(SystemExit, match=message):
        datasheet.read_supply(tmp_path)


def test_missing_log_fails(tmp_path):
    print("missing supply log")
    with pytest.raises(SystemExit, match="cannot read"):
        datasheet.read_supply(tmp_path / "none")


def test_repeated_key_fails():
    print("a voltage given twice")
    with pytest.raises(SystemExit, match="twice"):
        datasheet.sweep([("2.7", "0.95"), ("2.7", "0.96")], datasheet.SUPPLY_VOLTS,
                        datasheet.supply_volts, "VDD", "run.log")


def test_temp_and_drift(tmp_path):
    print("temperature sweep beside the code 24 line")
    copy("datasheet_temp.log", tmp_path / "run.log")
    mhz, code = datasheet.read_temp(tmp_path)
    assert code == 21
    assert mhz == pytest.approx([1.02, 1.00, 0.97])
    assert datasheet.drift_pct(mhz) == pytest.approx([2.0, 0.0, -3.0])


def test_temperature_curve(tmp_path):
    print("seven temperatures from make temp-curve")
    copy("datasheet_temp_curve.log", tmp_path / "run.log")
    mhz, code = datasheet.read_temp(tmp_path, datasheet.CURVE_TEMPERATURES)
    assert code == 21
    assert mhz == pytest.approx([1.02, 1.01, 1.004, 1.00, 0.995, 0.985, 0.97])
    assert datasheet.drift_pct(mhz, datasheet.CURVE_TEMPERATURES) == pytest.approx(
        [2.0, 1.0, 0.4, 0.0, -0.5, -1.5, -3.0])


def test_curve_missing_a_temperature_fails(tmp_path):
    print("three temperatures where seven are expected")
    copy("datasheet_temp.log", tmp_path / "run.log")
    with pytest.raises(SystemExit, match="no frequency at temperature -20"):
        datasheet.read_temp(tmp_path, datasheet.CURVE_TEMPERATURES)


def test_garbled_temp_fails(tmp_path):
    print("temperature that is not a number")
    copy("datasheet_temp_garbled.log", tmp_path / "run.log")
    with pytest.raises(SystemExit, match="not finite"):
        datasheet.read_temp(tmp_path)


def test_taps():
    print("ladder taps")
    assert datasheet.read_taps(CASES / "datasheet_model_command.log") == pytest.approx((0.825, 2.475))


def test_swapped_taps_fail():
    print("ladder taps in the wrong order")
    with pytest.raises(SystemExit, match="VL < VMID < VH"):
        datasheet.read_taps(CASES / "datasheet_model_command_garbled.log")


@pytest.mark.parametrize("token, value", [("3u", 3e-6), ("3.002u", 3.002e-6), ("1meg", 1e6),
                                          ("1m", 1e-3), ("2.5N", 2.5e-9), ("0", 0.0)])
def test_spice_numbers(token, value):
    print(f"SPICE number {token}")
    assert datasheet.spice_number(token) == pytest.approx(value)


def test_enable_edge():
    print("enable edge of the osc deck")
    assert datasheet.read_enable(CASES / "datasheet_osc.sp") == pytest.approx(3e-6)


def test_start_up_window():
    print("start-up window")
    time = np.arange(0, 10e-6, 1e-9)
    offset, tri = datasheet.start_up(time, time * 2, 3e-6)
    assert offset[0] == pytest.approx(-0.5, abs=2e-3)
    assert offset[-1] == pytest.approx(4.5, abs=2e-3)
    assert tri[0] == pytest.approx(5e-6, rel=1e-3)


def test_wave_ending_at_the_window_edge():
    print("wave that stops exactly at the window's end, enable at 6 us")
    time = np.append(np.arange(0, 10.5e-6, 1e-9), 10.5e-6)
    offset, _ = datasheet.start_up(time, time, 6e-6)
    assert offset[-1] == pytest.approx(4.5, abs=2e-3)
    assert offset[0] == pytest.approx(-0.5, abs=2e-3)


def test_short_wave_fails():
    print("wave that ends before the window")
    time = np.arange(0, 6e-6, 1e-9)
    with pytest.raises(SystemExit, match="short of enable"):
        datasheet.start_up(time, time, 3e-6)


def test_all_plots(tmp_path):
    print("five plots from a small spec folder")
    spec = spec_tree(tmp_path / "spec")
    result = run(spec, tmp_path / "plots")
    assert result.returncode == 0, result.stderr
    for name in ("freq_code", "freq_supply", "freq_temp", "startup_tt", "turning_tt"):
        path = tmp_path / "plots" / f"{name}.png"
        assert f"wrote {path}" in result.stdout
        assert path.read_bytes()[:8] == PNG
        assert path.stat().st_size < 100_000


def test_missing_corner_fails_before_plotting(tmp_path):
    print("spec folder without temp at ss_cold")
    spec = spec_tree(tmp_path / "spec")
    (spec / "temp" / "ss_cold" / "run.log").unlink()
    result = run(spec, tmp_path / "plots")
    assert result.returncode != 0
    assert "temp/ss_cold/run.log" in result.stderr
    assert not list(tmp_path.glob("plots/*.png"))


def test_usage_fails():
    print("no arguments")
    with pytest.raises(SystemExit, match="usage"):
        datasheet.main(["plot_datasheet.py"])
