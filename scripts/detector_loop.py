#!/usr/bin/env python3
"""Small-signal loop of the output node at the bottom of the dip, with and without the detector.

usage: detector_loop.py --run NAME VALUES_RUN [--step NAME STEP_RUN] ...

VALUES_RUN is a run folder of benches/fda_values.sp (its run.log holds the
device values at the bottom of the dip), STEP_RUN a run folder of the step
bench (its post.log holds the measured ring ratios).  For each NAME the
script prints the zeros, the loop gain's unity-gain frequency and phase
margin with and without the detector, the closed-loop ringing mode, and the
ring ratio that the margin predicts beside the measured one.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loopgain import MeasurementError, loop_gain, phase_margin  # noqa: E402
import output_zeros  # noqa: E402

# nominal passives that the deck does not report
DIVIDER_HALF = output_zeros.DIVIDER_HALF
SENSE_BIAS = 1e6
RELEASE_BIAS = 1.5e6
WIRING = {"gate": 60e-15, "fb": output_zeros.FB_WIRING, "drive": 150e-15}

DEVICE_VALUES = [
    "gmp_dip", "gdsp_dip", "cgs_dip", "cgsol_dip", "cgd_dip", "cgdol_dip", "cjdp_dip",
    "gm_detector_dip", "gds_detector_dip", "c_sense_dip", "cjd_detector_dip",
    "gm19_dip", "gds19_dip", "cg19_dip", "cjd19_dip", "gdsoff_dip", "cjdoff_dip",
    "gm20_dip", "gds20_dip", "cg20_dip", "cjd20_dip",
    "gm24_dip", "gds24_dip", "cg24_dip", "cjd24_dip",
    "gm25_dip", "gds25_dip", "cg25_dip", "cjd25_dip",
    "gm26_dip", "gds26_dip", "cg26_dip", "cjd26_dip",
    "cg21_dip", "gds23_dip", "cjd23_dip", "cg_replica_dip",
    "gm_fb_dip", "gm_ref_dip", "gds_out_p_dip", "cjd_out_p_dip", "gds_out_n_dip", "cjd_out_n_dip",
    "gds_up_dip", "cjd_up_dip", "cg_limit_dip",
    "gm_down_dip", "gds_down_dip", "cjd_down_dip",
    "gds_rail_feed_dip", "cjd_rail_feed_dip", "gm_rail_sense_dip", "gds_rail_sense_dip", "cjd_rail_sense_dip",
    "gm_shunt_diode_dip", "gds_shunt_diode_dip", "cg_shunt_diode_dip", "cjd_shunt_diode_dip",
    "gm_shunt_dip", "gds_shunt_dip", "cg_shunt_dip", "cjd_shunt_dip",
    "gm_baseline_dip", "gds_baseline_dip", "cg_baseline_dip", "cjd_baseline_dip",
    "gds_baseline_feed_dip", "cjd_baseline_feed_dip",
    "gm_floor_dip", "gmb_floor_dip", "gds_floor_dip", "cg_floor_dip", "cgs_floor_dip", "cjs_floor_dip",
    "gds_floor_feed_dip", "cjd_floor_feed_dip",
    "gm_floor_top_dip", "gmb_floor_top_dip", "gds_floor_top_dip", "cg_floor_top_dip", "cjd_floor_top_dip",
    "cjs_floor_top_dip", "gm_floor_bottom_dip", "gds_floor_bottom_dip", "cg_floor_bottom_dip", "cjd_floor_bottom_dip",
    "gm_refill_dip", "gds_refill_dip", "cg_refill_dip", "cjd_refill_dip",
    "g_preset_dip", "c_preset_dip", "cg_fb_dip",
]
SUMMARY_VALUES = ["t_dip_ns", "cf_pf", "cr_pf", "cc_pf", "cff_pf", "cl_pf", "c_rail_pf"]
REST_VALUES = ["gd_rest_us", "gm19_rest_us", "g_floor_rest_us", "g_rail_us"]
ZERO_VALUES = [name for name in output_zeros.INPUTS if name not in SUMMARY_VALUES] + REST_VALUES

NODES = ["vout", "drive", "gate", "fb", "sp", "d18", "dinj", "sn", "rail", "shunt_gate", "bd",
         "floor_gate", "floor_mid"]

# a complex pair more damped than this is a split double root, not a resonance
RESONANT = 0.95

# ties the detector's rail to ground for the model that the derivation assumes
HELD_RAIL = 1e3

FREQUENCY = np.logspace(3, 10, 2801)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """name = number lines of a log; every name asked for must appear once, as a finite number."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match or match.group(1) not in names:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path}: {name} is not a number ({text})")
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {name} is not finite")
            if name in found and found[name] != value:
                raise MeasurementError(f"{path}: {name} given twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def read_values(folder):
    values = read_figures(os.path.join(folder, "run.log"), DEVICE_VALUES + SUMMARY_VALUES + ZERO_VALUES)
    for name in SUMMARY_VALUES[1:]:
        values[name.replace("_pf", "")] = values[name] * 1e-12
    return values


def node_values(values):
    """Lumped elements of the output node's loop, in SI units."""
    v = values
    return {
        "cl": v["cl"],
        "cc": v["cc"],
        "cf": v["cf"],
        "cr": v["cr"],
        "cff": v["cff"],
        "gmp": v["gmp_dip"],
        "gdsp": v["gdsp_dip"],
        "cgs": v["cgs_dip"] + v["cgsol_dip"],
        "cgd": v["cgd_dip"] + v["cgdol_dip"],
        "c_drive": v["cjdp_dip"] + v["cjd26_dip"] + WIRING["drive"],
        "g_gate": v["gds_out_p_dip"] + v["gds_out_n_dip"] + v["gds_up_dip"] + v["gds_down_dip"],
        "c_gate": (v["cjd_out_p_dip"] + v["cjd_out_n_dip"] + v["cjd_up_dip"] + v["cjd_down_dip"]
                   + v["cjd20_dip"] + v["cjd23_dip"] + v["cg_limit_dip"] + v["cg_replica_dip"]
                   + WIRING["gate"]),
        "c_fb": v["cg_fb_dip"] + WIRING["fb"],
        "gm_detector": v["gm_detector_dip"],
        "c_sense": v["c_sense_dip"] + v["c_preset_dip"],
        "g_sense": v["g_preset_dip"],
        "gds_detector": v["gds_detector_dip"],
        "g_d18": v["gm19_dip"] + v["gds19_dip"] + v["gdsoff_dip"],
        "c_d18": (v["cg19_dip"] + v["cg20_dip"] + v["cg24_dip"]
                  + v["cjd_detector_dip"] + v["cjd19_dip"] + v["cjdoff_dip"] + v["cjs_floor_dip"]),
        "gm_floor": v["gm_floor_dip"],
        "g_floor": v["gm_floor_dip"] + v["gmb_floor_dip"] + v["gds_floor_dip"],
        "c_floor": v["cgs_floor_dip"],
        "g_floor_gate": v["gds_floor_feed_dip"],
        "c_floor_gate": (v["cg_floor_dip"] - v["cgs_floor_dip"] + v["cg_floor_top_dip"] + v["cjd_floor_top_dip"]
                         + v["cjd_floor_feed_dip"]),
        "g_floor_top": v["gm_floor_top_dip"] + v["gds_floor_top_dip"],
        "gmb_floor_top": v["gmb_floor_top_dip"],
        "g_floor_mid": v["gm_floor_bottom_dip"] + v["gds_floor_bottom_dip"],
        "c_floor_mid": v["cjs_floor_top_dip"] + v["cg_floor_bottom_dip"] + v["cjd_floor_bottom_dip"],
        "gm20": v["gm20_dip"],
        "gds20": v["gds20_dip"],
        "gds23": v["gds23_dip"],
        "gm24": v["gm24_dip"],
        "g_dinj": v["gm25_dip"] + v["gds25_dip"] + v["gds24_dip"],
        "c_dinj": v["cg25_dip"] + v["cg26_dip"] + v["cg_refill_dip"] + v["cjd24_dip"] + v["cjd25_dip"],
        "gm26": v["gm26_dip"],
        "gds26": v["gds26_dip"],
        "c_sn": v["cg21_dip"],
        "gm_fb": v["gm_fb_dip"],
        "gm_ref": v["gm_ref_dip"],
        "g_rail": v["gds_rail_feed_dip"] + v["gds_shunt_dip"] + v["gds_refill_dip"],
        "c_rail": v["c_rail"] + v["cjd_rail_feed_dip"] + v["cjd_shunt_dip"] + v["cjd_refill_dip"],
        "gm_refill": v["gm_refill_dip"],
        "gm_rail_sense": v["gm_rail_sense_dip"],
        "gds_rail_sense": v["gds_rail_sense_dip"],
        "g_shunt_gate": v["gm_shunt_diode_dip"] + v["gds_shunt_diode_dip"],
        "c_shunt_gate": (v["cg_shunt_diode_dip"] + v["cg_shunt_dip"] + v["cjd_shunt_diode_dip"]
                         + v["cjd_rail_sense_dip"]),
        "gm_shunt": v["gm_shunt_dip"],
        "g_baseline": v["gm_baseline_dip"] + v["gds_baseline_dip"],
        "g_bd": v["gds_baseline_feed_dip"],
        "c_bd": v["cg_baseline_dip"] + v["cjd_baseline_dip"] + v["cjd_baseline_feed_dip"],
        "g_held": 0.0,
    }


def without_detector(elements):
    """The detector at rest: class B, so it carries no signal and its outputs are off."""
    quiet = dict(elements)
    for name in ("gm_detector", "gm20", "gds20", "gm24", "gm26", "gds26", "gds23", "gm_refill"):
        quiet[name] = 0.0
    return quiet


def held_rail(elements):
    """The detector's source held at AC ground, as the derivation of the zeros takes it."""
    held = dict(elements)
    held["g_held"] = HELD_RAIL
    return held


def matrices(e):
    """Nodal G and C with vout and drive apart; drive holds the pass drain and the injection.

    Every current source is written as the current it pushes into a node.
    """
    index = {name: k for k, name in enumerate(NODES)}
    size = len(NODES)
    g = np.zeros((size, size))
    c = np.zeros((size, size))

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

    # sensing side of vout
    admittance(c, "vout", None, e["cl"])
    admittance(c, "vout", "gate", e["cc"])
    admittance(c, "vout", "sp", e["cf"])
    admittance(c, "vout", "sn", e["cr"])
    admittance(g, "vout", "fb", 1 / DIVIDER_HALF)
    admittance(g, "fb", None, 1 / DIVIDER_HALF)
    admittance(c, "vout", "fb", e["cff"])
    admittance(c, "fb", None, e["c_fb"])

    # pass device and injection
    source("drive", "gate", -e["gmp"])
    admittance(g, "drive", None, e["gdsp"] + e["gds26"])
    admittance(c, "drive", None, e["c_drive"])
    admittance(c, "drive", "gate", e["cgd"])
    admittance(c, "gate", None, e["cgs"] + e["c_gate"])

    # error amplifier, pair and output
    pair = e["gm_fb"] * e["gm_ref"] / (e["gm_fb"] + e["gm_ref"])
    source("gate", "fb", 2 * pair)
    admittance(g, "gate", None, e["g_gate"] + e["gds20"] + e["gds23"])

    # dip detector on its rail, and its mirrors
    admittance(g, "sp", "bd", 1 / SENSE_BIAS)
    admittance(g, "sp", None, e["g_sense"])
    admittance(c, "sp", None, e["c_sense"])
    source("d18", "sp", -e["gm_detector"])
    source("d18", "rail", e["gm_detector"])
    source("rail", "sp", e["gm_detector"])
    source("rail", "rail", -e["gm_detector"])
    admittance(g, "d18", "rail", e["gds_detector"])
    admittance(g, "d18", None, e["g_d18"])
    admittance(c, "d18", None, e["c_d18"])
    source("gate", "d18", -e["gm20"])
    source("dinj", "d18", -e["gm24"])
    admittance(g, "dinj", None, e["g_dinj"])
    admittance(c, "dinj", None, e["c_dinj"])
    source("drive", "dinj", -e["gm26"])

    # follower holding d18 from its diode stack
    admittance(g, "d18", None, e["g_floor"])
    source("d18", "floor_gate", e["gm_floor"])
    admittance(c, "d18", "floor_gate", e["c_floor"])
    admittance(g, "floor_gate", None, e["g_floor_gate"])
    admittance(c, "floor_gate", None, e["c_floor_gate"])
    admittance(g, "floor_gate", "floor_mid", e["g_floor_top"])
    source("floor_gate", "floor_mid", e["gmb_floor_top"])
    source("floor_mid", "floor_mid", -e["gmb_floor_top"])
    admittance(g, "floor_mid", None, e["g_floor_mid"])
    admittance(c, "floor_mid", None, e["c_floor_mid"])

    # the rail's shunt loop and the baseline diode on it
    admittance(g, "rail", None, e["g_rail"] + e["g_held"])
    admittance(c, "rail", None, e["c_rail"])
    admittance(g, "rail", None, e["gm_rail_sense"])
    source("shunt_gate", "rail", e["gm_rail_sense"])
    admittance(g, "rail", "shunt_gate", e["gds_rail_sense"])
    admittance(g, "shunt_gate", None, e["g_shunt_gate"])
    admittance(c, "shunt_gate", None, e["c_shunt_gate"])
    source("rail", "shunt_gate", -e["gm_shunt"])
    source("rail", "dinj", -e["gm_refill"])
    admittance(g, "rail", "bd", e["g_baseline"])
    admittance(g, "bd", None, e["g_bd"])
    admittance(c, "bd", None, e["c_bd"])

    # overshoot detector's gate, off during the dip
    admittance(g, "sn", None, 1 / RELEASE_BIAS)
    admittance(c, "sn", None, e["c_sn"])
    return g, c


def tian_runs(g, c, frequency):
    """Both runs of a probe between drive and vout, as the loop bench places it.

    Returns v(drive), v(vout) of the voltage run and the probe current into
    vout of the current run, the inputs of loopgain.loop_gain.
    """
    size = g.shape[0]
    sense, drive = NODES.index("vout"), NODES.index("drive")
    vx = np.empty(frequency.size, complex)
    vy = np.empty(frequency.size, complex)
    into_sense = np.empty(frequency.size, complex)
    for k, f in enumerate(frequency):
        y = np.zeros((size + 1, size + 1), complex)
        y[:size, :size] = g + 2j * math.pi * f * c
        # probe current leaves drive and enters vout
        y[sense, size] -= 1
        y[drive, size] += 1
        y[size, sense] = 1
        y[size, drive] = -1
        right = np.zeros(size + 1, complex)
        right[size] = 1
        solution = np.linalg.solve(y, right)
        vx[k], vy[k] = solution[drive], solution[sense]
        right = np.zeros(size + 1, complex)
        right[drive] = 1
        solution = np.linalg.solve(y, right)
        into_sense[k] = solution[size]
    return vx, vy, into_sense


def closed_loop_poles(g, c):
    """Poles with drive tied back to vout."""
    keep = [k for k, name in enumerate(NODES) if name != "drive"]
    sense, drive = NODES.index("vout"), NODES.index("drive")
    merge = np.eye(len(NODES))[:, keep]
    merge[drive, keep.index(sense)] = 1
    g_closed = merge.T @ g @ merge
    c_closed = merge.T @ c @ merge
    return np.linalg.eigvals(-np.linalg.solve(c_closed, g_closed))


def ringing_mode(poles, crossing):
    """The complex pair whose natural frequency lies nearest the unity-gain frequency."""
    pairs = [p for p in poles if p.imag > 0 and p.real < 0]
    if not pairs:
        return None
    pole = min(pairs, key=lambda p: abs(math.log(abs(p) / (2 * math.pi * crossing))))
    return abs(pole) / (2 * math.pi), -pole.real / abs(pole)


def damping_from_margin(margin_deg):
    """Damping of the two-pole loop with this phase margin."""
    if margin_deg <= 0:
        raise MeasurementError(f"phase margin {margin_deg:.1f} deg, the loop is unstable")
    if margin_deg >= 90:
        return math.inf
    target = math.radians(margin_deg)
    low, high = 0.0, 10.0
    for _ in range(100):
        zeta = (low + high) / 2
        margin = math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2))
        if margin < target:
            low = zeta
        else:
            high = zeta
    return (low + high) / 2


