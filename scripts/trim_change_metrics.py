#!/usr/bin/env python3
"""Excursion, step and settling after each change of the trim code.

usage: trim_change_metrics.py UP_EDGE DOWN_EDGE [FOLDER]

Reads trim_wave.txt (time, v(vout) and v(xdut.fb) columns) from FOLDER, or
from $SIGNOFF_DIR.  The code rises by one at UP_EDGE, so vout must rise by
one step, and returns at DOWN_EDGE.  For each edge the old value is the
mean of vout over the 0.5 us before the edge, and the new value its mean
over the last 0.3 us before the next edge or the end of the run.  beyond_mv
is how far vout goes past the new value in the direction of travel, and
wrong_way_mv how far it goes past the old value against it.  step_mv is the
new less the old value in the direction of travel, printed once for each
edge.  Settling runs from the edge until vout stays within 1 mV of the new
value, and a new value outside 3% of 1.2 V reads as never settled.
fb_glitch_mv is the largest distance of fb from its mean before the edge.
Every figure is printed for both edges (up_, down_) and as the worse of the
two, and excursion_mv is the larger of beyond_mv and wrong_way_mv.
"""
import os
import sys

import numpy as np

from step_metrics import NOMINAL, REGULATED, MeasurementError, final_value, read_columns, settle_time

PRE_WINDOW = 0.5e-6
BAND = 0.001
COLUMNS = ("v(vout)", "v(xdut.fb)")


def mean_before(time, wave, edge):
    span = (time >= edge - PRE_WINDOW) & (time <= edge)
    if np.count_nonzero(span) < 2:
        raise MeasurementError(f"too few points before {edge:g} s")
    return float(np.mean(wave[span]))


def edge_figures(time, vout, fb, edge, stop, direction):
    """Figures of one edge; direction is +1 where vout must rise, -1 where it must fall."""
    if not time[0] + PRE_WINDOW <= edge < stop <= time[-1] + 1e-12:
        raise MeasurementError(f"edge at {edge:g} s lies outside the run")
    old = mean_before(time, vout, edge)
    new = final_value(time, vout, stop)

    span = (time >= edge) & (time <= stop)
    travel = direction * vout[span]
    beyond = max(0.0, float(np.max(travel)) - direction * new)
    wrong_way = max(0.0, direction * old - float(np.min(travel)))

    if abs(new - NOMINAL) > REGULATED:
        settle = stop - edge
    else:
        settle = settle_time(time, vout, edge, stop, new, band=BAND)

    fb_glitch = float(np.max(np.abs(fb[span] - mean_before(time, fb, edge))))
    return {
        "beyond_mv": beyond * 1e3,
        "wrong_way_mv": wrong_way * 1e3,
        "step_mv": direction * (new - old) * 1e3,
        "settle_us": settle * 1e6,
        "fb_glitch_mv": fb_glitch * 1e3,
    }


def main(argv):
    if len(argv) not in (2, 3):
        raise MeasurementError("usage: trim_change_metrics.py UP_EDGE DOWN_EDGE [FOLDER]")
    try:
        up_edge, down_edge = (float(value) for value in argv[:2])
    except ValueError:
        raise MeasurementError("edge times must be numbers in seconds")
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", ".")
    time, (vout, fb) = read_columns(os.path.join(folder, "trim_wave.txt"), COLUMNS, finite=True)
    if not up_edge < down_edge:
        raise MeasurementError("the code must rise before it returns")
    up = edge_figures(time, vout, fb, up_edge, down_edge, +1)
    down = edge_figures(time, vout, fb, down_edge, time[-1], -1)

    for prefix, figures in (("up", up), ("down", down)):
        for name, value in figures.items():
            print(f"{prefix}_{name} = {value:.4f}")
    for name in ("beyond_mv", "wrong_way_mv", "settle_us", "fb_glitch_mv"):
        print(f"{name} = {max(up[name], down[name]):.4f}")
    print(f"step_mv = {up['step_mv']:.4f}")
    print(f"step_mv = {down['step_mv']:.4f}")
    excursion = max(up["beyond_mv"], down["beyond_mv"], up["wrong_way_mv"], down["wrong_way_mv"])
    print(f"excursion_mv = {excursion:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"trim_change_metrics: {error}", file=sys.stderr)
        sys.exit(1)
