import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
STEP = 1e-9


def synthetic_table():
    vsg = np.arange(fit.VSG_POINTS) * fit.VSG_STEP
    vsd = np.arange(fit.VSD_POINTS) * fit.VSD_STEP
    return 0.05 * np.clip(vsg[:, None] - 0.5, 0.0, None) ** 2 * np.tanh(vsd[None, :] / 0.2)


def sweep_rows(table):
    rows = []
    for j in range(fit.VSD_POINTS):
        for i in range(fit.VSG_POINTS):
            vsg, vsd = i * fit.VSG_STEP, j * fit.VSD_STEP
            rows.append([vsg, vsg, vsg, vsd, vsg, table[i, j]])
    return np.array(rows)


def ramps(time, depth, ramp, start):
    return np.interp(time, [0.0, start, start + ramp, start + ramp + 0.5e-6, start + 2 * ramp + 0.5e-6, 1.0],
                     [1.2, 1.2, 1.2 + depth, 1.2 + depth, 1.2, 1.2])


def sense_of(vout, coupling, tau):
    decay = math.exp(-STEP / tau)
    sense = np.zeros_like(vout)
    for n in range(1, vout.size):
        sense[n] = sense[n - 1] * decay + coupling * (vout[n] - vout[n - 1])
    return sense


# simulation outputs

