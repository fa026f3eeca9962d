import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import line_metrics  # noqa: E402
import step_metrics  # noqa: E402

EDGES = ["2e-6", "3e-6", "10e-6", "11e-6"]

# piecewise-linear vout, breakpoints in us and V: 100 mV up after the rising input,
# back in 1 us, and 100 mV down after the falling input, back in 2 us
KNOWN = [(0, 1.2), (2.0, 1.2), (3.0, 1.3), (4.0, 1.2), (10.0, 1.2), (11.0, 1.1), (13.0, 1.2), (18.0, 1.2)]


def write_wave(folder, points, header="time v(vout)"):
    time = np.arange(0, 18.0005e-6, 1e-9)
    vout = np.interp(time, [p[0] * 1e-6 for p in points], [p[1] for p in points])
    with open(os.path.join(folder, "line_wave.txt"), "w") as handle:
        handle.write(header + "\n")
        for t, v in zip(time, vout):
            handle.write(f"{t:.9e} {v:.9e}\n")


def run(folder, capsys):
    line_metrics.main(EDGES + [str(folder)])
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_answer(tmp_path, capsys):
    write_wave(tmp_path, KNOWN)
    figures = run(tmp_path, capsys)
    # 1.212 V is crossed at 3.88 us, 0.88 us after the rising input ends
    assert figures["up_settle_us"] == pytest.approx(0.88, abs=0.005)
    # 1.188 V is crossed at 12.76 us, 1.76 us after the falling input ends
    assert figures["down_settle_us"] == pytest.approx(1.76, abs=0.005)
    assert figures["settle_us"] == pytest.approx(1.76, abs=0.005)
    assert figures["up_final_v"] == pytest.approx(1.2, abs=1e-4)
    assert figures["up_mv"] == pytest.approx(100, abs=0.5)
    assert figures["down_mv"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("swapped", [False, True])
def test_excursion_is_the_larger_side(tmp_path, capsys, swapped):
    # each edge moves vout both ways by unequal amounts; swapping flips which side is larger
    up_rise, up_dip, down_dip, down_rise = (0.040, 0.090, 0.055, 0.065) if swapped else (0.090, 0.040, 0.065, 0.055)
    points = [(0, 1.2), (2.0, 1.2), (2.5, 1.2 + up_rise), (3.0, 1.2 - up_dip), (3.5, 1.2), (10.0, 1.2),
              (10.5, 1.2 - down_dip), (11.0, 1.2 + down_rise), (11.5, 1.2), (18.0, 1.2)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert figures["up_mv"] == pytest.approx(90, abs=0.5)
    assert figures["down_mv"] == pytest.approx(65, abs=0.5)


def test_excursion_from_the_value_before_the_edge(tmp_path, capsys):
    # vout settles 20 mV higher on the high input, so the final value is not the reference
    points = [(0, 1.2), (2.0, 1.2), (3.0, 1.30), (4.0, 1.22), (10.0, 1.22), (11.0, 1.14), (12.0, 1.2),
              (18.0, 1.2)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert figures["up_mv"] == pytest.approx(100, abs=0.5)
    assert figures["down_mv"] == pytest.approx(80, abs=0.5)
    assert figures["up_final_v"] == pytest.approx(1.22, abs=1e-4)


def test_worse_edge_in_either_order(tmp_path, capsys):
    # the slow recovery now follows the rising input
    points = [(0, 1.2), (2.0, 1.2), (3.0, 1.1), (5.0, 1.2), (10.0, 1.2), (11.0, 1.3), (12.0, 1.2), (18.0, 1.2)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert figures["up_settle_us"] == pytest.approx(1.76, abs=0.005)
    assert figures["down_settle_us"] == pytest.approx(0.88, abs=0.005)
    assert figures["settle_us"] == pytest.approx(1.76, abs=0.005)


def test_clean_output_reads_zero(tmp_path, capsys):
    write_wave(tmp_path, [(0, 1.2), (3.0, 1.205), (11.0, 1.196), (18.0, 1.2)])
    assert run(tmp_path, capsys)["settle_us"] == 0


def test_output_held_high_never_settles(tmp_path, capsys):
    # vout drifts slowly near 1.43 V until the falling input: steady, but not regulated
    points = [(0, 1.2), (2.0, 1.2), (3.0, 1.5), (4.0, 1.44), (10.0, 1.43), (11.0, 1.1), (13.0, 1.2), (18.0, 1.2)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert figures["up_settle_us"] == pytest.approx(7.0, abs=0.005)
    assert figures["up_final_v"] == pytest.approx(1.43, abs=0.002)
    assert figures["settle_us"] == pytest.approx(7.0, abs=0.005)


def test_missing_file_fails(tmp_path):
    with pytest.raises(step_metrics.MeasurementError):
        line_metrics.main(EDGES + [str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with open(os.path.join(tmp_path, "line_wave.txt"), "a") as handle:
        handle.write("1.9e-5 nope\n")
    with pytest.raises(step_metrics.MeasurementError):
        line_metrics.main(EDGES + [str(tmp_path)])


def test_missing_column_fails(tmp_path):
    write_wave(tmp_path, KNOWN, header="time v(vin)")
    with pytest.raises(step_metrics.MeasurementError):
        line_metrics.main(EDGES + [str(tmp_path)])


def test_edge_outside_the_run_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with pytest.raises(step_metrics.MeasurementError):
        line_metrics.main(["2e-6", "3e-6", "10e-6", "20e-6", str(tmp_path)])


def test_bad_edge_time_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with pytest.raises(step_metrics.MeasurementError):
        line_metrics.main(["2e-6", "3us", "10e-6", "11e-6", str(tmp_path)])


def test_command_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "line_metrics.py")] + EDGES
                            + [str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