def ring_ratio(zeta):
    """Opposite peak over the first, half a period later."""
    if zeta >= 1:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def rail_figures(g, c, places, derived):
    """Zeros and poles at the output with the rail as drawn, in MHz.

    The detector zero is the left-half-plane zero nearest the held model's. It may come as
    a close pair that the solver splits off the real axis, so its magnitude is taken. A
    resonant pair (damping below 0.95) under the held model's zero, of the zeros or of the
    poles, is the rail's own and is reported when present.
    """
    gate, sense, drive = places
    zeros = output_zeros.loop_zeros(g, c, sense, drive) / (2 * math.pi * 1e6)
    keep = [k for k in range(g.shape[0]) if k != sense]
    poles = output_zeros.pencil_zeros(g[np.ix_(keep, keep)], c[np.ix_(keep, keep)]) / (2 * math.pi * 1e6)
    held = derived["detector_zero_full_mhz"]
    left = [z for z in zeros if z.real < 0]
    miller = output_zeros.nearest_real(output_zeros.gate_zeros(g, c, gate, sense, drive) / (2 * math.pi * 1e6),
                                       derived["miller_zero_derived_mhz"], side=1)
    if not left or miller is None:
        raise MeasurementError("the model with the rail lacks the detector or the Miller zero")
    nearest = min(left, key=lambda z: abs(math.log(abs(z) / abs(held))))
    figures = {"rail_detector_zero_mhz": -abs(nearest), "rail_miller_zero_mhz": miller}
    for kind, roots in (("zero", zeros), ("pole", poles)):
        pairs = sorted((z for z in roots if z.imag > 1e-6 * abs(z) and z.real < 0
                        and 1 < abs(z) < abs(held) and -z.real / abs(z) < RESONANT), key=abs)
        if pairs:
            figures[f"rail_{kind}_pair_mhz"] = abs(pairs[0])
            figures[f"rail_{kind}_pair_damping"] = -pairs[0].real / abs(pairs[0])
    return figures