def test_missing_file_raises(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_columns(tmp_path / "none.txt", 3)
    with pytest.raises(fit.FitError):
        fit.read_log_values(tmp_path / "none.log", ["ea_c_gate"])


def test_truncated_wave_raises():
    with pytest.raises(fit.FitError):
        fit.read_columns(CASES / "truncated_wave.txt", 3)


def test_garbled_column_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time a\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(fit.FitError):
        fit.read_columns(path, 2)


def test_log_value_not_finite_or_missing_raises():
    with pytest.raises(fit.FitError):
        fit.read_log_values(CASES / "ea_not_finite.log", ["ea_bias_current", "ea_c_gate"])
    with pytest.raises(fit.FitError):
        fit.read_log_values(CASES / "ea_not_finite.log", ["ea_bias_current", "fda_c_gate"])


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_unregulated_step_raises():
    time = np.linspace(0.0, 16e-6, 8001)
    with pytest.raises(bench.BenchError):
        bench.peaks(time, np.full_like(time, 1.1))


def test_peaks_known_answer():
    time = np.linspace(0.0, 16e-6, 8001)
    vout = np.full_like(time, 1.2)
    vout[(time > 2.1e-6) & (time < 2.2e-6)] = 1.08
    vout[(time > 9.1e-6) & (time < 9.2e-6)] = 1.35
    under, over = bench.peaks(time, vout)
    assert under == pytest.approx(120.0, abs=0.01)
    assert over == pytest.approx(150.0, abs=0.01)


# pass device

def test_pass_table_known_answer():
    table = synthetic_table()
    read = fit.pass_table_from_sweep(sweep_rows(table))
    assert np.allclose(read, table)
    assert fit.pass_current(read, 0.905, 1.0) == pytest.approx(0.05 * 0.405 ** 2 * math.tanh(5.0), rel=2e-3)
    assert fit.pass_current(read, -0.1, 1.0) == 0.0


def test_pass_table_in_the_wrong_order_raises():
    rows = sweep_rows(synthetic_table())
    rows[:, [1, 3]] = rows[:, [3, 1]]
    with pytest.raises(fit.FitError):
        fit.pass_table_from_sweep(rows)


def test_pass_table_with_the_wrong_sign_raises():
    rows = sweep_rows(synthetic_table())
    rows[:, 5] *= -1.0
    with pytest.raises(fit.FitError):
        fit.pass_table_from_sweep(rows)


def test_gate_for_current():
    table = synthetic_table()
    gate = fit.gate_for_current(table, 1.8, 1.2, 0.02)
    vsg = 0.5 + math.sqrt(0.02 / (0.05 * math.tanh(3.0)))
    assert gate == pytest.approx(1.8 - vsg, abs=2e-3)


# trim divider

DESIGN_RATIOS = 0.5 * (1.0 + 0.0055 * (8 - np.arange(16)))


def trim_rows(ratios=DESIGN_RATIOS):
    vout = np.arange(1.1, 1.3001, 0.02)
    return np.column_stack([vout, np.outer(vout, ratios)])


def write_rows(path, rows):
    header = "v-sweep " + " ".join(f"v(fb{code})" for code in range(rows.shape[1] - 1))
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_trim_ratios_known_answer(tmp_path):
    path = tmp_path / "trim_fb.txt"
    write_rows(path, trim_rows())
    ratios = fit.fit_trim_ratios(fit.read_columns(path, fit.TRIM_CODES + 1))
    assert np.allclose(ratios, DESIGN_RATIOS, rtol=1e-8, atol=0.0)
    assert ratios[0] == pytest.approx(0.522, rel=1e-8)
    assert ratios[8] == pytest.approx(0.5, rel=1e-8)
    assert ratios[15] == pytest.approx(0.48075, rel=1e-8)


def test_trim_ratios_follow_unequal_steps():
    steps = np.array([0.0052, 0.0058] * 8)[:15]
    ratios = 0.5 * np.concatenate([[1.0], np.cumprod(1.0 / (1.0 + steps))])
    ratios *= 0.5 / ratios[8]
    fitted = fit.fit_trim_ratios(trim_rows(ratios))
    assert np.allclose(fitted, ratios, rtol=1e-8, atol=0.0)
    assert fitted[0] / fitted[1] - 1.0 == pytest.approx(0.0052, rel=1e-6)
    assert fitted[1] / fitted[2] - 1.0 == pytest.approx(0.0058, rel=1e-6)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_trim_ratios_a_factor_of_two_raises(scale):
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(trim_rows(scale * DESIGN_RATIOS))


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_trim_step_a_factor_of_two_raises(scale):
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(trim_rows(0.5 * (1.0 + scale * 0.0055 * (8 - np.arange(16)))))


def test_trim_codes_in_reverse_order_raise():
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(trim_rows(DESIGN_RATIOS[::-1]))


def test_trim_bits_swapped_raise():
    # trim0 read as the most significant bit
    order = [int(f"{code:04b}"[::-1], 2) for code in range(16)]
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(trim_rows(DESIGN_RATIOS[order]))


def test_trim_latch_flip_within_the_sweep_raises():
    rows = trim_rows()
    rows[6:, 1 + 4] = rows[6:, 0] * DESIGN_RATIOS[5]
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(rows)


def test_trim_codes_moving_together_within_the_sweep_raise():
    rows = trim_rows()
    rows[6:, 1:] *= 1.0 - 0.0055
    with pytest.raises(fit.FitError, match="fixed ratio"):
        fit.fit_trim_ratios(rows)
    rows = trim_rows()
    rows[6:, 1:] *= 1.0 - 0.0002
    assert np.allclose(fit.fit_trim_ratios(rows), DESIGN_RATIOS, rtol=2e-4, atol=0.0)


def test_trim_sweep_missing_or_garbled_raises(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_columns(tmp_path / "trim_fb.txt", fit.TRIM_CODES + 1)
    path = tmp_path / "garbled.txt"
    write_rows(path, trim_rows())
    lines = path.read_text().split("\n")
    lines[3] = lines[3].replace("e-01", "e-O1", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(fit.FitError):
        fit.read_columns(path, fit.TRIM_CODES + 1)
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(trim_rows()[:, :-1])
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(trim_rows()[:2])
    rows = trim_rows()
    rows[3, 9] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(rows)
    rows = trim_rows()
    rows[:, 0] = 1.2
    with pytest.raises(fit.FitError):
        fit.fit_trim_ratios(rows)


# error amplifier

EA = dict(tail=2.2e-6, gm=26e-6, rout=40e6, rest_gate=1.0, down_gain=110.0, down_limit=55e-6,
          up_gain=260.0, up_limit=100e-6)


def ea_data(sign=1.0):
    x = np.arange(-0.15, 0.1505, 0.001)
    light_gate, heavy_gate = 1.25, 0.85
    pass_light = 125e-6
    light = sign * fit.ea_static(x, light_gate, up_ceiling=pass_light / 16.0, **EA)
    heavy = sign * fit.ea_static(x, heavy_gate, up_ceiling=np.inf, **EA)
    gates = np.arange(1.15, 1.351, 0.01)
    sweep = sign * fit.ea_static(0.0, gates, up_ceiling=np.inf, **EA)
    return x, light, heavy, light_gate, heavy_gate, gates, sweep, pass_light


def test_ea_known_answer():
    values = fit.fit_ea(*ea_data())
    assert values["ea_gm"] == pytest.approx(EA["gm"], rel=0.02)
    assert values["ea_tail"] == pytest.approx(EA["tail"], rel=0.05)
    assert values["ea_rout"] == pytest.approx(EA["rout"], rel=0.01)
    assert values["ea_rest_gate"] == pytest.approx(EA["rest_gate"], abs=1e-3)
    assert values["ea_down_gain"] == pytest.approx(EA["down_gain"], rel=0.1)
    assert values["ea_down_limit"] == pytest.approx(EA["down_limit"], rel=0.1)
    assert values["ea_up_gain"] == pytest.approx(EA["up_gain"], rel=0.1)
    assert values["ea_up_limit"] == pytest.approx(EA["up_limit"], rel=0.1)
    assert values["ea_up_replica"] == pytest.approx(16.0, rel=0.02)


def test_ea_swapped_sign_raises():
    with pytest.raises(fit.FitError):
        fit.fit_ea(*ea_data(sign=-1.0))


# fast detector amplifier

def test_highpass_known_answer():
    time = np.arange(0.0, 12e-6, STEP)
    vout = ramps(time, -0.15, 50e-9, 1e-6) + ramps(time, 0.15, 500e-9, 6e-6) - 1.2
    sense = sense_of(vout, 0.9, 3.5e-6)
    coupling, tau = fit.fit_highpass(STEP, vout, sense)
    assert coupling == pytest.approx(0.9, rel=0.01)
    assert tau == pytest.approx(3.5e-6, rel=0.02)


def test_highpass_inverted_sense_raises():
    time = np.arange(0.0, 6e-6, STEP)
    vout = ramps(time, -0.15, 50e-9, 1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_highpass(STEP, vout, -sense_of(vout, 0.9, 3.5e-6))


DETECTOR = dict(rest=2e-6, offset=3e-6, slope=0.04, pole=4e-9, charge=100e-15, gain=15.0)


def detector_data(polarity):
    time = np.arange(0.0, 16e-6, STEP)
    vout = 1.2
    for start, ramp in ((1e-6, 50e-9), (6e-6, 150e-9), (11e-6, 500e-9)):
        vout = vout + ramps(time, polarity * 0.15, ramp, start) - 1.2
    sense = sense_of(vout, 0.9, 3.5e-6)
    excess = fit.detector_excess(sense, polarity, DETECTOR["rest"], DETECTOR["offset"], DETECTOR["slope"])
    mirror = fit.mirror_response(STEP, excess, DETECTOR["pole"], DETECTOR["charge"])
    return sense, mirror, DETECTOR["gain"] * mirror


@pytest.mark.parametrize("polarity", [-1, +1])
def test_detector_known_answer(polarity):
    sense, _, output = detector_data(polarity)
    result = fit.fit_detector(STEP, sense, output, polarity, DETECTOR["rest"])
    assert result["slope"] == pytest.approx(DETECTOR["slope"], rel=0.1)
    assert result["offset"] == pytest.approx(DETECTOR["offset"], rel=0.1)
    assert result["pole"] == pytest.approx(DETECTOR["pole"], rel=0.25)
    assert result["charge"] == pytest.approx(DETECTOR["charge"], rel=0.25)
    assert result["gain"] == pytest.approx(DETECTOR["gain"], rel=0.15)
    assert result["misfit"] < 0.05


def test_detector_on_the_other_side_raises():
    sense, _, output = detector_data(-1)
    with pytest.raises(fit.FitError):
        fit.fit_detector(STEP, -sense, np.zeros_like(output), -1, DETECTOR["rest"])


def test_output_pole_known_answer():
    _, mirror, _ = detector_data(-1)
    output = fit.lowpass(STEP, 20.0 * mirror, 2.5e-9)
    gain, pole = fit.fit_output_pole(STEP, mirror, output)
    assert gain == pytest.approx(20.0, rel=0.02)
    assert pole == pytest.approx(2.5e-9, rel=0.15)


def test_replica_known_answer():
    drive = np.linspace(0.0, 200e-6, 500)
    ceiling = np.full_like(drive, 2.7e-3)
    ratio = fit.fit_replica(drive, ceiling, np.minimum(drive, ceiling / 27.0))
    assert ratio == pytest.approx(27.0, rel=0.02)


# parameter file

def test_parameter_file_round_trip(tmp_path):
    table = synthetic_table()
    path = tmp_path / "params.txt"
    fit.write_parameters(path, {"c_out": 2.1e-10, "ea_gm": 2.6e-5}, table)
    lines = path.read_text().split("\n")
    assert lines[0] == "c_out 2.1e-10"
    assert len([line for line in lines if line.startswith("pass_id_")]) == fit.VSG_POINTS * fit.VSD_POINTS
    with pytest.raises(fit.FitError):
        fit.write_parameters(path, {"c_out": float("nan")}, table)
