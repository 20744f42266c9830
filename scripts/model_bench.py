#!/usr/bin/env python3
"""Busro model bench"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CHECK_CODES = (0, 32, 63)
DELAY_CODES = (0, 24, 63)
# Run one simulation at a time, because a sign-off run already starts a bench on every
# core, and more simulations than cores cost CPU time in cache and context switches.
WORKERS = 1
NGSPICE_ERRORS = re.compile(
    r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|no such vector|"
    r"measure .* failed|cannot open|could not find", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# Measurements

def read_columns(path, count):
    """Rows of a wrdata file, checked for the expected number of columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != count or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} does not hold {count} finite columns")
    return data


def inverse_mean(low, middle, high):
    """Simpson's mean of 1/I over a ramp from vl to vh."""
    return (1.0 / low + 4.0 / middle + 1.0 / high) / 6.0


def ramp_capacitance(time, voltage, current, rising, falling, slope, vlow, vhigh):
    """Capacitance on tri from a rising and a falling ramp at the same slope.

    The source current is C dV/dt less the branch current, and the branch current is
    the same at the same voltage in both ramps, so their difference is 2 C slope.
    """
    grid = np.linspace(vlow, vhigh, 101)
    curves = []
    for start, stop in (rising, falling):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise BenchError("a capacitance ramp holds too few points")
        v = voltage[inside]
        i = current[inside]
        order = np.argsort(v)
        if v[order][0] > vlow or v[order][-1] < vhigh:
            raise BenchError("a capacitance ramp does not span its voltage range")
        curves.append(np.interp(grid, v[order], i[order]))
    capacitance = (curves[0] - curves[1]) / (2.0 * slope)
    if np.any(capacitance <= 0):
        raise BenchError("the capacitance on tri is not positive over the ramp")
    return float(np.mean(capacitance))


def turning_delay(time, current, crossing, window, settle):
    """Delay of an abrupt current reversal with the same charge as the real one.

    The source current steps from its value before the crossing to its value at the
    end of the window. An abrupt step at crossing + d moves the same charge when
    d = (i_after window - integral of i) / (i_after - i_before).
    """
    before = (time >= crossing - 2 * settle) & (time <= crossing - settle)
    after = (time >= crossing + window - settle) & (time <= crossing + window)
    if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
        raise BenchError("the turning-point window holds too few points")
    i_before = float(np.mean(current[before]))
    i_after = float(np.mean(current[after]))
    if abs(i_after - i_before) < 1e-9:
        raise BenchError("the branch current does not reverse at the turning point")
    grid_t = np.concatenate(([crossing], time[(time > crossing) & (time < crossing + window)],
                             [crossing + window]))
    grid_i = np.interp(grid_t, time, current)
    charge = float(np.trapezoid(grid_i, grid_t))
    delay = (i_after * window - charge) / (i_after - i_before)
    if not 0.0 < delay < window:
        raise BenchError(f"the turning-point delay {delay:.3e} s lies outside its window")
    return delay


def crossing_time(time, voltage, level, rising, after=0.0):
    """First time after 'after' that the voltage crosses the level in one direction."""
    sign = 1.0 if rising else -1.0
    above = sign * (voltage - level) > 0
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            fraction = (level - voltage[index - 1]) / (voltage[index] - voltage[index - 1])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4f} V")


def fit_against_inverse(currents, delays, targets):
    """Delay as a quadratic in 1/I through the measured codes, at the target currents."""
    inverse = 1.0 / np.asarray(currents)
    coefficients = np.polyfit(inverse, np.asarray(delays), len(currents) - 1)
    return np.polyval(coefficients, 1.0 / np.asarray(targets))


def period_errors(model_periods, transistor_periods):
    """Model error against the transistors in percent, by code, and the worst magnitude."""
    errors = {}
    for code, period in transistor_periods.items():
        if code not in model_periods:
            raise BenchError(f"the model has no period at code {code}")
        errors[code] = 100.0 * (model_periods[code] / period - 1.0)
    worst = max(abs(value) for value in errors.values())
    return errors, worst


