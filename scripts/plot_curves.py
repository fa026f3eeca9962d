#!/usr/bin/env python3
"""Datasheet curves from the run folders of the loop, psrr and startup benches.

usage: plot_curves.py loop|psrr|startup TARGET TITLE RUN [RUN ...]

Each RUN is one run folder of the bench; its name (corner, then the
conditions that signoff set) labels the trace.
"""
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopgain  # noqa: E402
from loopgain import MeasurementError  # noqa: E402

CONDITION = re.compile(r"_(iload|temp|vdd|sample)_(-?[0-9.]+)")
UNITS = {"temp": " C", "vdd": " V"}
PREFIXES = {"temp": "", "vdd": "vin "}

# the startup deck raises en at 1 us
ENABLE_AT = 1e-6


def read_table(path, names, rising=True):
    """First column and the named columns of a wrdata file written with wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 5:
        raise MeasurementError(f"{path}: empty or too short")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})")
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: expected {len(header)} columns in every row")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: non-finite values")
    scale = rows[:, 0]
    if rising and np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: first column is not rising")
    return scale, {name: rows[:, header.index(name)] for name in names}


def label(folder):
    """Run folder name as a legend entry, such as 'typical, 27 C, 1.8 V'."""
    name = os.path.basename(os.path.normpath(folder))
    match = CONDITION.search(name)
    corner = name[:match.start()] if match else name
    parts = [corner]
    for key, value in CONDITION.findall(name):
        if key == "iload":
            parts.append(f"{float(value) * 1e3:g} mA")
        elif key == "sample":
            parts.append(f"sample {value}")
        else:
            parts.append(f"{PREFIXES[key]}{float(value):g}{UNITS[key]}")
    return ", ".join(parts)


def loop_curve(folder, name):
    voltage = loopgain.read_columns(os.path.join(folder, f"loop_{name}_voltage.txt"),
                                    ["vx_re", "vx_im", "vy_re", "vy_im"])
    current = loopgain.read_columns(os.path.join(folder, f"loop_{name}_current.txt"), ["ip_re", "ip_im"])
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise MeasurementError(f"{folder}: the two {name} runs have different frequencies")
    vx = voltage["vx_re"] + 1j * voltage["vx_im"]
    vy = voltage["vy_re"] + 1j * voltage["vy_im"]
    gain = loopgain.loop_gain(vx, vy, -(current["ip_re"] + 1j * current["ip_im"]))
    return voltage["frequency"], gain


def rejection(folder):
    """PSRR in dB from the unit ac source on vin."""
    frequency, columns = read_table(os.path.join(folder, "psrr_sweep.txt"), ["vout_re", "vout_im"])
    magnitude = np.hypot(columns["vout_re"], columns["vout_im"])
    if np.any(magnitude <= 0):
        raise MeasurementError(f"{folder}: zero output in the rejection sweep")
    return frequency, -20 * np.log10(magnitude)


def plot_loop(figure, runs):
    axes = figure.subplots(2, 2, sharex=True, sharey="row", gridspec_kw={"hspace": 0.08, "wspace": 0.08})
    titles = {"output": "opened at vout (every loop)", "main": "opened at fb (main loop)"}
    for column, name in enumerate(loopgain.BREAKS):
        for folder in runs:
            frequency, gain = loop_curve(folder, name)
            margin = loopgain.phase_margin(frequency, gain)[0]
            axes[0, column].semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=0.9,
                                     label=f"{label(folder)}, PM {margin:.0f} deg")
            axes[1, column].semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=0.9)
        axes[0, column].axhline(0, color="grey", linewidth=0.5)
        axes[1, column].axhline(-180, color="grey", linewidth=0.5)
        axes[0, column].set_title(titles[name], fontsize=9)
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend(fontsize=6)
    axes[0, 0].set_ylabel("loop gain (dB)")
    axes[1, 0].set_ylabel("phase (deg)")
    for row in axes:
        for axis in row:
            axis.grid(True, which="major", linewidth=0.3)


def plot_psrr(figure, runs):
    axis = figure.subplots()
    for folder in runs:
        frequency, psrr = rejection(folder)
        axis.semilogx(frequency, psrr, linewidth=0.9, label=label(folder))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=6, ncol=3)


def plot_startup(figure, runs):
    axes = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 3], "hspace": 0.08})
    for folder in runs:
        time, columns = read_table(os.path.join(folder, "startup_wave.txt"), ["v(vout)", "v(en)"])
        microseconds = (time - ENABLE_AT) * 1e6
        line = axes[1].plot(microseconds, columns["v(vout)"], linewidth=0.9, label=label(folder))[0]
        axes[0].plot(microseconds, columns["v(en)"], linewidth=0.9, color=line.get_color())
    axes[1].axhline(1.2, color="grey", linewidth=0.5)
    axes[1].axhline(1.14, color="grey", linewidth=0.5, linestyle=":")
    axes[0].set_ylabel("en (V)")
    axes[1].set_ylabel("vout (V)")
    axes[1].set_xlabel("time from en (us)")
    axes[1].legend(fontsize=6)
    for axis in axes:
        axis.grid(True, linewidth=0.3)


PLOTS = {"loop": (plot_loop, (8, 5.5)), "psrr": (plot_psrr, (6.5, 4)), "startup": (plot_startup, (6.5, 4.5))}


def main(argv):
    if len(argv) < 4 or argv[0] not in PLOTS:
        raise MeasurementError("usage: plot_curves.py loop|psrr|startup TARGET TITLE RUN [RUN ...]")
    kind, target, title, runs = argv[0], argv[1], argv[2], argv[3:]
    draw, size = PLOTS[kind]
    figure = plt.figure(figsize=size)
    draw(figure, runs)
    figure.suptitle("\n".join(textwrap.wrap(title, 90)), fontsize=8)
    figure.savefig(target, dpi=80, bbox_inches="tight")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        sys.exit(1)
