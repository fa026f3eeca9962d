#!/usr/bin/env python3
"""Excursion and settling after each edge of the supply step.

usage: line_metrics.py UP_START UP_END DOWN_START DOWN_END [FOLDER]

Reads line_wave.txt (time and v(vout) columns) from FOLDER, or from
$SIGNOFF_DIR.  The excursion of an edge is the largest distance of vout,
either way, from its mean over the 0.5 us before the edge, taken from the
start of the edge to the next edge or the end of the run.  The final value
and the settling time are taken as in step_metrics.py: the mean over the
last 0.3 us before the next edge or the end of the run, and the time from
the end of the edge until vout stays within 12 mV of it, where a final
value outside 3% of 1.2 V reads as never settled.  settle_us is the worse
of the two edges.
"""
import os
import sys

import numpy as np

from step_metrics import MeasurementError, final_value, read_wave, settle_to_final

PRE_WINDOW = 0.5e-6


def edge_figures(time, vout, start, end, stop):
    if not time[0] + PRE_WINDOW <= start < end < stop <= time[-1] + 1e-12:
        raise MeasurementError(f"edge {start:g} to {end:g} s lies outside the run")
    before = (time >= start - PRE_WINDOW) & (time <= start)
    if np.count_nonzero(before) < 2:
        raise MeasurementError(f"too few points before {start:g} s")
    initial = float(np.mean(vout[before]))

    span = (time >= start) & (time <= stop)
    excursion = float(np.max(np.abs(vout[span] - initial)))

    final = final_value(time, vout, stop)
    return excursion, settle_to_final(time, vout, end, stop, final), final


def main(argv):
    if len(argv) not in (4, 5):
        raise MeasurementError("usage: line_metrics.py UP_START UP_END DOWN_START DOWN_END [FOLDER]")
    try:
        up_start, up_end, down_start, down_end = (float(value) for value in argv[:4])
    except ValueError:
        raise MeasurementError("edge times must be numbers in seconds")
    folder = argv[4] if len(argv) == 5 else os.environ.get("SIGNOFF_DIR", ".")
    time, vout = read_wave(os.path.join(folder, "line_wave.txt"))
    up, up_settle, up_final = edge_figures(time, vout, up_start, up_end, down_start)
    down, down_settle, down_final = edge_figures(time, vout, down_start, down_end, time[-1])
    print(f"up_mv = {up * 1e3:.3f}")
    print(f"down_mv = {down * 1e3:.3f}")
    print(f"up_settle_us = {up_settle * 1e6:.4f}")
    print(f"down_settle_us = {down_settle * 1e6:.4f}")
    print(f"settle_us = {max(up_settle, down_settle) * 1e6:.4f}")
    print(f"up_final_v = {up_final:.4f}")
    print(f"down_final_v = {down_final:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"line_metrics: {error}", file=sys.stderr)
        sys.exit(1)
