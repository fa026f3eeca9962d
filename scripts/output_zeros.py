import math

import numpy as np

from loopgain import MeasurementError

# figures of benches/fda_values.sp, the element each gives and its scale to SI units
INPUTS = {
    "gd_ms": ("g_d", 1e-3),
    "gi_ms": ("g_i", 1e-3),
    "gmp_dip_ms": ("gmp", 1e-3),
    "cgd_pass_pf": ("cgd", 1e-12),
    "cc_pf": ("cc", 1e-12),
    "cg_pf": ("c_g", 1e-12),
    "cl_pf": ("c_l", 1e-12),
    "g_gate_us": ("g_gate", 1e-6),
    "g_out_us": ("g_out", 1e-6),
    "gm_ea_us": ("g_ea", 1e-6),
    "cff_pf": ("cff", 1e-12),
    "cg_fb_pf": ("c_fb", 1e-12),
}

# the divider's halves, 24 kOhm each, and the wiring estimate on fb are not device values of the deck
DIVIDER_HALF = 24e3
FB_WIRING = 5e-15

# pencils are solved in p = s/SCALE, which keeps their entries near the conductances
SCALE = 2 * math.pi * 1e8

# a zero beyond this many SCALE is taken as one at infinity
INFINITE = 1e5

# derived zeros against the two-node model, which differs from the derivation by Cgd alone
AGREEMENT = 0.02

# against a fuller model, whose d18 and injection mirror poles (150 to 210 MHz) the
# derivation leaves out; they raise the detector zero by 10 to 21 %
FULL_AGREEMENT = 0.2

NODES = ["gate", "vout", "drive", "fb"]


def elements(values):
    """The output node's elements in SI units, from the deck's figures."""
    e = {name: values[figure] * scale for figure, (name, scale) in INPUTS.items()}
    e["c_fb"] += FB_WIRING
    for name in ("g_d", "gmp", "cgd", "cc", "c_l"):
        if e[name] <= 0:
            raise MeasurementError(f"{name} is not positive ({e[name]:.3g})")
    for name in ("g_i", "g_gate", "g_ea", "cff"):
        if e[name] < 0:
            raise MeasurementError(f"{name} is negative ({e[name]:.3g})")
    if e["c_g"] < e["cc"] + e["cgd"]:
        raise MeasurementError("the gate capacitance is smaller than Cc and Cgd together")
    return e


def derived_zeros(e):
    """Zeros of the derivation in rad/s, negative in the left half plane.

    The detector zero is the root of gmp G + G_i g_gate + s (gmp Cc + G_i C_g), the loop
    opened at the output with Cgd left out. G is G_d with the amplifier's transconductance
    added, which Cff brings in from the whole of vout well above the divider's pole. The
    Miller zero belongs to the gate-to-output transfer with the output closed.
    """
    g = e["g_d"] + e["g_ea"] * e["cff"] / (e["cff"] + e["c_fb"])
    return {
        "detector": -(e["gmp"] * g + e["g_i"] * e["g_gate"]) / (e["gmp"] * e["cc"] + e["g_i"] * e["c_g"]),
        "detector_approx": -e["g_d"] / e["cc"],
        "miller": e["gmp"] / (e["cc"] + e["cgd"]),
    }


def two_node(e):
    """Nodal G and C of the gate and the output; drive holds the pass drain and the injection.

    fb hangs on vout, so the divider loads the output and Cff reaches the amplifier. Each
    dependent source is written as the current that it pushes into its node.
    """
    index = {name: k for k, name in enumerate(NODES)}
    g = np.zeros((len(NODES), len(NODES)))
    c = np.zeros((len(NODES), len(NODES)))

    def admittance(matrix, a, b, value):
        i = index[a]
        matrix[i, i] += value
        if b is not None:
            j = index[b]
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value

    def source(into, control, gain):
        g[index[into], index[control]] -= gain

    # gate
    admittance(c, "gate", "vout", e["cc"])
    admittance(c, "gate", "drive", e["cgd"])
    admittance(c, "gate", None, e["c_g"] - e["cc"] - e["cgd"])
    admittance(g, "gate", None, e["g_gate"])

    # output
    admittance(c, "drive", None, e["c_l"])
    admittance(g, "drive", None, e["g_out"])

    # divider and feed-forward
    admittance(g, "vout", "fb", 1 / DIVIDER_HALF)
    admittance(g, "fb", None, 1 / DIVIDER_HALF)
    admittance(c, "vout", "fb", e["cff"])
    admittance(c, "fb", None, e["c_fb"])

    # pass device, amplifier, gate pull-down and injection
    source("drive", "gate", -e["gmp"])
    source("gate", "fb", e["g_ea"])
    source("gate", "vout", e["g_d"])
    source("drive", "vout", -e["g_i"])
    return g, c


