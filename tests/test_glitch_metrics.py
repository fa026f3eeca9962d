import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import glitch_metrics  # noqa: E402
import step_metrics  # noqa: E402

RETURN = "2.305e-6"


def write_wave(folder, points, header="time v(vout)"):
    time = np.arange(0, 25.0005e-6, 2e-9)
    vout = np.interp(time, [p[0] * 1e-6 for p in points], [p[1] for p in points])
    with open(os.path.join(folder, "glitch_wave.txt"), "w") as handle:
        handle.write(header + "\n")
        for t, v in zip(time, vout):
            handle.write(f"{t:.9e} {v:.9e}\n")


def settle(folder, capsys):
    glitch_metrics.main([RETURN, str(folder)])
    key, value = capsys.readouterr().out.strip().split(" = ")
    assert key == "glitch_settle_us"
    return float(value)


def test_known_answer_from_above(tmp_path, capsys):
    # restart overshoots to 1.26 V at 10 us and crosses 1.212 V at 13.2 us
    write_wave(tmp_path, [(0, 1.2), (2.0, 1.2), (2.4, 0.97), (10.0, 1.26), (14.0, 1.2), (25.0, 1.2)])
    assert settle(tmp_path, capsys) == pytest.approx(13.2 - 2.305, abs=0.005)


def test_known_answer_from_below(tmp_path, capsys):
    # slow restart crosses 1.188 V at 8.8 us and never overshoots
    write_wave(tmp_path, [(0, 1.2), (2.0, 1.2), (2.4, 0.97), (8.0, 1.18), (10.0, 1.2), (25.0, 1.2)])
    assert settle(tmp_path, capsys) == pytest.approx(8.8 - 2.305, abs=0.005)


def test_output_in_band_reads_zero(tmp_path, capsys):
    write_wave(tmp_path, [(0, 1.2), (2.3, 1.19), (3.0, 1.21), (25.0, 1.2)])
    assert settle(tmp_path, capsys) == 0


@pytest.mark.parametrize("end", [1.25, 1.15])
def test_never_settled_reads_the_whole_run(tmp_path, capsys, end):
    write_wave(tmp_path, [(0, 1.2), (2.0, 1.2), (2.4, 0.97), (10.0, end), (25.0, end)])
    assert settle(tmp_path, capsys) == pytest.approx(25.0 - 2.305, abs=0.005)


def test_missing_file_fails(tmp_path):
    with pytest.raises(step_metrics.MeasurementError):
        glitch_metrics.main([RETURN, str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    write_wave(tmp_path, [(0, 1.2), (25.0, 1.2)])
    with open(os.path.join(tmp_path, "glitch_wave.txt"), "a") as handle:
        handle.write("2.6e-5 1.2 extra\n")
    with pytest.raises(step_metrics.MeasurementError):
        glitch_metrics.main([RETURN, str(tmp_path)])


def test_return_outside_the_run_fails(tmp_path):
    write_wave(tmp_path, [(0, 1.2), (25.0, 1.2)])
    with pytest.raises(step_metrics.MeasurementError):
        glitch_metrics.main(["30e-6", str(tmp_path)])


def test_command_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "glitch_metrics.py"), RETURN,
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "glitch_settle_us" not in result.stdout
