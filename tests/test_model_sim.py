import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
SOURCES = [str(path) for path in bench.MODEL_SOURCES]


@pytest.fixture(scope="module")
def verilator_binary():
    return bench.model_binary()


def run(binary, folder, *arguments):
    wave = folder / "wave.txt"
    result = subprocess.run([str(binary), f"+wave={wave}", *arguments], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result, wave


def undershoot(wave):
    time, vout = bench.step_metrics.read_wave(wave)
    return bench.peaks(time, vout)[0]


def test_defaults_regulate_and_recover(verilator_binary, tmp_path):
    result, wave = run(verilator_binary, tmp_path)
    assert result.returncode == 0, result.stdout
    time, vout = bench.step_metrics.read_wave(wave)
    assert np.max(np.abs(vout[(time > 1.0e-6) & (time < 2e-6)] - 1.2)) < 0.003
    assert abs(vout[-1] - 1.2) < 0.003
    under, over = bench.peaks(time, vout)
    assert 50.0 < under < 250.0
    assert 50.0 < over < 250.0


def test_half_step_moves_undershoot_under_one_percent(verilator_binary, tmp_path):
    result, wave = run(verilator_binary, tmp_path)
    assert result.returncode == 0
    full = undershoot(wave)
    result, wave = run(verilator_binary, tmp_path, f"+colza_params={CASES / 'half_step.txt'}")
    assert result.returncode == 0
    assert abs(undershoot(wave) - full) / full < 0.01


def test_dip_detector_off_makes_a_slow_part(verilator_binary, tmp_path):
    result, wave = run(verilator_binary, tmp_path)
    normal = undershoot(wave)
    result, wave = run(verilator_binary, tmp_path, f"+colza_params={CASES / 'no_dip_detector.txt'}")
    assert result.returncode == 0
    assert undershoot(wave) > 1.5 * normal


def test_trim_code_sets_the_output(verilator_binary, tmp_path):
    levels = {}
    for code in (0, 8, 13, 15):
        result, wave = run(verilator_binary, tmp_path, f"+trim={code}", "+stop_us=2")
        assert result.returncode == 0, result.stdout
        time, vout = bench.step_metrics.read_wave(wave)
        levels[code] = float(np.mean(vout[time > 1.5e-6]))
    assert levels[8] == pytest.approx(1.2, abs=0.002)
    assert levels[0] == pytest.approx(0.6 / 0.522, abs=0.002)
    assert levels[13] == pytest.approx(0.6 / 0.48625, abs=0.002)
    assert levels[15] == pytest.approx(0.6 / 0.48075, abs=0.002)


@pytest.mark.parametrize("case", ["garbled_value.txt", "unknown_name.txt", "extra_word.txt", "short_table.txt",
                                  "missing.txt", "partial_ratios.txt", "ratio_above_one.txt"])
def test_bad_parameter_file_is_fatal(verilator_binary, tmp_path, case):
    result, _ = run(verilator_binary, tmp_path, f"+colza_params={CASES / case}")
    assert result.returncode != 0
    assert "colza_ldo:" in result.stdout


def test_icarus_agrees_with_verilator(verilator_binary, tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    image = tmp_path / "step_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + SOURCES, check=True)
    wave = tmp_path / "icarus.txt"
    result = subprocess.run(["vvp", "-n", str(image), f"+wave={wave}", "+stop_us=2.5"], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    icarus = np.loadtxt(wave, skiprows=1)
    result, reference = run(verilator_binary, tmp_path, "+stop_us=2.5")
    assert result.returncode == 0
    verilator = np.loadtxt(reference, skiprows=1)
    assert icarus.shape == verilator.shape

    # equal before the step, and the same dip
    before = icarus[:, 0] < 1.99e-6
    assert np.max(np.abs(icarus[before, 1:] - verilator[before, 1:])) < 1e-6
    dips = [1.2 - np.min(wave[:, 1]) for wave in (icarus, verilator)]
    assert dips[0] == pytest.approx(dips[1], rel=0.01)

    failed = subprocess.run(["vvp", "-n", str(image), f"+wave={wave}", f"+colza_params={CASES / 'unknown_name.txt'}"],
                            cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert failed.returncode != 0
