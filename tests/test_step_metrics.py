import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import step_metrics  # noqa: E402

EDGES = ["2e-6", "2.5e-6", "8.5e-6", "9e-6"]

# piecewise-linear vout, breakpoints in us and V: a 150 mV dip with a 30 mV bounce above
# the final value after the load is applied, and a 150 mV rise with a 30 mV dip below it
# after the release
KNOWN = [(0, 1.2), (2.0, 1.2), (2.4, 1.05), (2.8, 1.23), (3.4, 1.2), (8.5, 1.2),
         (9.1, 1.35), (9.5, 1.17), (10.0, 1.2), (16.0, 1.2)]


def write_wave(folder, points, header="time v(vout) v(gate)"):
    time = np.arange(0, 16.0005e-6, 1e-9)
    vout = np.interp(time, [p[0] * 1e-6 for p in points], [p[1] for p in points])
    with open(os.path.join(folder, "step_wave.txt"), "w") as handle:
        handle.write(header + "\n")
        for t, v in zip(time, vout):
            handle.write(f"{t:.9e} {v:.9e} 0.6\n")


def run(folder, capsys):
    step_metrics.main(EDGES + [str(folder)])
    return {key: float(value) for key, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_answer(tmp_path, capsys):
    write_wave(tmp_path, KNOWN)
    figures = run(tmp_path, capsys)
    assert figures["apply_ring_ratio"] == pytest.approx(0.2, abs=0.002)
    assert figures["release_ring_ratio"] == pytest.approx(0.2, abs=0.002)
    # 1.212 V is crossed at 3.16 us, 0.66 us after the applied edge ends
    assert figures["apply_settle_us"] == pytest.approx(0.66, abs=0.005)
    # 1.188 V is crossed at 9.8 us, 0.8 us after the released edge ends
    assert figures["release_settle_us"] == pytest.approx(0.8, abs=0.005)


def test_edges_are_told_apart(tmp_path, capsys):
    # a larger bounce after the release alone moves only the release figures
    points = [p if p != (9.5, 1.17) else (9.5, 1.14) for p in KNOWN]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert figures["apply_ring_ratio"] == pytest.approx(0.2, abs=0.002)
    assert figures["release_ring_ratio"] == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("bounces", [(1.22, 1.23), (1.23, 1.22)])
def test_largest_bounce_in_either_order(tmp_path, capsys, bounces):
    points = [(0, 1.2), (2.0, 1.2), (2.4, 1.05), (2.7, bounces[0]), (2.9, 1.195), (3.1, bounces[1]),
              (3.6, 1.2), (8.5, 1.2), (9.1, 1.35), (9.5, 1.17), (10.0, 1.2), (16.0, 1.2)]
    write_wave(tmp_path, points)
    assert run(tmp_path, capsys)["apply_ring_ratio"] == pytest.approx(0.2, abs=0.002)


def test_clean_edge_reads_zero(tmp_path, capsys):
    points = [(0, 1.2), (2.0, 1.2), (2.4, 1.05), (3.0, 1.2), (8.5, 1.2), (9.1, 1.35), (10.0, 1.2), (16.0, 1.2)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert figures["apply_ring_ratio"] == 0
    assert figures["release_ring_ratio"] == 0


def test_swapped_sign_fails(tmp_path):
    # the load applied with the output rising is not a load step
    points = [(0, 1.2), (2.0, 1.2), (2.4, 1.35), (3.0, 1.2), (8.5, 1.2), (9.1, 1.05), (10.0, 1.2), (16.0, 1.2)]
    write_wave(tmp_path, points)
    with pytest.raises(step_metrics.MeasurementError):
        step_metrics.main(EDGES + [str(tmp_path)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(step_metrics.MeasurementError):
        step_metrics.main(EDGES + [str(tmp_path)])


def test_garbled_file_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with open(os.path.join(tmp_path, "step_wave.txt"), "a") as handle:
        handle.write("1.7e-5 1.2x 0.6\n")
    with pytest.raises(step_metrics.MeasurementError):
        step_metrics.main(EDGES + [str(tmp_path)])


def test_missing_column_fails(tmp_path):
    write_wave(tmp_path, KNOWN, header="time v(out) v(gate)")
    with pytest.raises(step_metrics.MeasurementError):
        step_metrics.main(EDGES + [str(tmp_path)])


def test_edge_outside_the_run_fails(tmp_path):
    write_wave(tmp_path, KNOWN)
    with pytest.raises(step_metrics.MeasurementError):
        step_metrics.main(["2e-6", "2.5e-6", "8.5e-6", "20e-6", str(tmp_path)])


def test_command_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "step_metrics.py")] + EDGES
                            + [str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ring_ratio" not in result.stdout


@pytest.mark.parametrize("slow_edge", ["apply", "release"])
def test_settle_is_the_worse_edge(tmp_path, capsys, slow_edge):
    fast = [(2.0, 1.2), (2.4, 1.05), (3.0, 1.2)]
    slow = [(2.0, 1.2), (2.4, 1.05), (4.5, 1.2)]
    apply = slow if slow_edge == "apply" else fast
    release = [(t + 6.5, 2.4 - v) for t, v in (fast if slow_edge == "apply" else slow)]
    write_wave(tmp_path, [(0, 1.2)] + apply + release + [(16.0, 1.2)])
    figures = run(tmp_path, capsys)
    # the slow edge reaches its band 1.832 us after the edge ends, the fast one 0.452 us
    assert figures[f"{slow_edge}_settle_us"] == pytest.approx(1.832, abs=0.005)
    assert figures["settle_us"] == pytest.approx(1.832, abs=0.005)
    other = "release" if slow_edge == "apply" else "apply"
    assert figures[f"{other}_settle_us"] == pytest.approx(0.452, abs=0.005)


def test_drifting_final_value_never_settles(tmp_path, capsys):
    # after the release vout creeps down from 1.33 V and is still 50 mV high at the end
    points = [(0, 1.2), (2.0, 1.2), (2.4, 1.05), (3.0, 1.2), (8.5, 1.2), (9.1, 1.35), (9.5, 1.33),
              (16.0, 1.25)]
    write_wave(tmp_path, points)
    figures = run(tmp_path, capsys)
    assert figures["release_settle_us"] == pytest.approx(7.0, abs=0.005)
    assert figures["apply_settle_us"] == pytest.approx(0.452, abs=0.005)
