#!/usr/bin/env python3
"""Plots vout and the pass gate from the step bench's step_wave.txt."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target, title):
    with open(source) as handle:
        header = handle.readline().split()
    data = np.loadtxt(source, skiprows=1)
    time = data[:, 0] * 1e6
    vout = data[:, header.index("v(vout)")]
    gate = data[:, header.index("v(xdut.gate)")]

    figure, (upper, lower) = plt.subplots(2, 2, figsize=(8, 4.5), sharey="row",
                                          gridspec_kw={"hspace": 0.1, "wspace": 0.08})
    for column, (start, stop) in enumerate([(4.8, 7.0), (24.8, 27.0)]):
        window = (time >= start) & (time <= stop)
        upper[column].plot(time[window], vout[window], color="tab:blue")
        lower[column].plot(time[window], gate[window], color="tab:red")
        upper[column].axhline(1.2, color="grey", linewidth=0.5)
        lower[column].set_xlabel("time (us)")
        upper[column].tick_params(labelbottom=False)
    upper[0].set_ylabel("vout (V)")
    lower[0].set_ylabel("pass gate (V)")
    upper[0].set_title("0.1 to 20 mA in 500 ns")
    upper[1].set_title("20 to 0.1 mA in 500 ns")
    figure.suptitle(title, fontsize=9)
    figure.savefig(target, dpi=90, bbox_inches="tight")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "")
