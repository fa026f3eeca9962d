import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import detector_loop  # noqa: E402
import output_zeros  # noqa: E402
from loopgain import MeasurementError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fda_values_typical.log")

G_D = 2e-3
GMP = 20e-3
CC = 10e-12
CGD = 0.5e-12
CFF = 4e-12
C_FB = 0.2e-12

# the divider's own pole, which the loop's numerator carries while the amplifier is left out
FB_POLE = -2 / (output_zeros.DIVIDER_HALF * (CFF + C_FB + output_zeros.FB_WIRING))


def known_values(**changes):
    """No injection, amplifier or gate conductance: the loop's zeros are -G_d/Cc and +gmp/Cgd exactly."""
    values = {"gd_ms": 1e3 * G_D, "gi_ms": 0.0, "gmp_dip_ms": 1e3 * GMP, "cgd_pass_pf": 1e12 * CGD,
              "cc_pf": 1e12 * CC, "cg_pf": 12.0, "cl_pf": 200.0, "g_gate_us": 0.0, "g_out_us": 100.0,
              "gm_ea_us": 0.0, "cff_pf": 1e12 * CFF, "cg_fb_pf": 1e12 * C_FB}
    values.update(changes)
    return values


def two_node_zeros(values):
    e = output_zeros.elements(values)
    g, c = output_zeros.two_node(e)
    gate, sense, drive = (output_zeros.NODES.index(name) for name in ("gate", "vout", "drive"))
    loop = sorted(z.real for z in output_zeros.loop_zeros(g, c, sense, drive))
    gate_path = [z.real for z in output_zeros.gate_zeros(g, c, gate, sense, drive)]
    return loop, gate_path


def test_known_zeros_of_the_nodal_model():
    loop, gate_path = two_node_zeros(known_values())
    assert loop == pytest.approx([-G_D / CC, FB_POLE, GMP / CGD], rel=1e-6)
    assert sorted(gate_path) == pytest.approx([FB_POLE, GMP / (CC + CGD)], rel=1e-6)


def test_known_zeros_side_by_side():
    figures = output_zeros.compare(known_values())
    detector = -G_D / CC / (2 * math.pi * 1e6)
    miller = GMP / (CC + CGD) / (2 * math.pi * 1e6)
    assert figures["detector_zero_derived_mhz"] == pytest.approx(detector, rel=1e-9)
    assert figures["detector_zero_nodal_mhz"] == pytest.approx(detector, rel=1e-6)
    assert figures["detector_zero_approx_mhz"] == pytest.approx(detector, rel=1e-9)
    assert figures["miller_zero_derived_mhz"] == pytest.approx(miller, rel=1e-9)
    assert figures["miller_zero_nodal_mhz"] == pytest.approx(miller, rel=1e-6)
    assert figures["detector_zero_ratio"] == pytest.approx(1, abs=1e-6)
    assert figures["miller_zero_ratio"] == pytest.approx(1, abs=1e-6)
    assert figures["loop_rhp_zero_mhz"] == pytest.approx(GMP / CGD / (2 * math.pi * 1e6), rel=1e-6)


def test_injection_lowers_the_detector_zero():
    # G_i C_g is a quarter of gmp Cc here, so the zero sits 1.24 times below G_d/Cc
    values = known_values(gi_ms=4.0, cgd_pass_pf=1e-3)
    figures = output_zeros.compare(values)
    expected = -G_D * GMP / (GMP * CC + 4e-3 * 12e-12) / (2 * math.pi * 1e6)
    assert figures["detector_zero_derived_mhz"] == pytest.approx(expected, rel=1e-9)
    assert figures["detector_zero_nodal_mhz"] == pytest.approx(expected, rel=1e-3)
    assert figures["detector_zero_approx_mhz"] / figures["detector_zero_nodal_mhz"] == pytest.approx(1.24, rel=1e-3)


def test_amplifier_through_cff_adds_to_g_d():
    # 1 mS from fb into the gate; Cff hands it the whole of vout above the divider's pole
    figures = output_zeros.compare(known_values(gm_ea_us=1000.0))
    share = CFF / (CFF + C_FB + output_zeros.FB_WIRING)
    expected = -(G_D + 1e-3 * share) / CC / (2 * math.pi * 1e6)
    assert figures["detector_zero_derived_mhz"] == pytest.approx(expected, rel=1e-9)
    assert figures["detector_zero_nodal_mhz"] == pytest.approx(expected, rel=0.02)
    assert figures["detector_zero_approx_mhz"] == pytest.approx(-G_D / CC / (2 * math.pi * 1e6), rel=1e-9)


def test_amplifier_without_cff_sees_half_of_vout():
    # the divider alone hands the amplifier half of vout, so the nodal zero lies at -(G_d + g_ea/2)/Cc;
    # the derivation takes the amplifier through Cff only, is 20 % off and must be refused
    values = known_values(gm_ea_us=1000.0, cff_pf=0.0, cg_fb_pf=0.0)
    e = output_zeros.elements(values)
    g, c = output_zeros.two_node(e)
    loop = output_zeros.loop_zeros(g, c, output_zeros.NODES.index("vout"), output_zeros.NODES.index("drive"))
    assert output_zeros.nearest_real(loop, -G_D / CC, side=-1) == pytest.approx(-2.5e-3 / CC, rel=0.01)
    with pytest.raises(MeasurementError, match="detector"):
        output_zeros.compare(values)