def analyse(values):
    elements = node_values(values)
    figures = {"g_d_ms": values["gd_ms"], "g_i_ms": values["gi_ms"]}

    # zeros at the output: the derivation against the model with m18's source held, then the rail
    g, c = matrices(held_rail(elements))
    places = [NODES.index(name) for name in ("gate", "vout", "drive")]
    figures.update(output_zeros.compare(values, (g, c, *places)))
    g, c = matrices(elements)
    figures.update(rail_figures(g, c, places, figures))
    figures["g_rail_us"] = values["g_rail_us"]
    figures["g_d_rest_us"] = values["gd_rest_us"]
    figures["gm19_rest_us"] = values["gm19_rest_us"]
    figures["g_floor_rest_us"] = values["g_floor_rest_us"]

    if elements["gds20"] <= 0:
        raise MeasurementError("r20 is not positive")
    gate_capacitance = elements["cgs"] + elements["cgd"] + elements["cc"] + elements["c_gate"]
    figures["gate_pole_mhz"] = elements["gds20"] / (2 * math.pi * gate_capacitance) / 1e6

    # the model has no node for the amplifier's down boost, which must be off at the dip
    if values["gm_down_dip"] > 0.01 * values["gm20_dip"]:
        raise MeasurementError("the down boost conducts at the dip, and the model leaves it out")
    figures["boost_gm_us"] = 1e6 * values["gm_down_dip"]

    for case, parts in (("with", elements), ("without", without_detector(elements))):
        g, c = matrices(parts)
        gain = loop_gain(*tian_runs(g, c, FREQUENCY))
        margin, crossing, dc_gain = phase_margin(FREQUENCY, gain)
        # Opened at vout, the detector and Cc form a local positive loop (gate, vout, Cf, d18,
        # gate), so the open-loop phase climbs through 180 deg. The margin is read modulo 360,
        # and the closed-loop poles below confirm it.
        margin = (margin + 180) % 360 - 180
        poles = closed_loop_poles(g, c)
        if np.any(poles.real > 0):
            raise MeasurementError(f"closed loop {case} the detector has right-half-plane poles")
        zeta = damping_from_margin(margin)
        figures[f"pm_{case}_deg"] = margin
        figures[f"unity_{case}_mhz"] = crossing / 1e6
        figures[f"gain_{case}_db"] = dc_gain
        figures[f"zeta_{case}"] = zeta
        figures[f"ring_{case}"] = ring_ratio(zeta)
        mode = ringing_mode(poles, crossing)
        if mode is not None:
            figures[f"mode_{case}_mhz"] = mode[0] / 1e6
            figures[f"mode_zeta_{case}"] = mode[1]
    return figures


