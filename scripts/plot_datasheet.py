#!/usr/bin/env python3
"""Datasheet plots of a sign-off run."""

import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_turn  # noqa: E402
import spike  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
STYLES = {
    "tt": ("C0", "o", "-"),
    "ss_hot": ("C3", "s", "-"),
    "ss_cold": ("C1", "v", "--"),
    "ff_cold": ("C2", "^", "-"),
}
CODES = 64
CHECK_CODES = (0, 32, 63)
SUPPLY_VOLTS = (2.7, 3.0, 3.3, 3.6)
SUPPLY_CODE = 24
TEMPERATURES = (-40, 27, 105)
CURVE_TEMPERATURES = (-40, -20, 0, 27, 50, 80, 105)
BAND_MHZ = (0.99, 1.01)
BEFORE_ENABLE = 0.5e-6
AFTER_ENABLE = 4.5e-6
SIZE = (6, 3.5)
DPI = 100
SCRIPT = "scripts/plot_datasheet.py"
SOURCE = "transistors, drawn blocks extracted"


def fail(message):
    raise SystemExit(f"plot_datasheet: {message}")


def read_text(path):
    """Whole text of an input file."""
    print(f"plot_datasheet: reading {path}")
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")


def number(token, what, path):
    """A finite float, or a failure that names the file."""
    try:
        value = float(token)
    except ValueError:
        fail(f"{path}: {what} is not a number ({token!r})")
    if not np.isfinite(value):
        fail(f"{path}: {what} is not finite ({token!r})")
    return value


def positive(token, what, path):
    value = number(token, what, path)
    if value <= 0:
        fail(f"{path}: {what} must be above zero ({token!r})")
    return value


def code_number(token, what, path):
    """A trim code, 0 to 63."""
    if not re.fullmatch(r"\d+", token) or int(token) >= CODES:
        fail(f"{path}: {what} is not a code from 0 to {CODES - 1} ({token!r})")
    return int(token)