@pytest.mark.parametrize("changes", [{"g_ea": 2e-3}, {"g_ea": 0.0}, {"g_ea": -1e-3}])
def test_a_fuller_model_with_the_amplifier_doubled_dropped_or_reversed_fails(changes):
    values = known_values(gm_ea_us=1000.0)
    with pytest.raises(MeasurementError, match="detector"):
        output_zeros.compare(values, full_model(values, **changes))


def test_right_half_plane_zero_is_never_taken_for_the_detector():
    # a small gmp and a large Cgd put the gate-drain zero below the detector zero
    loop, _ = two_node_zeros(known_values(gmp_dip_ms=1.0, cgd_pass_pf=8.0, cg_pf=20.0))
    assert loop[0] < FB_POLE < 0 < loop[2] < abs(loop[0])
    assert output_zeros.nearest_real(loop, -G_D / CC, side=-1) == pytest.approx(-G_D / CC, rel=1e-6)
    assert output_zeros.nearest_real([loop[2]], -G_D / CC, side=-1) is None


def test_zeros_in_opposite_half_planes_fail():
    with pytest.raises(MeasurementError, match="opposite half planes"):
        output_zeros.checked_ratio("detector", -2e8, 2e8)
    with pytest.raises(MeasurementError, match="no detector zero"):
        output_zeros.checked_ratio("detector", -2e8, None)


def full_model(values, **changes):
    e = output_zeros.elements(values)
    e.update(changes)
    g, c = output_zeros.two_node(e)
    return (g, c, *(output_zeros.NODES.index(name) for name in ("gate", "vout", "drive")))


def test_a_fuller_model_with_the_same_values_agrees():
    values = known_values(gi_ms=4.0)
    figures = output_zeros.compare(values, full_model(values))
    assert figures["detector_zero_full_ratio"] == pytest.approx(1, abs=1e-3)
    assert figures["miller_zero_full_ratio"] == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("changes", [{"g_d": 2 * G_D}, {"g_d": G_D / 2}, {"g_d": -G_D}])
def test_a_fuller_model_twice_or_half_or_reversed_fails(changes):
    with pytest.raises(MeasurementError, match="detector"):
        output_zeros.compare(known_values(), full_model(known_values(), **changes))


def test_a_fuller_model_with_a_doubled_miller_zero_fails():
    with pytest.raises(MeasurementError, match="Miller"):
        output_zeros.compare(known_values(), full_model(known_values(), gmp=2 * GMP))


def test_pencil_with_complex_roots():
    # det(a + s b) = 5 - 1e-9 s + 2e-18 s^2
    a = np.array([[1.0, 3.0], [0.0, 5.0]])
    b = np.array([[2e-9, 0.0], [4e-9, 1e-9]])
    zeros = sorted(output_zeros.pencil_zeros(a, b), key=lambda z: z.imag)
    root = math.sqrt(39) * 1e-9 / 4e-18
    assert zeros[0] == pytest.approx(2.5e8 - 1j * root, rel=1e-9)
    assert zeros[1] == pytest.approx(2.5e8 + 1j * root, rel=1e-9)


def test_pencil_drops_the_zero_at_infinity():
    # det = 2 (1 + 1e-9 s): one finite zero, the other at infinity
    zeros = output_zeros.pencil_zeros(np.diag([1.0, 2.0]), np.diag([1e-9, 0.0]))
    assert list(zeros) == pytest.approx([-1e9], rel=1e-9)


def test_pencil_of_a_singular_model_fails():
    with pytest.raises(MeasurementError, match="singular"):
        output_zeros.pencil_zeros(np.zeros((2, 2)), np.zeros((2, 2)))
    with pytest.raises(MeasurementError, match="not finite"):
        output_zeros.pencil_zeros(np.array([[math.nan]]), np.array([[1e-12]]))


@pytest.mark.parametrize("name", ["gd_ms", "gmp_dip_ms", "cc_pf", "cgd_pass_pf"])
def test_values_that_are_not_positive_fail(name):
    with pytest.raises(MeasurementError):
        output_zeros.elements(known_values(**{name: 0.0}))


@pytest.mark.parametrize("name", ["gm_ea_us", "cff_pf"])
def test_values_that_are_negative_fail(name):
    with pytest.raises(MeasurementError, match="negative"):
        output_zeros.elements(known_values(**{name: -1.0}))


def test_gate_capacitance_below_cc_fails():
    with pytest.raises(MeasurementError, match="gate capacitance"):
        output_zeros.elements(known_values(cg_pf=5.0))


def run_folder(tmp_path, text):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return str(folder)


def test_case_reads_and_agrees():
    figures = output_zeros.compare(detector_loop.read_figures(CASE, list(output_zeros.INPUTS)))
    assert figures["detector_zero_nodal_mhz"] < 0 < figures["miller_zero_nodal_mhz"]
    assert figures["detector_zero_ratio"] == pytest.approx(1, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        detector_loop.read_values(str(tmp_path))


def test_missing_input_fails(tmp_path):
    text = "".join(line for line in open(CASE) if not line.startswith("gd_ms"))
    with pytest.raises(MeasurementError, match="gd_ms"):
        detector_loop.read_values(run_folder(tmp_path, text))


def test_garbled_input_fails(tmp_path):
    text = "".join(line if not line.startswith("cg_pf") else "cg_pf = 12.4.67\n" for line in open(CASE))
    with pytest.raises(MeasurementError, match="cg_pf"):
        detector_loop.read_values(run_folder(tmp_path, text))
