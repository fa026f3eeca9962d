import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import detector_loop  # noqa: E402
import output_zeros  # noqa: E402
from loopgain import MeasurementError, loop_gain, phase_margin  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fda_values_typical.log")

# two-pole loop: pair gm into a gate held by 200 S, pass gm into the output,
# and Cgd from gate to drain as the only feedforward
GM = 4000.0
G_GATE = 200.0
GMP = 10e-3
GDSP = 100e-6
CGD = 1e-12
C_DRIVE = 0.5e-12
CL = 200e-12


def two_pole_elements():
    names = ["cl", "cc", "cf", "cr", "gmp", "gdsp", "cgs", "cgd", "c_drive", "g_gate", "c_gate", "c_fb",
             "gm_detector", "c_sense", "g_d18", "c_d18", "gm20", "gds20", "gds23", "gm24", "g_dinj", "c_dinj", "gm26",
             "gds26", "c_sn", "gm_fb", "gm_ref", "gds_detector", "g_rail", "c_rail", "gm_rail_sense",
             "gds_rail_sense", "g_shunt_gate", "c_shunt_gate", "gm_shunt", "g_baseline", "g_bd", "c_bd", "g_held",
             "cff", "g_sense", "gm_floor", "g_floor", "c_floor", "g_floor_gate", "c_floor_gate", "g_floor_top",
             "gmb_floor_top", "g_floor_mid", "c_floor_mid", "gm_refill"]
    elements = {name: 0.0 for name in names}
    elements.update(cl=CL, gmp=GMP, gdsp=GDSP, cgd=CGD, c_drive=C_DRIVE, g_gate=G_GATE,
                    gm_fb=GM, gm_ref=GM, g_d18=1.0, g_dinj=1.0, g_rail=1.0, g_shunt_gate=1.0, g_bd=1.0,
                    g_floor_gate=1.0, g_floor_mid=1.0)
    return elements


def hand_gain(frequency, zero_sign=1, cff=0.0, c_fb=0.0):
    """(gmp - s Cgd) (gm/g_gate) beta, into the drain and output impedances in parallel.

    beta and the divider's load on vout follow from the two halves, Cff across the top one.
    """
    s = 2j * math.pi * frequency
    top = 1 / detector_loop.DIVIDER_HALF + s * cff
    bottom = 1 / detector_loop.DIVIDER_HALF + s * c_fb
    beta = top / (top + bottom)
    z_drive = 1 / (GDSP + s * (CGD + C_DRIVE))
    z_sense = 1 / (top * bottom / (top + bottom) + s * CL)
    forward = (GMP - zero_sign * s * CGD) * GM / G_GATE * beta
    return forward * z_drive * z_sense / (z_drive + z_sense)


def hand_margin(zero_sign=1):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(hand_gain(np.array([middle]), zero_sign)[0]) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return 180 + math.degrees(np.angle(hand_gain(np.array([crossing]), zero_sign)[0])), crossing


def model_gain(elements):
    g, c = detector_loop.matrices(elements)
    return loop_gain(*detector_loop.tian_runs(g, c, detector_loop.FREQUENCY))


def test_two_pole_loop_matches_the_hand_formula():
    gain = model_gain(two_pole_elements())
    assert np.allclose(gain, hand_gain(detector_loop.FREQUENCY), rtol=2e-3)


def test_two_pole_margin_and_crossing():
    margin, crossing, _ = phase_margin(detector_loop.FREQUENCY, model_gain(two_pole_elements()))
    expected_margin, expected_crossing = hand_margin()
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    # the right-half-plane zero costs phase; a left-half-plane one would add it
    assert abs(hand_margin(zero_sign=-1)[0] - expected_margin) > 5


def test_cff_across_the_top_half_matches_the_hand_formula():
    elements = two_pole_elements()
    elements.update(cff=4e-12, c_fb=0.2e-12)
    expected = hand_gain(detector_loop.FREQUENCY, cff=4e-12, c_fb=0.2e-12)
    assert np.allclose(model_gain(elements), expected, rtol=2e-3)
    # at 100 MHz the lead of Cff lifts beta from a half to nearly one
    top = int(np.argmin(abs(detector_loop.FREQUENCY - 1e8)))
    assert abs(expected[top]) / abs(hand_gain(detector_loop.FREQUENCY)[top]) == pytest.approx(
        2 * 4 / 4.2, rel=0.01)
    for doubled in (8e-12, 2e-12):
        assert not np.allclose(model_gain(elements), hand_gain(detector_loop.FREQUENCY, cff=doubled, c_fb=0.2e-12),
                               rtol=2e-3)


def test_a_larger_feedforward_capacitance_lowers_the_margin():
    elements = two_pole_elements()
    elements["cgd"] = 4 * CGD
    wide = phase_margin(detector_loop.FREQUENCY, model_gain(elements))[0]
    assert wide < phase_margin(detector_loop.FREQUENCY, model_gain(two_pole_elements()))[0] - 5


def test_damping_and_ring_ratio_of_known_margins():
    assert detector_loop.damping_from_margin(45) == pytest.approx(0.4204, abs=1e-3)
    assert detector_loop.ring_ratio(detector_loop.damping_from_margin(45)) == pytest.approx(0.233, abs=2e-3)
    assert detector_loop.ring_ratio(detector_loop.damping_from_margin(55)) == pytest.approx(0.131, abs=2e-3)
    assert detector_loop.damping_from_margin(95) == math.inf
    assert detector_loop.ring_ratio(math.inf) == 0
    with pytest.raises(MeasurementError):
        detector_loop.damping_from_margin(-10)


