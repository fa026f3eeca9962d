import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plot_curves  # noqa: E402
from loopgain import MeasurementError  # noqa: E402

FREQUENCY = np.logspace(1, 8, 141)


def write_sweep(folder, magnitude, header="frequency vout_re vout_im"):
    folder.mkdir(exist_ok=True)
    # half the magnitude in each part keeps the phase away from zero
    part = magnitude / np.sqrt(2)
    with open(folder / "psrr_sweep.txt", "w") as handle:
        handle.write(header + "\n")
        for row in zip(FREQUENCY, part, -part):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return folder


def test_rejection_known_answer(tmp_path):
    magnitude = np.where(FREQUENCY < 1e4, 0.01, 0.1)
    frequency, psrr = plot_curves.rejection(write_sweep(tmp_path / "typical_temp_27_vdd_1.8", magnitude))
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(psrr[FREQUENCY < 1e4], 40, atol=1e-9)
    assert np.allclose(psrr[FREQUENCY >= 1e4], 20, atol=1e-9)


def test_labels_from_run_folders():
    assert plot_curves.label("x/typical_iload_0.001_temp_27.0") == "typical, 1 mA, 27 C"
    assert plot_curves.label("x/slow_cold_temp_-40_vdd_1.8/") == "slow_cold, -40 C, vin 1.8 V"
    assert plot_curves.label("fast_hot_vdd_2.0") == "fast_hot, vin 2 V"
    assert plot_curves.label("typical") == "typical"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        plot_curves.rejection(tmp_path)


def test_garbled_line_fails(tmp_path):
    folder = write_sweep(tmp_path / "run", np.full(FREQUENCY.size, 0.01))
    lines = (folder / "psrr_sweep.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (folder / "psrr_sweep.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        plot_curves.rejection(folder)


def test_missing_column_fails(tmp_path):
    folder = write_sweep(tmp_path / "run", np.full(FREQUENCY.size, 0.01), header="frequency vout_re other")
    with pytest.raises(MeasurementError, match="vout_im"):
        plot_curves.rejection(folder)


def test_short_row_fails(tmp_path):
    folder = write_sweep(tmp_path / "run", np.full(FREQUENCY.size, 0.01))
    with open(folder / "psrr_sweep.txt", "a") as handle:
        handle.write("1e9 0.1\n")
    with pytest.raises(MeasurementError):
        plot_curves.rejection(folder)


def test_command_writes_a_plot_and_fails_without_runs(tmp_path):
    script = os.path.join(ROOT, "scripts", "plot_curves.py")
    folder = write_sweep(tmp_path / "typical_temp_27_vdd_1.8", np.full(FREQUENCY.size, 0.01))
    target = tmp_path / "psrr.png"
    done = subprocess.run([sys.executable, script, "psrr", str(target), "title", str(folder)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert target.stat().st_size > 1000
    failed = subprocess.run([sys.executable, script, "psrr", str(target), "title", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert failed.returncode != 0
