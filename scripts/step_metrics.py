#!/usr/bin/env python3
"""Ringing and settling after each edge of the load step.

usage: step_metrics.py APPLY_START APPLY_END RELEASE_START RELEASE_END [FOLDER]

Reads step_wave.txt (time and v(vout) columns) from FOLDER, or from
$SIGNOFF_DIR.  For each edge the final value is the mean over the last
0.3 us before the next edge or the end of the run.  The first peak is the
largest excursion from it in the edge's own direction (down after the
load is applied, up after it is released); the ring ratio is the largest
excursion of the opposite sign after that peak, over the peak.  Settling
runs from the end of the edge until vout stays within 12 mV of the final
value, and settle_us is the worse of the two edges.  An edge whose final
value lies outside 3% of 1.2 V reads as never settled, the time from the
end of the edge to the next edge or the end of the run.
"""
import os
import sys

import numpy as np

NOMINAL = 1.2
BAND = 0.012
REGULATED = 0.036
FINAL_WINDOW = 0.3e-6


class MeasurementError(Exception):
    pass


def read_columns(path, names, finite=False):
    """time and the named columns of a wrdata file; finite also refuses a value that is not a number in any column."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: empty")
    header = lines[0]
    if header[0] != "time" or any(name not in header for name in names):
        raise MeasurementError(f"{path}: no time and {' and '.join(names)} columns")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})")
    if rows.ndim != 2 or rows.shape[1] != len(header) or rows.shape[0] < 10:
        raise MeasurementError(f"{path}: expected {len(header)} columns and many rows")
    if finite and not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: value that is not a number")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not rising")
    return time, [rows[:, header.index(name)] for name in names]


def read_wave(path):
    time, (vout,) = read_columns(path, ("v(vout)",))
    return time, vout


def final_value(time, vout, stop):
    span = (time >= stop - FINAL_WINDOW) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise MeasurementError("too few points to take the final value")
    return float(np.mean(vout[span]))


def settle_time(time, vout, end, stop, target, band=BAND):
    """Time from end until vout stays within band of target, up to stop.

    A wave that is still outside the band at stop reads stop - end.
    """
    span = (time >= end) & (time <= stop)
    t = time[span]
    if t.size < 2:
        raise MeasurementError(f"too few points after {end:g} s to judge settling")
    outside = np.nonzero(np.abs(vout[span] - target) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        return stop - end
    return float(t[last + 1] - end)


def settle_to_final(time, vout, end, stop, final):
    # a final value outside 3% of 1.2 V is a drift, not a settled output, so
    # the edge reads as never settled
    if abs(final - NOMINAL) > REGULATED:
        return stop - end
    return settle_time(time, vout, end, stop, final)


def edge_figures(time, vout, start, end, stop, direction):
    """Ring ratio and settling time of one edge.

    direction is -1 where the first peak is a dip, +1 where it is a rise.
    """
    if not time[0] <= start < end < stop <= time[-1] + 1e-12:
        raise MeasurementError(f"edge {start:g} to {end:g} s lies outside the run")
    final = final_value(time, vout, stop)

    span = (time >= start) & (time <= stop)
    excursion = direction * (vout[span] - final)
    peak_index = int(np.argmax(excursion))
    peak = excursion[peak_index]
    if peak <= BAND:
        raise MeasurementError(f"edge at {start:g} s: no peak beyond the settling band")
    opposite = max(0.0, float(np.max(-excursion[peak_index:])))

    return opposite / peak, settle_to_final(time, vout, end, stop, final)


def main(argv):
    if len(argv) not in (4, 5):
        raise MeasurementError("usage: step_metrics.py APPLY_START APPLY_END RELEASE_START RELEASE_END [FOLDER]")
    try:
        apply_start, apply_end, release_start, release_end = (float(value) for value in argv[:4])
    except ValueError:
        raise MeasurementError("edge times must be numbers in seconds")
    folder = argv[4] if len(argv) == 5 else os.environ.get("SIGNOFF_DIR", ".")
    time, vout = read_wave(os.path.join(folder, "step_wave.txt"))
    apply_ratio, apply_settle = edge_figures(time, vout, apply_start, apply_end, release_start, -1)
    release_ratio, release_settle = edge_figures(time, vout, release_start, release_end, time[-1], +1)
    print(f"apply_ring_ratio = {apply_ratio:.4f}")
    print(f"release_ring_ratio = {release_ratio:.4f}")
    print(f"apply_settle_us = {apply_settle * 1e6:.4f}")
    print(f"release_settle_us = {release_settle * 1e6:.4f}")
    print(f"settle_us = {max(apply_settle, release_settle) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"step_metrics: {error}", file=sys.stderr)
        sys.exit(1)
