#!/usr/bin/env python3
"""Settling after a short low pulse on en.

usage: glitch_metrics.py EN_RETURN [FOLDER]

Reads glitch_wave.txt (time and v(vout) columns) from FOLDER, or from
$SIGNOFF_DIR, and prints the time from EN_RETURN until vout stays within
12 mV (1%) of 1.2 V.  A run that ends outside the band reads its whole
length after EN_RETURN.
"""
import os
import sys

from step_metrics import NOMINAL, MeasurementError, read_wave, settle_time


def main(argv):
    if len(argv) not in (1, 2):
        raise MeasurementError("usage: glitch_metrics.py EN_RETURN [FOLDER]")
    try:
        en_return = float(argv[0])
    except ValueError:
        raise MeasurementError("the return of en must be a number in seconds")
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    time, vout = read_wave(os.path.join(folder, "glitch_wave.txt"))
    if not time[0] <= en_return < time[-1]:
        raise MeasurementError(f"en returns at {en_return:g} s, outside the run")
    settle = settle_time(time, vout, en_return, time[-1], NOMINAL)
    print(f"glitch_settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"glitch_metrics: {error}", file=sys.stderr)
        sys.exit(1)
