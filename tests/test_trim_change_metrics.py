import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import step_metrics  # noqa: E402
import trim_change_metrics  # noqa: E402

EDGES = ["2e-6", "10e-6"]
LOW = 1.1933
HIGH = 1.2
SECOND_LOW = 1.1935

# piecewise-linear vout, breakpoints in us and V: after the code rises vout dips 0.8 mV,
# overshoots the new value by 3 mV and is back at 4 us; after it returns vout bumps
# 1.5 mV, undershoots by 2 mV and is back at 12.5 us, 0.2 mV above where it started
KNOWN = [(0, LOW), (2.0, LOW), (2.01, LOW - 0.0008), (3.0, HIGH + 0.003), (4.0, HIGH), (10.0, HIGH),
         (10.01, HIGH + 0.0015), (11.0, SECOND_LOW - 0.002), (12.5, SECOND_LOW), (18.0, SECOND_LOW)]

# fb glitches 40 mV up at the first edge and 25 mV down at the second
KNOWN_FB = [(0, 0.6), (2.0, 0.6), (2.003, 0.64), (2.01, 0.6), (10.0, 0.6), (10.003, 0.575), (10.01, 0.6),
            (18.0, 0.6)]


def write_wave(folder, points, fb_points=KNOWN_FB, header="time v(vout) v(xdut.fb) v(xdut.gate)"):
    time = np.arange(0, 18.0005e-6, 1e-9)
    vout = np.interp(time, [p[0] * 1e-6 for p in points], [p[1] for p in points])
    fb = np.interp(time, [p[0] * 1e-6 for p in fb_points], [p[1] for p in fb_points])
    with open(os.path.join(folder, "trim_wave.txt"), "w") as handle:
        handle.write(header + "\n")
        for t, v, f in zip(time, vout, fb):
            handle.write(f"{t:.9e} {v:.9e} {f:.9e} 0.6\n")