def pencil_zeros(a, b):
    """Roots s of det(a + s b) = 0 in rad/s, for b singular or not; b is in farads."""
    b = SCALE * b
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise MeasurementError("the nodal model holds a value that is not finite")

    # shift off the real axis, where the pencil is regular, and invert there
    shift = 0.37 + 0.71j
    try:
        inverse = np.linalg.solve(a + shift * b, b)
    except np.linalg.LinAlgError:
        raise MeasurementError("the nodal model is singular")
    eigenvalues = np.linalg.eigvals(inverse)
    finite = eigenvalues[np.abs(eigenvalues) > 1 / INFINITE]
    return SCALE * (shift - 1 / finite)


def numerator_zeros(g, c, right_g, right_c, column):
    """Zeros of the voltage at one node, by Cramer's rule: that column holds the excitation."""
    a, b = g.astype(complex), c.astype(complex)
    a[:, column] = right_g
    b[:, column] = right_c
    return pencil_zeros(a, b)


def loop_zeros(g, c, sense, drive):
    """Zeros of the loop opened at the output: sense is held by a source, drive is what returns."""
    keep = [k for k in range(g.shape[0]) if k != sense]
    return numerator_zeros(g[np.ix_(keep, keep)], c[np.ix_(keep, keep)],
                           -g[keep, sense], -c[keep, sense], keep.index(drive))


def gate_zeros(g, c, gate, sense, drive):
    """Zeros from a current into the gate to the output, with drive joined to the output."""
    keep = [k for k in range(g.shape[0]) if k != drive]
    merge = np.eye(g.shape[0])[:, keep]
    merge[drive, keep.index(sense)] = 1
    g_closed, c_closed = merge.T @ g @ merge, merge.T @ c @ merge
    unit = np.zeros(len(keep))
    unit[keep.index(gate)] = 1
    return numerator_zeros(g_closed, c_closed, unit, np.zeros(len(keep)), keep.index(sense))


def real_zeros(zeros, side=None):
    real = [z.real for z in zeros if abs(z.imag) <= 1e-6 * abs(z) + 1e-9 * SCALE]
    if side is not None:
        real = [z for z in real if z * side > 0]
    return sorted(real, key=abs)


def nearest_real(zeros, target, side=None):
    """The real zero nearest the target on a log scale, from one half plane if side is given."""
    real = real_zeros(zeros, side)
    if not real:
        return None
    return min(real, key=lambda z: abs(math.log(abs(z) / abs(target))))


def checked_ratio(name, derived, nodal, agreement=AGREEMENT):
    if nodal is None:
        raise MeasurementError(f"the nodal model has no {name} zero")
    ratio = derived / nodal
    if ratio <= 0:
        raise MeasurementError(f"the {name} zero lies in opposite half planes (derived {derived:.4g}, "
                               f"nodal {nodal:.4g} rad/s)")
    if abs(ratio - 1) > agreement:
        raise MeasurementError(f"the derived {name} zero is {ratio:.3f} of the nodal one")
    return ratio


def model_zeros(g, c, gate, sense, drive, derived):
    """Detector and Miller zeros of one nodal model, nearest the derived ones."""
    loop = loop_zeros(g, c, sense, drive)
    return {
        "detector": nearest_real(loop, derived["detector"], side=-1),
        "miller": nearest_real(gate_zeros(g, c, gate, sense, drive), derived["miller"], side=1),
        "loop": loop,
    }


def compare(values, full=None):
    """Derived zeros against the two-node model and, if given, a fuller nodal model.

    full is (g, c, gate, sense, drive) of a larger model with the same break at the output
    and the same held detector source that the derivation assumes. Figures are in MHz,
    negative in the left half plane.
    """
    e = elements(values)
    derived = derived_zeros(e)
    g, c = two_node(e)
    nodal = model_zeros(g, c, *(NODES.index(name) for name in ("gate", "vout", "drive")), derived)
    figures = {
        "detector_zero_derived": derived["detector"],
        "detector_zero_approx": derived["detector_approx"],
        "detector_zero_nodal": nodal["detector"],
        "detector_zero_ratio": checked_ratio("detector", derived["detector"], nodal["detector"]),
        "miller_zero_derived": derived["miller"],
        "miller_zero_nodal": nodal["miller"],
        "miller_zero_ratio": checked_ratio("Miller", derived["miller"], nodal["miller"]),
    }
    loop_rhp = real_zeros(nodal["loop"], side=1)
    if loop_rhp:
        figures["loop_rhp_zero"] = loop_rhp[0]
    if full is not None:
        model = model_zeros(*full, derived)
        figures["detector_zero_full"] = model["detector"]
        figures["detector_zero_full_ratio"] = checked_ratio("detector", derived["detector"], model["detector"],
                                                            FULL_AGREEMENT)
        figures["miller_zero_full"] = model["miller"]
        figures["miller_zero_full_ratio"] = checked_ratio("Miller", derived["miller"], model["miller"],
                                                          FULL_AGREEMENT)
    return {(name if name.endswith("ratio") else f"{name}_mhz"):
            (value if name.endswith("ratio") else value / (2 * math.pi * 1e6))
            for name, value in figures.items()}