def test_closed_loop_poles_of_the_two_pole_loop():
    elements = two_pole_elements()
    elements.update(c_gate=1e-12, c_fb=1e-15, c_sense=1e-15, c_d18=1e-15, c_dinj=1e-15, c_sn=1e-15,
                    c_rail=1e-15, c_shunt_gate=1e-15, c_bd=1e-15, c_floor_gate=1e-15, c_floor_mid=1e-15)
    g, c = detector_loop.matrices(elements)
    poles = detector_loop.closed_loop_poles(g, c)
    assert np.all(poles.real < 0)


def detector_elements(g_rail):
    """Detector path alone: G_d of 2 mS with m18's source held, Cc the only other path to the gate."""
    elements = two_pole_elements()
    elements.update(gm_ref=0.0, g_gate=1e-6, cgd=0.0, cc=10e-12, cf=2e-12,
                    gm_detector=200e-6, g_d18=200e-6, gm20=2e-3, g_rail=g_rail)
    return elements


def detector_zero(elements):
    g, c = detector_loop.matrices(elements)
    zeros = output_zeros.loop_zeros(g, c, detector_loop.NODES.index("vout"), detector_loop.NODES.index("drive"))
    return output_zeros.nearest_real(zeros, -1e8, side=-1)


def test_held_rail_gives_g_d_over_cc():
    # the sense node's high-pass adds 1/(Rb Cf), 0.2 % of G_d/Cc
    expected = -2e-3 / 10e-12 - 1 / (detector_loop.SENSE_BIAS * 2e-12)
    assert detector_zero(detector_loop.held_rail(detector_elements(1e-9))) == pytest.approx(expected, rel=1e-3)


def test_rail_as_stiff_as_m18_halves_the_zero():
    expected = -1e-3 / 10e-12 - 1 / (detector_loop.SENSE_BIAS * 2e-12)
    assert detector_zero(detector_elements(200e-6)) == pytest.approx(expected, rel=1e-3)


def test_follower_as_strong_as_the_mirror_halves_the_zero():
    elements = detector_loop.held_rail(detector_elements(1e-9))
    elements.update(g_floor=200e-6, gm_floor=150e-6)
    expected = -1e-3 / 10e-12 - 1 / (detector_loop.SENSE_BIAS * 2e-12)
    assert detector_zero(elements) == pytest.approx(expected, rel=1e-3)


def refilled_rail(fraction):
    """Rail as stiff as m18, and a refill that gives back this fraction of m18's signal current."""
    elements = detector_elements(200e-6)
    elements.update(gm24=200e-6, g_dinj=200e-6, gm_refill=fraction * 200e-6)
    return elements


@pytest.mark.parametrize("fraction, share", [(1, 1), (0.5, 2 / 3), (-1, 1 / 3)])
def test_refill_gives_the_rail_back_its_stiffness(fraction, share):
    # net current out of the rail is (1 - fraction) gm18 vsg, against g_rail = gm18
    expected = -share * 2e-3 / 10e-12 - 1 / (detector_loop.SENSE_BIAS * 2e-12)
    assert detector_zero(refilled_rail(fraction)) == pytest.approx(expected, rel=1e-3)


def run_folder(tmp_path, text):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return str(folder)


def test_case_gives_the_detector_margin(tmp_path, capsys):
    folder = run_folder(tmp_path, open(CASE).read())
    detector_loop.main(["--run", "typical", folder])
    figures = {key: float(value) for key, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    # the detector zero lies in the left half plane in every model, near G_d/Cc with the source held
    assert -50 < figures["typical.detector_zero_full_mhz"] < -35
    assert figures["typical.detector_zero_full_mhz"] / figures["typical.detector_zero_nodal_mhz"] == (
        pytest.approx(1, abs=0.2))
    # the 8 pF rail with its refill stays near held at the crossing and leaves no resonant pair below
    assert figures["typical.rail_detector_zero_mhz"] == pytest.approx(figures["typical.detector_zero_full_mhz"],
                                                                      rel=0.1)
    assert "typical.rail_zero_pair_mhz" not in figures
    assert 230 < figures["typical.miller_zero_full_mhz"] == figures["typical.rail_miller_zero_mhz"] < 350
    # at rest the follower, not m19, holds d18, and G_d is below a thousandth of its value in the dip
    assert figures["typical.g_floor_rest_us"] > 100 * figures["typical.gm19_rest_us"] > 0.1
    assert 0 <= figures["typical.g_d_rest_us"] < figures["typical.g_d_ms"]
    assert 10 < figures["typical.pm_with_deg"] < 70
    assert figures["typical.pm_without_deg"] > figures["typical.pm_with_deg"]
    assert figures["typical.unity_with_mhz"] > figures["typical.unity_without_mhz"]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        detector_loop.read_values(str(tmp_path))


def test_missing_value_fails(tmp_path):
    text = "".join(line for line in open(CASE) if not line.startswith("gm26_dip"))
    with pytest.raises(MeasurementError, match="gm26_dip"):
        detector_loop.read_values(run_folder(tmp_path, text))


def test_garbled_value_fails(tmp_path):
    text = re.sub(r"^gm20_dip .*$", "gm20_dip = 1.05x-03", open(CASE).read(), flags=re.M)
    with pytest.raises(MeasurementError, match="gm20_dip"):
        detector_loop.read_values(run_folder(tmp_path, text))


def test_missing_step_log_fails(tmp_path):
    folder = run_folder(tmp_path, open(CASE).read())
    with pytest.raises(MeasurementError):
        detector_loop.main(["--run", "typical", folder, "--step", "typical", str(tmp_path / "nothing")])


def test_command_exits_nonzero_on_a_missing_file(tmp_path):
    script = os.path.join(ROOT, "scripts", "detector_loop.py")
    result = subprocess.run([sys.executable, script, "--run", "typical", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