def write_params(path, corner, vdd, taps, c_charge, c_discharge, ich, idis, td_h, td_l):
    lines = [
        f"# Busro model parameters at corner {corner}",
        "# Generated by scripts/model_bench.py from the block runs of bench model",
        f"vdd {vdd:.6g}",
        f"vh {taps[2]:.9e}",
        f"vl {taps[0]:.9e}",
        f"c_charge {c_charge:.9e}",
        f"c_discharge {c_discharge:.9e}",
        "# code, charge current at vl vmid vh, discharge current at vl vmid vh (A), td_h td_l (s)",
    ]
    for code in range(64):
        values = list(ich[code]) + list(idis[code]) + [td_h[code], td_l[code]]
        lines.append(f"code {code} " + " ".join(f"{value:.9e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


# Simulations

def code_params(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(6)}


def run_deck(name, deck, params, work, header, netlist):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    body = (DECKS / deck).read_text().splitlines()
    text = [body[0], f".include {header}", f".include {netlist}"]
    text += [f".param {key} = {value:.12g}" for key, value in params.items()]
    text += [line.replace("$ROOT", str(ROOT)) for line in body[1:]]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    sys.stdout.write(f"model: running {name}\n")
    sys.stdout.flush()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}, see {folder}/run.log")
    match = NGSPICE_ERRORS.search(output)
    if match:
        raise BenchError(f"ngspice {name} reported '{match.group(0).strip()}', see {folder}/run.log")
    sys.stdout.write(f"model: {name} done\n")
    sys.stdout.flush()
    return folder, output


def oscillator_period(output, name):
    match = re.search(r"^period_s = (\S+)$", output, re.MULTILINE)
    if not match:
        raise BenchError(f"{name} printed no period")
    period = float(match.group(1))
    if not 0.2e-6 < period < 5e-6:
        raise BenchError(f"{name} gave a period of {period:.4e} s")
    return period


def stop_time(period):
    """End of a whole-oscillator run, past its fourth rising edge.

    The first rising edge comes after the enable at 0.3 us, the reference start and the
    first ramp from 0 V (three quarters of a period), so the fourth comes about 3.75
    periods after the start. The estimate runs long by its 80 ns of delays, and the
    margin covers a start of up to 0.8 us.
    """
    return 1.0e-6 + 3.85 * period


def estimated_period(c_charge, c_discharge, taps, ich, idis, code):
    """Period from the ramps alone, plus 80 ns for the four turning-point delays."""
    swing = taps[2] - taps[0]
    return c_charge * swing / ich[code, 1] + c_discharge * swing / idis[code, 1] + 80e-9


def branch_currents(work, output):
    match = re.search(r"^taps (\S+) (\S+) (\S+)$", output, re.MULTILINE)
    if not match:
        raise BenchError("the branch-current run printed no taps")
    taps = [float(value) for value in match.groups()]
    ich = np.zeros((64, 3))
    idis = np.zeros((64, 3))
    for tap in range(3):
        charge = read_columns(work / f"charge_{tap}", 2)
        discharge = read_columns(work / f"discharge_{tap}", 2)
        if charge.shape[0] != 64 or discharge.shape[0] != 64:
            raise BenchError("the branch-current sweep does not hold 64 codes")
        ich[:, tap] = -charge[:, 1]
        idis[:, tap] = discharge[:, 1]
    if np.any(ich <= 0) or np.any(idis <= 0):
        raise BenchError("a branch current is not positive")
    return taps, ich, idis


def capacitances(work, output, slope):
    edges = re.search(r"^ramp_edges" + r" (\S+)" * 8 + r"$", output, re.MULTILINE)
    levels = re.search(r"^ramp_levels (\S+) (\S+)$", output, re.MULTILINE)
    if not edges or not levels:
        raise BenchError("the capacitance run printed no ramp edges or levels")
    t1, t2, t3, t4, t5, t6, t7, t8 = (float(value) for value in edges.groups())
    vlow, vhigh = (float(value) for value in levels.groups())
    data = read_columns(work / "ramp", 4)
    time, voltage, current = data[:, 0], data[:, 1], data[:, 3]
    # Stay 20 mV inside the ramp's own ends, where the corners of the ramp settle
    inner = (vlow + 0.02, vhigh - 0.02)
    charge = ramp_capacitance(time, voltage, current, (t1, t2), (t3, t4), slope, *inner)
    discharge = ramp_capacitance(time, voltage, current, (t5, t6), (t7, t8), slope, *inner)
    return charge, discharge


def turning_delays(work, taps):
    data = read_columns(work / "turn", 4)
    time, voltage, current = data[:, 0], data[:, 1], data[:, 3]
    top = crossing_time(time, voltage, taps[2], rising=True)
    bottom = crossing_time(time, voltage, taps[0], rising=False, after=top)
    # Close the window before the forced ramp carries tri so far past the tap that
    # the branch currents start to move, about 65 ns at the fastest slope
    window = 50e-9
    settle = 5e-9
    return (turning_delay(time, current, top, window, settle),
            turning_delay(time, current, bottom, window, settle))


def calibrate(work, params_path, vdd):
    folder = work / "calibration"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.txt").write_text(Path(params_path).read_text())
    image = folder / "busro_model_tb.vvp"
    compile_command = [
        "iverilog", "-g2012", "-o", str(image),
        f"-Pbusro_model_tb.VDD_LEVEL={vdd}", str(ROOT / "tb" / "busro_model_tb.sv"),
        str(ROOT / "model" / "busro_osc.sv"), str(ROOT / "rtl" / "busro_cal.sv")]
    print("model: running busro_cal on the model", flush=True)
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise BenchError(f"the calibration run failed, see {folder}/run.log")
    model = {int(code): float(value)
             for code, value in re.findall(r"^model_code (\d+) (\S+)$", output, re.MULTILINE)}
    if len(model) != 64:
        raise BenchError("the calibration run did not print the model at all 64 codes")
    outcome = re.search(r"^calibration trim (\d+) done (\d) fail (\d)", output, re.MULTILINE)
    measured = re.search(r"^calibrated_mhz (\S+)$", output, re.MULTILINE)
    if not outcome or not measured:
        raise BenchError("the calibration run printed no result")
    trim, done, fail = (int(value) for value in outcome.groups())
    return model, trim, done, fail, float(measured.group(1))


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the sign-off environment is incomplete: {error}", file=sys.stderr)
        return 1

    run = lambda name, deck, params=None: run_deck(name, deck, params or {}, work, header, netlist)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            # Branch currents at every code and tap
            folder, output = run("dc", "dc.sp")
            taps, ich, idis = branch_currents(folder, output)
            print(f"taps_v = {taps[0]:.5f} {taps[1]:.5f} {taps[2]:.5f}")

            # Capacitance on tri at the slope of code 24
            nominal_slope = ich[24, 1] / 2.0e-12
            folder, output = run("ceff", "ceff.sp", {"vl_tap": taps[0], "vh_tap": taps[2],
                                                      "slope": nominal_slope})
            c_charge, c_discharge = capacitances(folder, output, nominal_slope)
            print(f"c_charge_pf = {c_charge * 1e12:.5f}")
            print(f"c_discharge_pf = {c_discharge * 1e12:.5f}")

            # Start the transistor checks, which never feed the model
            # Their only input from the block runs is how long each run must be.
            checks = {code: pool.submit(run, f"osc_{code}", "osc.sp",
                                        {**code_params(code), "tstop": stop_time(
                                            estimated_period(c_charge, c_discharge, taps, ich, idis, code))})
                      for code in CHECK_CODES}

            # Turning-point delays at the slopes of three codes
            turns = {code: pool.submit(run, f"delay_{code}", "delay.sp",
                                       {**code_params(code), "vl_tap": taps[0], "vh_tap": taps[2],
                                        "slope_up": ich[code, 2] / c_charge,
                                        "slope_down": idis[code, 0] / c_discharge})
                     for code in DELAY_CODES}
            delay_h, delay_l = [], []
            for code in DELAY_CODES:
                folder, _ = turns[code].result()
                top, bottom = turning_delays(folder, taps)
                # Half the time beyond each tap, for the half periods of the model
                delay_h.append(top * (1.0 + ich[code, 2] / idis[code, 2]) / 2.0)
                delay_l.append(bottom * (1.0 + idis[code, 0] / ich[code, 0]) / 2.0)
                print(f"td_ns code {code}: {delay_h[-1] * 1e9:.3f} at vh, {delay_l[-1] * 1e9:.3f} at vl")

            mean_current = (ich[:, 1] + idis[:, 1]) / 2.0
            reference = [mean_current[code] for code in DELAY_CODES]
            td_h = fit_against_inverse(reference, delay_h, mean_current)
            td_l = fit_against_inverse(reference, delay_l, mean_current)

            # Parameter file and calibration on the model
            params_path = work / "params.txt"
            write_params(params_path, corner, vdd, taps, c_charge, c_discharge, ich, idis, td_h, td_l)
            model, trim, done, fail, f_cal = calibrate(work, params_path, vdd)
            print(f"calibrated code {trim}, done {done}, fail {fail}")
            print(f"code_cal = {trim}")
            print(f"cal_fail = {fail}")
            print(f"f_cal_mhz = {f_cal:.6f}")

            # Transistors at the chosen code
            model_periods = {code: 1.0 / frequency for code, frequency in model.items()}
            confirm = pool.submit(run, f"osc_cal_{trim}", "osc.sp",
                                  {**code_params(trim), "tstop": stop_time(model_periods[trim])})
            transistor = {code: oscillator_period(future.result()[1], f"osc_{code}")
                          for code, future in checks.items()}
            transistor[trim] = oscillator_period(confirm.result()[1], f"osc_cal_{trim}")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Agreement at the check codes, and at the chosen code
    errors, worst = period_errors(model_periods, {code: transistor[code] for code in CHECK_CODES})
    for code in CHECK_CODES:
        print(f"code {code}: model {model_periods[code] * 1e9:.3f} ns, transistors "
              f"{transistor[code] * 1e9:.3f} ns, error {errors[code]:+.3f} %")
    chosen_error = 100.0 * (model_periods[trim] / transistor[trim] - 1.0)
    print(f"period_err_pct = {worst:.4f}")
    print(f"cal_err_pct = {chosen_error:+.4f}")
    print(f"f_confirm_mhz = {1e-6 / transistor[trim]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
