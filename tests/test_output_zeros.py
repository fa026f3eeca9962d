import math
import os
import sys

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


def known_values(**changes):
    """No injection and no gate conductance: the loop's zeros are -G_d/Cc and +gmp/Cgd exactly."""
    values = {"gd_ms": 1e3 * G_D, "gi_ms": 0.0, "gmp_dip_ms": 1e3 * GMP, "cgd_pass_pf": 1e12 * CGD,
              "cc_pf": 1e12 * CC, "cg_pf": 12.0, "cl_pf": 200.0, "g_gate_us": 0.0, "g_out_us": 100.0}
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
    assert loop == pytest.approx([-G_D / CC, GMP / CGD], rel=1e-6)
    assert gate_path == pytest.approx([GMP / (CC + CGD)], rel=1e-6)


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


def test_right_half_plane_zero_is_never_taken_for_the_detector():
    # a small gmp and a large Cgd put the gate-drain zero below the detector zero
    loop, _ = two_node_zeros(known_values(gmp_dip_ms=1.0, cgd_pass_pf=8.0, cg_pf=20.0))
    assert loop[0] < 0 < loop[1] < abs(loop[0])
    assert output_zeros.nearest_real(loop, -G_D / CC, side=-1) == pytest.approx(-G_D / CC, rel=1e-6)
    assert output_zeros.nearest_real([loop[1]], -G_D / CC, side=-1) is None


def test_zeros_in_opposite_half_planes_fail():
    with pytest.raises(MeasurementError, match="opposite half planes"):
        output_zeros.checked_ratio("detector", -2e8, 2e8)
    with pytest.raises(MeasurementError, match="no detector zero"):
        output_zeros.checked_ratio("detector", -2e8, None)


def test_derivation_far_from_the_nodal_model_fails():
    # a large Cgd beside a large injection is what the derivation leaves out
    values = known_values(gi_ms=10.0, cgd_pass_pf=5.0, cg_pf=20.0, g_gate_us=2000.0)
    with pytest.raises(MeasurementError, match="derived detector zero"):
        output_zeros.compare(values)


def test_polynomial_determinant_of_a_known_matrix():
    # det([[1 + 2p, 3], [4p, 5 + p]]) = 5 - p + 2p^2
    a = output_zeros.np.array([[1.0, 3.0], [0.0, 5.0]])
    b = output_zeros.np.array([[2.0, 0.0], [4.0, 1.0]])
    assert list(output_zeros.polynomial_determinant(a, b)) == pytest.approx([5, -1, 2])


@pytest.mark.parametrize("name", ["gd_ms", "gmp_dip_ms", "cc_pf", "cgd_pass_pf"])
def test_values_that_are_not_positive_fail(name):
    with pytest.raises(MeasurementError):
        output_zeros.elements(known_values(**{name: 0.0}))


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
