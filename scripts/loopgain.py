#!/usr/bin/env python3
"""Loop gain and phase margin from Tian's two-run probe, at two breaks.

Run one drives the probe's voltage source (sense = drive + 1), run two its
current source (1 A into drive).  Middlebrook's combination of the two
return ratios gives the loop gain T = (Tv*Ti - 1)/(Tv + Ti + 2), with
Tv = -v(drive)/v(sense) from the first run and Ti = (1 - Is)/Is from the
second, Is being the probe current from drive into the sensing side.
phase_margin_deg is the smaller margin of the two breaks.
"""
import math
import os
import sys

import numpy as np


# the break at vout opens every loop at once, the break at fb the main loop alone
BREAKS = ("output", "main")


class MeasurementError(Exception):
    pass


def read_columns(path, names):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")
    header = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})")
    if rows.ndim != 2 or rows.shape[0] < 4 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: expected {len(header)} columns and several rows")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path}: no column {name}")
        columns[name] = rows[:, header.index(name)]
    columns["frequency"] = rows[:, 0]
    return columns


def loop_gain(vx, vy, current):
    tv = -vx / vy
    ti = (1 - current) / current
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin at the first downward unity crossing of |T|."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies are not rising")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain has non-finite points")
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency")
    if abs(phase[0]) > math.pi / 2:
        raise MeasurementError("loop is not negative feedback at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one")
    k = below[0]
    # interpolate in log frequency and log magnitude
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    margin = 180 + math.degrees(phase_at)
    return margin, crossing, 20 * math.log10(magnitude[0])


def break_margin(folder, name):
    """Margin, unity-gain frequency and low-frequency gain of one break."""
    voltage = read_columns(os.path.join(folder, f"loop_{name}_voltage.txt"),
                           ["vx_re", "vx_im", "vy_re", "vy_im"])
    current = read_columns(os.path.join(folder, f"loop_{name}_current.txt"), ["ip_re", "ip_im"])
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise MeasurementError(f"{name}: the two runs have different frequencies")
    vx = voltage["vx_re"] + 1j * voltage["vx_im"]
    vy = voltage["vy_re"] + 1j * voltage["vy_im"]
    # ngspice's branch current runs from the sensing side into the driving side through the probe
    into_sense = -(current["ip_re"] + 1j * current["ip_im"])
    return phase_margin(voltage["frequency"], loop_gain(vx, vy, into_sense))


def main(folder):
    figures = {name: break_margin(folder, name) for name in BREAKS}
    for name, (margin, crossing, dc_gain) in figures.items():
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"unity_{name}_khz = {crossing / 1e3:.2f}")
        print(f"gain_{name}_db = {dc_gain:.2f}")
    print(f"phase_margin_deg = {min(margin for margin, _, _ in figures.values()):.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    except MeasurementError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
