import functools
import math

import numpy as np
from numpy.polynomial import polynomial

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
}

# the divider from vout, 2 x 24 kOhm, is a resistor and not a device value of the deck
DIVIDER = 48e3

# polynomials are taken in p = s/SCALE, which keeps their coefficients near one
SCALE = 2 * math.pi * 1e8

# derived and nodal zeros must agree in sign and within this share
AGREEMENT = 0.1

NODES = ["gate", "vout", "drive"]


def elements(values):
    """The output node's elements in SI units, from the deck's figures."""
    e = {name: values[figure] * scale for figure, (name, scale) in INPUTS.items()}
    e["g_out"] += 1 / DIVIDER
    for name in ("g_d", "gmp", "cgd", "cc", "c_l"):
        if e[name] <= 0:
            raise MeasurementError(f"{name} is not positive ({e[name]:.3g})")
    for name in ("g_i", "g_gate"):
        if e[name] < 0:
            raise MeasurementError(f"{name} is negative ({e[name]:.3g})")
    if e["c_g"] < e["cc"] + e["cgd"]:
        raise MeasurementError("the gate capacitance is smaller than Cc and Cgd together")
    return e


def derived_zeros(e):
    """Zeros of the derivation in rad/s, negative in the left half plane."""
    return {
        "detector": -e["g_d"] * e["gmp"] / (e["gmp"] * e["cc"] + e["g_i"] * e["c_g"]),
        "detector_approx": -e["g_d"] / e["cc"],
        "miller": e["gmp"] / (e["cc"] + e["cgd"]),
    }


def two_node(e):
    """Nodal G and C of the gate and the output; drive holds the pass drain and the injection.

    Each dependent source is written as the current that it pushes into its node.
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

    # pass device, gate pull-down and injection
    source("drive", "gate", -e["gmp"])
    source("gate", "vout", e["g_d"])
    source("drive", "vout", -e["g_i"])
    return g, c


def polynomial_determinant(a, b):
    """det(a + p b) as coefficients in rising powers of p."""
    size = a.shape[0]

    @functools.lru_cache(maxsize=None)
    def minor(row, columns):
        if row == size:
            return np.array([1.0])
        total = np.zeros(size - row + 1)
        for k, column in enumerate(columns):
            entry = np.array([a[row, column], b[row, column]])
            if not entry.any():
                continue
            product = polynomial.polymul(entry, minor(row + 1, columns[:k] + columns[k + 1:]))
            total[:product.size] += (-1) ** k * product
        return total

    return minor(0, tuple(range(size)))


def polynomial_zeros(coefficients):
    """Roots in rad/s of a polynomial in p; vanishing top coefficients are rounding."""
    coefficients = np.array(coefficients, float)
    largest = np.max(np.abs(coefficients))
    if largest == 0:
        raise MeasurementError("the transfer is zero at every frequency")
    keep = np.nonzero(np.abs(coefficients) > 1e-12 * largest)[0]
    coefficients = coefficients[:keep[-1] + 1]
    return SCALE * np.roots(coefficients[::-1])


def numerator_zeros(g, c, right_g, right_c, column):
    """Zeros of the voltage at one node, by Cramer's rule: that column holds the excitation."""
    a, b = g.copy(), SCALE * c
    a[:, column] = right_g
    b[:, column] = SCALE * right_c
    return polynomial_zeros(polynomial_determinant(a, b))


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


def nearest_real(zeros, target, side=None):
    """The real zero nearest the target on a log scale, from one half plane if side is given."""
    real = [z.real for z in zeros if abs(z.imag) <= 1e-6 * abs(z)]
    if side is not None:
        real = [z for z in real if z * side > 0]
    if not real:
        return None
    return min(real, key=lambda z: abs(math.log(abs(z) / abs(target))))


def checked_ratio(name, derived, nodal):
    if nodal is None:
        raise MeasurementError(f"the nodal model has no {name} zero")
    ratio = derived / nodal
    if ratio <= 0:
        raise MeasurementError(f"the {name} zero lies in opposite half planes (derived {derived:.4g}, "
                               f"nodal {nodal:.4g} rad/s)")
    if abs(ratio - 1) > AGREEMENT:
        raise MeasurementError(f"the derived {name} zero is {ratio:.3f} of the nodal one")
    return ratio


def compare(values, full=None):
    """Derived zeros against the two-node model, and the detector zero of a fuller model.

    full is (g, c, sense, drive) of a larger nodal model with the same break at the output.
    Figures are in MHz, negative in the left half plane.
    """
    e = elements(values)
    derived = derived_zeros(e)
    g, c = two_node(e)
    gate, sense, drive = (NODES.index(name) for name in ("gate", "vout", "drive"))
    loop = loop_zeros(g, c, sense, drive)
    detector = nearest_real(loop, derived["detector"], side=-1)
    miller = nearest_real(gate_zeros(g, c, gate, sense, drive), derived["miller"])
    figures = {
        "detector_zero_derived": derived["detector"],
        "detector_zero_nodal": detector,
        "detector_zero_ratio": checked_ratio("detector", derived["detector"], detector),
        "detector_zero_approx": derived["detector_approx"],
        "miller_zero_derived": derived["miller"],
        "miller_zero_nodal": miller,
        "miller_zero_ratio": checked_ratio("Miller", derived["miller"], miller),
    }
    loop_rhp = [z.real for z in loop if z.real > 0 and abs(z.imag) <= 1e-6 * abs(z)]
    if loop_rhp:
        figures["loop_rhp_zero"] = min(loop_rhp)
    if full is not None:
        full_zero = nearest_real(loop_zeros(*full), derived["detector"], side=-1)
        if full_zero is None:
            raise MeasurementError("the full model has no left-half-plane zero at the output")
        figures["detector_zero_full"] = full_zero
    return {(name if name.endswith("ratio") else f"{name}_mhz"):
            (value if name.endswith("ratio") else value / (2 * math.pi * 1e6))
            for name, value in figures.items()}
