import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopgain  # noqa: E402


def known_loop(frequency, scale=1):
    """The loop of tests/cases/tian_known.sp: impedances of both sides and the gm seen from vout."""
    s = 2j * math.pi * frequency
    z_drive = 1 / (1e-6 + s * 1e-12)
    z_sense = 1 / (1e-6 + s * 10e-12 + 1 / (100e3 + 1 / (s * 5e-12)))
    to_mid = 1 / (1 + s * 100e3 * 5e-12)
    return z_drive, z_sense, scale * 20e-6 * to_mid


def probe_data(frequency, sign=1, scale=1):
    """The two runs of the probe on the known loop, solved by hand."""
    z_drive, z_sense, gm = known_loop(frequency, scale)
    # run one: vout - drive = 1, drive takes -gm*vout from the source
    vy = 1 / (1 + z_drive * (sign * gm + 1 / z_sense))
    vx = vy - 1
    # run two: 1 A into drive, probe shorted
    v = 1 / (sign * gm + 1 / z_drive + 1 / z_sense)
    return vx, vy, v / z_sense


def exact_gain(frequency):
    z_drive, z_sense, gm = known_loop(frequency)
    return gm * z_drive * z_sense / (z_drive + z_sense)


def expected_margin(frequency=None):
    """Margin of the known loop by bisection on its formula, apart from the script."""
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(exact_gain(np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    margin = 180 + math.degrees(np.angle(exact_gain(np.array([crossing]))[0]))
    return margin, crossing, 20 * math.log10(abs(exact_gain(np.array([10.0]))[0]))


def write_runs(folder, frequency, vx, vy, into_vout, name="output"):
    with open(os.path.join(folder, f"loop_{name}_voltage.txt"), "w") as handle:
        handle.write("frequency vx_re vx_im vy_re vy_im\n")
        for row in zip(frequency, vx.real, vx.imag, vy.real, vy.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with open(os.path.join(folder, f"loop_{name}_current.txt"), "w") as handle:
        handle.write("frequency ip_re ip_im\n")
        for row in zip(frequency, -into_vout.real, -into_vout.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


FREQUENCY = np.logspace(1, 9, 321)


def test_combination_gives_the_known_loop_gain():
    vx, vy, into_vout = probe_data(FREQUENCY)
    gain = loopgain.loop_gain(vx, vy, into_vout)
    assert np.allclose(gain, exact_gain(FREQUENCY), rtol=1e-9)


def write_both(folder, scales):
    for name, scale in zip(loopgain.BREAKS, scales):
        write_runs(folder, FREQUENCY, *probe_data(FREQUENCY, scale=scale), name=name)


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_margin_from_files(tmp_path, capsys):
    write_both(tmp_path, (1, 1))
    loopgain.main(str(tmp_path))
    printed = printed_figures(capsys)
    margin, crossing, _ = expected_margin(FREQUENCY)
    assert margin == pytest.approx(75.18, abs=0.05)
    for name in loopgain.BREAKS:
        assert float(printed[f"pm_{name}_deg"]) == pytest.approx(margin, abs=0.05)
        assert float(printed[f"unity_{name}_khz"]) == pytest.approx(crossing / 1e3, rel=1e-3)
        assert float(printed[f"gain_{name}_db"]) == pytest.approx(20 * math.log10(10), abs=0.05)
    assert float(printed["phase_margin_deg"]) == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("scales", [(1, 4), (4, 1)])
def test_smaller_margin_of_the_two_breaks_in_either_order(tmp_path, capsys, scales):
    write_both(tmp_path, scales)
    loopgain.main(str(tmp_path))
    printed = printed_figures(capsys)
    margins = [float(printed[f"pm_{name}_deg"]) for name in loopgain.BREAKS]
    assert abs(margins[0] - margins[1]) > 10
    assert float(printed["phase_margin_deg"]) == pytest.approx(min(margins), abs=0.01)


def test_missing_main_break_fails(tmp_path):
    write_runs(tmp_path, FREQUENCY, *probe_data(FREQUENCY), name="output")
    with pytest.raises(loopgain.MeasurementError):
        loopgain.main(str(tmp_path))


def test_doubled_gain_moves_the_margin():
    vx, vy, into_vout = probe_data(FREQUENCY)
    margin, _, _ = loopgain.phase_margin(FREQUENCY, loopgain.loop_gain(vx, vy, into_vout))
    doubled, _, _ = loopgain.phase_margin(FREQUENCY, 2 * loopgain.loop_gain(vx, vy, into_vout))
    assert abs(margin - doubled) > 5


def test_swapped_probe_current_sign_fails(tmp_path):
    vx, vy, into_vout = probe_data(FREQUENCY)
    write_both(tmp_path, (1, 1))
    write_runs(tmp_path, FREQUENCY, vx, vy, -into_vout, name="main")
    with pytest.raises(loopgain.MeasurementError):
        loopgain.main(str(tmp_path))


def test_positive_feedback_fails():
    vx, vy, into_vout = probe_data(FREQUENCY, sign=-1)
    with pytest.raises(loopgain.MeasurementError):
        loopgain.phase_margin(FREQUENCY, loopgain.loop_gain(vx, vy, into_vout))


def test_first_crossing_is_taken_in_either_order():
    # a dip below one and back up: the margin is read at the first crossing
    frequency = np.logspace(3, 8, 201)
    s = 2j * math.pi * frequency
    gain = 1e3 / (1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 3e6)) / (1 + s / (2 * math.pi * 1e7))
    gain = gain * (1 + s / (2 * math.pi * 5e5)) ** 2 / (1 + s / (2 * math.pi * 1e5)) ** 2
    margin, crossing, _ = loopgain.phase_margin(frequency, gain)
    assert crossing < 3e6
    reversed_gain = gain[::-1]
    with pytest.raises(loopgain.MeasurementError):
        loopgain.phase_margin(frequency[::-1], reversed_gain)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loopgain.MeasurementError):
        loopgain.main(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    write_both(tmp_path, (1, 1))
    with open(os.path.join(tmp_path, "loop_output_current.txt"), "a") as handle:
        handle.write("1e9 nan? 0\n")
    with pytest.raises(loopgain.MeasurementError):
        loopgain.main(str(tmp_path))


def test_missing_column_fails(tmp_path):
    write_both(tmp_path, (1, 1))
    path = os.path.join(tmp_path, "loop_main_voltage.txt")
    text = open(path).read().replace("vy_im", "vz_im", 1)
    open(path, "w").write(text)
    with pytest.raises(loopgain.MeasurementError):
        loopgain.main(str(tmp_path))


def test_command_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "loopgain.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_probe_in_ngspice_matches_the_known_loop(tmp_path):
    shutil.copy(os.path.join(ROOT, "tests", "cases", "tian_known.sp"), tmp_path)
    result = subprocess.run(["ngspice", "-b", "tian_known.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    voltage = loopgain.read_columns(os.path.join(tmp_path, "loop_output_voltage.txt"),
                                    ["vx_re", "vx_im", "vy_re", "vy_im"])
    current = loopgain.read_columns(os.path.join(tmp_path, "loop_output_current.txt"), ["ip_re", "ip_im"])
    gain = loopgain.loop_gain(voltage["vx_re"] + 1j * voltage["vx_im"], voltage["vy_re"] + 1j * voltage["vy_im"],
                              -(current["ip_re"] + 1j * current["ip_im"]))
    margin, crossing, _ = loopgain.phase_margin(voltage["frequency"], gain)
    expected, expected_crossing, _ = expected_margin()
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