def run(folder, capsys):
    trim_change_metrics.main(EDGES + [str(folder)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


def one(figures, name):
    assert len(figures[name]) == 1
    return figures[name][0]


def test_known_answer(tmp_path, capsys):
    write_wave(tmp_path, KNOWN)
    figures = run(tmp_path, capsys)
    assert one(figures, "up_beyond_mv") == pytest.approx(3.0, abs=0.02)
    assert one(figures, "up_wrong_way_mv") == pytest.approx(0.8, abs=0.02)
    assert one(figures, "down_beyond_mv") == pytest.approx(2.0, abs=0.02)
    assert one(figures, "down_wrong_way_mv") == pytest.approx(1.5, abs=0.02)
    assert one(figures, "up_step_mv") == pytest.approx(6.7, abs=0.02)
    assert one(figures, "down_step_mv") == pytest.approx(6.5, abs=0.02)
    assert figures["step_mv"] == pytest.approx([6.7, 6.5], abs=0.02)
    # 1.201 V is crossed at 3.667 us, and 1.1925 V at 11.75 us
    assert one(figures, "up_settle_us") == pytest.approx(1.667, abs=0.005)
    assert one(figures, "down_settle_us") == pytest.approx(1.75, abs=0.005)
    assert one(figures, "up_fb_glitch_mv") == pytest.approx(40, abs=0.1)
    assert one(figures, "down_fb_glitch_mv") == pytest.approx(25, abs=0.1)

    assert one(figures, "beyond_mv") == pytest.approx(3.0, abs=0.02)
    assert one(figures, "wrong_way_mv") == pytest.approx(1.5, abs=0.02)
    assert one(figures, "settle_us") == pytest.approx(1.75, abs=0.005)
    assert one(figures, "fb_glitch_mv") == pytest.approx(40, abs=0.1)
    assert one(figures, "excursion_mv") == pytest.approx(3.0, abs=0.02)


def test_worse_edge_in_the_other_order(tmp_path, capsys):
    # each figure's worse edge is now the other one
    points = [(0, LOW), (2.0, LOW), (2.01, LOW - 0.0012), (3.0, HIGH + 0.002), (4.5, HIGH), (10.0, HIGH),
              (10.01, HIGH + 0.0007), (11.0, LOW - 0.004), (11.5, LOW), (18.0, LOW)]
    fb_points = [(0, 0.6), (2.0, 0.6), (2.003, 0.58), (2.01, 0.6), (10.0, 0.6), (10.003, 0.65), (10.01, 0.6),
                 (18.0, 0.6)]
    write_wave(tmp_path, points, fb_points)
    figures = run(tmp_path, capsys)
    assert one(figures, "up_beyond_mv") == pytest.approx(2.0, abs=0.02)
    assert one(figures, "down_beyond_mv") == pytest.approx(4.0, abs=0.02)
    assert one(figures, "up_wrong_way_mv") == pytest.approx(1.2, abs=0.02)
    assert one(figures, "down_wrong_way_mv") == pytest.approx(0.7, abs=0.02)
    assert one(figures, "beyond_mv") == pytest.approx(4.0, abs=0.02)
    assert one(figures, "wrong_way_mv") == pytest.approx(1.2, abs=0.02)
    # 1.201 V is crossed at 3.75 us, and 1.1923 V at 11.375 us
    assert one(figures, "up_settle_us") == pytest.approx(1.75, abs=0.005)
    assert one(figures, "down_settle_us") == pytest.approx(1.375, abs=0.005)
    assert one(figures, "settle_us") == pytest.approx(1.75, abs=0.005)
    assert one(figures, "fb_glitch_mv") == pytest.approx(50, abs=0.1)
    assert one(figures, "excursion_mv") == pytest.approx(4.0, abs=0.02)


@pytest.mark.parametrize("edge", ["up", "down"])
def test_excursion_takes_a_wrong_way_move_larger_than_any_overshoot(tmp_path, capsys, edge):
    # a 5 mV move against the direction of travel, at one edge or the other, no overshoot
    up_wrong, down_wrong = (0.005, 0.0005) if edge == "up" else (0.0005, 0.005)
    points = [(0, LOW), (2.0, LOW), (2.01, LOW - up_wrong), (3.0, HIGH), (10.0, HIGH),
              (10.01, HIGH + down_wrong), (11.0, LOW), (18.0, LOW)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert one(figures, f"{edge}_wrong_way_mv") == pytest.approx(5.0, abs=0.02)
    assert one(figures, "beyond_mv") == pytest.approx(0, abs=0.01)
    assert one(figures, "wrong_way_mv") == pytest.approx(5.0, abs=0.02)
    assert one(figures, "excursion_mv") == pytest.approx(5.0, abs=0.02)


def test_monotonic_change_reads_zero(tmp_path, capsys):
    time = np.arange(0, 18.0005e-6, 1e-9)
    points = [(t * 1e6, LOW + (HIGH - LOW) * (1 - np.exp(-(t - 2e-6) / 0.5e-6)) if t > 2e-6 else LOW)
              for t in time[time <= 10e-6]]
    points += [(t * 1e6, LOW + (HIGH - LOW) * np.exp(-(t - 10e-6) / 0.5e-6)) for t in time[time > 10e-6]]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    for name in ("up_beyond_mv", "up_wrong_way_mv", "down_beyond_mv", "down_wrong_way_mv", "excursion_mv"):
        assert one(figures, name) == 0
    # exp(-t / 0.5 us) falls to 1 mV over 6.7 mV at 0.951 us
    assert one(figures, "settle_us") == pytest.approx(0.951, abs=0.005)


def test_code_that_moves_vout_the_wrong_way_reads_a_negative_step(tmp_path, capsys):
    points = [(0, HIGH), (2.0, HIGH), (3.0, LOW), (10.0, LOW), (11.0, HIGH), (18.0, HIGH)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert figures["step_mv"] == pytest.approx([-6.7, -6.7], abs=0.02)
    assert one(figures, "up_wrong_way_mv") == pytest.approx(6.7, abs=0.02)


def test_output_far_from_nominal_never_settles(tmp_path, capsys):
    # the first code leaves vout near 1.25 V, steady but out of regulation
    points = [(0, LOW), (2.0, LOW), (3.0, 1.25), (10.0, 1.25), (11.0, LOW), (18.0, LOW)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert one(figures, "up_settle_us") == pytest.approx(8.0, abs=0.005)
    assert one(figures, "settle_us") == pytest.approx(8.0, abs=0.005)


def test_missing_file_fails(tmp_path):
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(EDGES + [str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with open(os.path.join(tmp_path, "trim_wave.txt"), "a") as handle:
        handle.write("1.9e-5 1.2 nope 0.6\n")
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(EDGES + [str(tmp_path)])


def test_value_that_is_not_a_number_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with open(os.path.join(tmp_path, "trim_wave.txt"), "a") as handle:
        handle.write("1.9e-5 nan 0.6 0.6\n")
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(EDGES + [str(tmp_path)])


def test_short_line_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with open(os.path.join(tmp_path, "trim_wave.txt"), "a") as handle:
        handle.write("1.9e-5 1.2\n")
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(EDGES + [str(tmp_path)])


def test_missing_fb_column_fails(tmp_path):
    write_wave(tmp_path, KNOWN, header="time v(vout) v(fb) v(xdut.gate)")
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(EDGES + [str(tmp_path)])


def test_edge_outside_the_run_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(["2e-6", "20e-6", str(tmp_path)])
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(["0.2e-6", "10e-6", str(tmp_path)])


def test_edges_in_the_wrong_order_fail(tmp_path):
    write_wave(tmp_path, KNOWN)
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(["10e-6", "2e-6", str(tmp_path)])


def test_bad_edge_time_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with pytest.raises(step_metrics.MeasurementError):
        trim_change_metrics.main(["2us", "10e-6", str(tmp_path)])


def test_command_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "trim_change_metrics.py")] + EDGES
                            + [str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "excursion_mv" not in result.stdout