def figuretext(text, name, path):
    """Text after 'name =' on the one line that holds it."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.M)
    if not found:
        fail(f"{path}: no line '{name} = ...'")
    if len(found) > 1:
        fail(f"{path}: '{name} = ...' appears {len(found)} times")
    return found[0].strip()


def figurevalue(text, name, path):
    """Value of a one-number line 'name = value'."""
    return number(figuretext(text, name, path), name, path)


def keyed_lines(text, start, pattern, path):
    """Groups of every line that begins with start, each of which must match pattern."""
    rows = []
    for line in text.splitlines():
        if re.match(start, line):
            match = re.fullmatch(pattern, line.strip())
            if not match:
                fail(f"{path}: garbled line {line.strip()!r}")
            rows.append(match.groups())
    return rows


def sweep(rows, keys, convert, what, path, quantity="frequency"):
    """Values in the order of keys, each given exactly once."""
    values = {}
    for key_token, value_token in rows:
        key = convert(key_token, what, path)
        if key in values:
            fail(f"{path}: {what} {key_token} appears twice")
        values[key] = positive(value_token, f"{quantity} at {what} {key_token}", path)
    missing = [key for key in keys if key not in values]
    if missing:
        fail(f"{path}: no {quantity} at {what} {', '.join(str(key) for key in missing)}")
    extra = sorted(set(values) - set(keys))
    if extra:
        fail(f"{path}: unexpected {what} {', '.join(str(key) for key in extra)}")
    return np.array([values[key] for key in keys])


def model_sweep(log):
    """Model frequency at every code in MHz, and the code that the calibration trimmed to."""
    text = read_text(log)
    rows = keyed_lines(text, r"model_code\b", r"model_code\s+(\S+)\s+(\S+)", log)
    mhz = sweep(rows, range(CODES), code_number, "code", log) * 1e-6
    trimmed = keyed_lines(text, r"calibration trim\b", r"calibration trim (\S+) done .*", log)
    if len(trimmed) != 1:
        fail(f"{log}: expected one 'calibration trim ...' line, found {len(trimmed)}")
    return mhz, code_number(trimmed[0][0], "calibration trim", log)


def model_checks(command):
    """Chosen code, transistor frequency at the check codes in MHz, and f_confirm_mhz."""
    text = read_text(command)
    code_cal = code_number(figuretext(text, "code_cal", command), "code_cal", command)
    rows = keyed_lines(text, r"code \S+:", r"code (\S+): model \S+ ns, transistors (\S+) ns, error .*", command)
    periods_ns = sweep(rows, CHECK_CODES, code_number, "code", command, "transistor period")
    confirm_mhz = positive(figuretext(text, "f_confirm_mhz", command), "f_confirm_mhz", command)
    return code_cal, dict(zip(CHECK_CODES, 1e3 / periods_ns)), confirm_mhz


def read_model(folder):
    """Model sweep over the codes and transistor points of one model bench run, in MHz."""
    folder = Path(folder)
    log = folder / "calibration" / "run.log"
    model_mhz, trimmed = model_sweep(log)
    code_cal, check_mhz, confirm_mhz = model_checks(folder / "command.log")
    if code_cal != trimmed:
        fail(f"{folder / 'command.log'}: code_cal = {code_cal} but {log} trimmed to {trimmed}")

    # Transistor period at the chosen code
    run = folder / f"osc_cal_{code_cal}" / "run.log"
    period = positive(figuretext(read_text(run), "period_s", run), "period_s", run)
    cal_mhz = 1e-6 / period
    if abs(cal_mhz / confirm_mhz - 1) > 1e-4:
        fail(f"{run}: period_s gives {cal_mhz:.6f} MHz but command.log has f_confirm_mhz = {confirm_mhz}")

    return {"model_mhz": model_mhz, "code_cal": code_cal, "check_mhz": check_mhz, "cal_mhz": cal_mhz}


def read_supply(folder):
    """Frequency at each supply voltage in MHz, and their spread in percent."""
    log = Path(folder) / "run.log"
    text = read_text(log)
    rows = keyed_lines(text, r"f at ", r"f at (\S+) V: (\S+) MHz", log)
    mhz = sweep(rows, SUPPLY_VOLTS, supply_volts, "VDD", log)
    return mhz, figurevalue(text, "df_pct", log)


def supply_volts(token, what, path):
    value = number(token, what, path)
    for volts in SUPPLY_VOLTS:
        if abs(value - volts) < 1e-6:
            return volts
    return value


def read_temp(folder, temperatures=TEMPERATURES):
    """Frequency at each temperature in MHz at the code trimmed at 27 C, and that code."""
    log = Path(folder) / "run.log"
    text = read_text(log)
    rows = keyed_lines(text, r"f at (?!code)", r"f at (\S+) C: (\S+) MHz", log)
    mhz = sweep(rows, temperatures, celsius, "temperature", log)
    code = code_number(figuretext(text, "code_27", log), "code_27", log)
    return mhz, code


def celsius(token, what, path):
    if not re.fullmatch(r"-?\d+", token):
        fail(f"{path}: {what} is not a whole number of degrees ({token!r})")
    return int(token)


def drift_pct(mhz, temperatures=TEMPERATURES):
    """Frequency at each temperature against the one at 27 C, in percent."""
    reference = mhz[temperatures.index(27)]
    return 100 * (np.asarray(mhz) / reference - 1)


def read_taps(path):
    """VL and VH of the ladder from the model bench's taps_v line."""
    text = read_text(path)
    tokens = figuretext(text, "taps_v", path).split()
    if len(tokens) != 3:
        fail(f"{path}: taps_v needs three values (VL, VMID, VH), found {len(tokens)}")
    taps = [positive(token, "taps_v", path) for token in tokens]
    if not taps[0] < taps[1] < taps[2]:
        fail(f"{path}: taps_v is not VL < VMID < VH ({' '.join(tokens)})")
    return taps[0], taps[2]