def measured_rings(folder):
    figures = read_figures(os.path.join(folder, "post.log"), ["apply_ring_ratio", "release_ring_ratio"])
    return {"measured_apply_ring": figures["apply_ring_ratio"],
            "measured_release_ring": figures["release_ring_ratio"]}


def main(argv):
    parser = argparse.ArgumentParser(description="small-signal loop of the output node at the dip")
    parser.add_argument("--run", nargs=2, action="append", metavar=("NAME", "VALUES_RUN"), required=True)
    parser.add_argument("--step", nargs=2, action="append", metavar=("NAME", "STEP_RUN"), default=[])
    arguments = parser.parse_args(argv)
    runs = dict(arguments.run)
    steps = dict(arguments.step)
    if len(runs) != len(arguments.run) or len(steps) != len(arguments.step):
        raise MeasurementError("a name is given twice")
    stray = sorted(set(steps) - set(runs))
    if stray:
        raise MeasurementError(f"step runs without values: {', '.join(stray)}")
    results = {}
    for name, folder in runs.items():
        figures = analyse(read_values(folder))
        if name in steps:
            figures.update(measured_rings(steps[name]))
        for key, value in figures.items():
            print(f"{name}.{key} = {value:.4g}")
        results[name] = figures
    print_zero_table(results)


def print_zero_table(results):
    """Derived and nodal zeros side by side."""
    print()
    print("zeros in MHz, negative in the left half plane; m18's source held, then on its rail")
    print(f"{'run':<16}{'zero':<12}{'derived':>10}{'two-node':>10}{'held':>10}{'ratio':>8}{'rail':>10}"
          f"{'rail pair':>11}{'damping':>9}")
    for name, figures in results.items():
        for zero in ("detector", "miller"):
            row = (f"{name:<16}{zero:<12}{figures[f'{zero}_zero_derived_mhz']:>10.4g}"
                   f"{figures[f'{zero}_zero_nodal_mhz']:>10.4g}{figures[f'{zero}_zero_full_mhz']:>10.4g}"
                   f"{figures[f'{zero}_zero_full_ratio']:>8.3f}{figures[f'rail_{zero}_zero_mhz']:>10.4g}")
            if zero == "detector" and "rail_zero_pair_mhz" in figures:
                row += f"{-figures['rail_zero_pair_mhz']:>11.4g}{figures['rail_zero_pair_damping']:>9.2f}"
            print(row)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"detector_loop: {error}", file=sys.stderr)
        sys.exit(1)
