#!/usr/bin/env python3
"""Plots vout and the pass gate around both edges of the step bench.

usage: plot_step.py TARGET TITLE WAVE [WAVE ...]

Each WAVE is a step_wave.txt written by benches/step.sp; its run folder's
name labels the trace.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# the step deck applies the load at 2 us and releases it at 8.5 us
WINDOWS = [(1.8, 5.0), (8.3, 11.5)]


def main(target, title, sources):
    figure, axes = plt.subplots(2, 2, figsize=(8, 4.5), sharey="row",
                                gridspec_kw={"hspace": 0.1, "wspace": 0.08})
    for source in sources:
        with open(source) as handle:
            header = handle.readline().split()
        data = np.loadtxt(source, skiprows=1)
        time = data[:, 0] * 1e6
        label = os.path.basename(os.path.dirname(os.path.abspath(source)))
        for column, (start, stop) in enumerate(WINDOWS):
            window = (time >= start) & (time <= stop)
            axes[0, column].plot(time[window], data[window, header.index("v(vout)")], linewidth=0.9,
                                 label=label)
            axes[1, column].plot(time[window], data[window, header.index("v(gate)")], linewidth=0.9)
    for column in range(2):
        axes[0, column].axhline(1.2, color="grey", linewidth=0.5)
        axes[1, column].set_xlabel("time (us)")
        axes[0, column].tick_params(labelbottom=False)
    axes[0, 0].set_ylabel("vout (V)")
    axes[1, 0].set_ylabel("pass gate (V)")
    axes[0, 0].set_title("0.1 to 20 mA in 500 ns")
    axes[0, 1].set_title("20 to 0.1 mA in 500 ns")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.savefig(target, dpi=90, bbox_inches="tight")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: plot_step.py TARGET TITLE WAVE [WAVE ...]")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