def spice_number(token):
    """A SPICE number with an optional scale suffix (3u, 3.002u, 1meg), or None."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", token.lower())
    if not match:
        return None
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def read_enable(path):
    """Time at which the osc bench's enable source starts to rise."""
    text = read_text(path)
    found = re.findall(r"^ven\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text, re.M | re.I)
    if len(found) != 1:
        fail(f"{path}: expected one enable source 'ven ... pwl(...)', found {len(found)}")
    tokens = found[0].split()
    if len(tokens) < 4 or len(tokens) % 2:
        fail(f"{path}: enable pwl needs time and value pairs ({found[0]!r})")
    times = [spice_number(token) for token in tokens[0::2]]
    if None in times or any(later <= earlier for earlier, later in zip(times, times[1:])):
        fail(f"{path}: enable pwl times are not increasing numbers ({found[0]!r})")

    # Take the last point at 0 V before the enable edge
    for index, level in enumerate(tokens[1::2]):
        if spice_number(level) != 0:
            if index == 0:
                fail(f"{path}: enable is high from the start")
            return times[index - 1]
    fail(f"{path}: enable never rises")


def start_up(time, tri, enable):
    """Time from enable in us and tri over the start-up window."""
    # Allow a picosecond for rounding, because the run may stop exactly at the window's end
    if time[0] > enable - BEFORE_ENABLE + 1e-12 or time[-1] < enable + AFTER_ENABLE - 1e-12:
        fail(f"tri.txt covers {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
             f"short of enable {enable * 1e6:.2f} us - {BEFORE_ENABLE * 1e6:.1f} to + {AFTER_ENABLE * 1e6:.1f} us")
    window = (time >= enable - BEFORE_ENABLE - 1e-12) & (time <= enable + AFTER_ENABLE + 1e-12)
    return (time[window] - enable) * 1e6, tri[window]


def new_figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def save(figure, axis, path, spec):
    """Write one PNG that names its generator."""
    axis.grid(True, color="0.9")
    figure.text(0.995, 0.005, f"generated by {SCRIPT}", ha="right", va="bottom", fontsize=6, color="0.5")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, metadata={"Software": SCRIPT,
                                    "Description": f"Generated by {SCRIPT} from {spec}"})
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}")


def plot_code(models, path, spec):
    figure, axis = new_figure()
    axis.axhspan(*BAND_MHZ, color="0.85", label=f"{BAND_MHZ[0]} to {BAND_MHZ[1]} MHz")
    codes = np.arange(CODES)
    for corner, model in models.items():
        colour, _, line = STYLES[corner]
        axis.plot(codes, model["model_mhz"], color=colour, linestyle=line, linewidth=1.2,
                  label=f"{corner}, chosen code {model['code_cal']}")
        axis.plot(list(model["check_mhz"]), list(model["check_mhz"].values()), "o",
                  color=colour, markerfacecolor="none", markersize=6)
        axis.plot(model["code_cal"], model["cal_mhz"], "*", color=colour, markersize=10)
    axis.plot([], [], "o", color="0.3", markerfacecolor="none", label="transistors, codes 0, 32, 63")
    axis.plot([], [], "*", color="0.3", markersize=10, label="transistors, chosen code")
    axis.set_xlim(-1.5, CODES + 0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Frequency against trim code at {', '.join(models)}\n"
                   "model (lines), transistors with drawn blocks extracted (markers)", fontsize=9)
    axis.legend(loc="upper right", fontsize=7, frameon=False)
    save(figure, axis, path, spec)


def plot_supply(supplies, path, spec):
    figure, axis = new_figure()
    for corner, (mhz, spread) in supplies.items():
        colour, marker, line = STYLES[corner]
        axis.plot(SUPPLY_VOLTS, mhz, color=colour, marker=marker, linestyle=line,
                  label=f"{corner}\n{spread:.2f} %")
    axis.set_xticks(SUPPLY_VOLTS)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Frequency against VDD at code {SUPPLY_CODE}, spread over 2.7 to 3.6 V in the legend\n"
                   f"{', '.join(supplies)} ({SOURCE})", fontsize=9)
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    save(figure, axis, path, spec)


def plot_temp(temps, temperatures, path, spec):
    figure, axis = new_figure()
    for corner, (mhz, code) in temps.items():
        colour, marker, line = STYLES[corner]
        axis.plot(temperatures, drift_pct(mhz, temperatures), color=colour, marker=marker,
                  linestyle=line, label=f"{corner}\ncode {code}")
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.set_xticks(temperatures)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f / f(27 C) - 1 (%)")
    axis.set_title("Frequency against temperature at the code trimmed at 27 C\n"
                   f"{', '.join(temps)} ({SOURCE})", fontsize=9)
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    save(figure, axis, path, spec)


def plot_start(offset_us, tri, taps, path, spec):
    figure, axis = new_figure()
    axis.plot(offset_us, tri, color="C0", linewidth=1.2, label="tri")
    for level, name, colour in ((taps[0], "VL", "C1"), (taps[1], "VH", "C3")):
        axis.axhline(level, color=colour, linestyle="--", linewidth=0.9, label=f"{name} {level:.3f} V")
    axis.axvline(0, color="0.5", linewidth=0.8)
    axis.set_xlim(offset_us[0], offset_us[-1])
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("tri (V)")
    axis.set_title(f"Start-up of the triangle after enable at tt\n({SOURCE})", fontsize=9)
    axis.legend(loc="lower right", fontsize=7, frameon=False)
    save(figure, axis, path, spec)


def plot_top(offset_ns, level_mv, path, spec):
    figure, axis = new_figure()
    axis.plot(offset_ns, level_mv, color="C0", linewidth=1.2)
    axis.set_xlabel("time from the top turning point (ns)")
    axis.set_ylabel("tri - tri at the top (mV)")
    axis.set_title(f"Top turning point of the triangle at tt\n({SOURCE})", fontsize=9)
    save(figure, axis, path, spec)


def main(argv):
    """Draw the datasheet plots of the spec folder argv[1] into argv[2].

    A third folder, with a run.log of make temp-curve for each corner, gives the
    temperature plot its seven temperatures.
    """
    if len(argv) not in (3, 4):
        raise SystemExit("usage: plot_datasheet.py SPEC OUTDIR [CURVE]")
    spec, outdir = Path(argv[1]), Path(argv[2])
    for folder in argv[1:2] + argv[3:]:
        if not Path(folder).is_dir():
            fail(f"{folder} is not a folder")

    # Read every input before the first plot
    models = {corner: read_model(spec / "model" / corner) for corner in CORNERS}
    supplies = {corner: read_supply(spec / "supply" / corner) for corner in CORNERS}
    if len(argv) == 4:
        temperatures = CURVE_TEMPERATURES
        temps = {corner: read_temp(Path(argv[3]) / corner, temperatures) for corner in CORNERS}
    else:
        temperatures = TEMPERATURES
        temps = {corner: read_temp(spec / "temp" / corner) for corner in CORNERS}
    taps = read_taps(spec / "model" / "tt" / "command.log")
    enable = read_enable(spec / "osc" / "tt" / "run.sp")
    wave = spec / "osc" / "tt" / "tri.txt"
    print(f"plot_datasheet: reading {wave}")
    offset_us, tri = start_up(*spike.load_wave(wave), enable)
    offset_ns, level_mv = plot_turn.last_top(wave)

    # Draw the plots
    outdir.mkdir(parents=True, exist_ok=True)
    plot_code(models, outdir / "freq_code.png", spec)
    plot_supply(supplies, outdir / "freq_supply.png", spec)
    plot_temp(temps, temperatures, outdir / "freq_temp.png", spec)
    plot_start(offset_us, tri, taps, outdir / "startup_tt.png", spec)
    plot_top(offset_ns, level_mv, outdir / "turning_tt.png", spec)


if __name__ == "__main__":
    main(sys.argv)
