#!/usr/bin/env python3
"""Model bench of colza-rail at one corner.

Characterises the blocks through the corner's header and netlist, fits the
model's parameters, runs the model and the transistor circuit on the load
step and prints the figures as 'name = number' lines.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import fit  # noqa: E402
import ngspice_log  # noqa: E402
import step_metrics  # noqa: E402

DECKS = ROOT / "model" / "decks"
MODEL_SOURCES = [ROOT / "model" / "colza_ldo.sv", ROOT / "model" / "step_tb.sv"]
MODEL_BUILD = ROOT / "build" / "model"

LIGHT_LOAD = 0.1e-3
HEAVY_LOAD = 20e-3
VOUT = 1.2

# vout ramps for the detector, 150 mV down and back, then up and back, at three slopes
RAMP_DEPTH = 0.15
RAMP_TIMES = (50e-9, 150e-9, 500e-9)
RAMP_HOLD = 0.5e-6
RAMP_SETTLE = 3e-6
FDA_STEP = 1e-9

# step edges, the same as the step bench
APPLY = (2e-6, 2.5e-6)
RELEASE = (8.5e-6, 9e-6)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder, float(os.environ["SIGNOFF_VDD"])


def run_deck(folder, name, title, values):
    """Writes NAME.sp around the deck body and runs ngspice on it in the run folder."""
    body = (DECKS / f"{name}.sp").read_text()
    values = dict(values, root=str(ROOT))

    def substitute(match):
        key = match.group(1)
        if key not in values:
            raise BenchError(f"deck {name}: no value for @{key}@")
        return str(values[key])

    body = re.sub(r"@([a-z_]+)@", substitute, body)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    reason = ngspice_log.failure(text, result.returncode)
    if reason:
        raise BenchError(f"deck {name} failed ({reason}), see {log}")
    return log


def ramp_events():
    """PWL points of vout and the stop time."""
    points = [(0.0, VOUT)]
    time = 1e-6
    for ramp in RAMP_TIMES:
        for direction in (-1, +1):
            level = VOUT + direction * RAMP_DEPTH
            points += [(time, VOUT), (time + ramp, level), (time + ramp + RAMP_HOLD, level),
                       (time + 2 * ramp + RAMP_HOLD, VOUT)]
            time += 2 * ramp + RAMP_HOLD + RAMP_SETTLE
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points), time


def characterise(folder, vdd):
    values = {}

    # pass device
    log = run_deck(folder, "pass", "colza_pass drain current and port capacitances", {})
    names = ["divider_current", "pass_c_gate_total", "pass_c_gate_drain", "pass_c_gate_vout",
             "pass_c_drain_total", "pass_c_vout_total"]
    passive = fit.read_log_values(log, names)
    table = fit.pass_table_from_sweep(fit.read_columns(folder / "pass_table.txt", 6))
    values["r_divider"] = fit.DIVIDER_CHECK_VOLTAGE / abs(passive["divider_current"])
    miller = abs(passive["pass_c_gate_vout"]) + abs(passive["pass_c_gate_drain"])
    divider_current = VOUT / values["r_divider"]
    gate_light = fit.gate_for_current(table, vdd, VOUT, LIGHT_LOAD + divider_current)
    gate_heavy = fit.gate_for_current(table, vdd, VOUT, HEAVY_LOAD + divider_current)

    # trim divider, vout forced
    run_deck(folder, "trim", "colza_trim fb at each code", {})
    ratios = fit.fit_trim_ratios(fit.read_columns(folder / "trim_fb.txt", fit.TRIM_CODES + 1))
    values.update({f"divider_ratio_{code}": ratio for code, ratio in enumerate(ratios)})

    # error amplifier
    log = run_deck(folder, "ea", "colza_ea transfer and output resistance",
                   {"gate_light": f"{gate_light:.6f}", "gate_heavy": f"{gate_heavy:.6f}",
                    "gate_low": f"{gate_light - 0.1:.6f}", "gate_high": f"{gate_light + 0.1:.6f}"})
    amplifier = fit.read_log_values(log, ["ea_bias_current", "ea_c_gate"])
    light = fit.read_columns(folder / "ea_light.txt", 2)
    heavy = fit.read_columns(folder / "ea_heavy.txt", 2)
    sweep = fit.read_columns(folder / "ea_rout.txt", 2)
    if light.shape != heavy.shape or np.max(np.abs(light[:, 0] - heavy[:, 0])) > 1e-9:
        raise BenchError("error amplifier sweeps do not share their fb points")
    pass_light = fit.pass_current(table, vdd - gate_light, vdd - VOUT)
    values.update(fit.fit_ea(light[:, 0] - 0.6, light[:, 1], heavy[:, 1], gate_light, gate_heavy,
                             sweep[:, 0], sweep[:, 1], pass_light))
    bias = amplifier["ea_bias_current"]
    if bias <= 0.0:
        raise BenchError(f"detector bias from the error amplifier is {bias:g} A")

    # load capacitor and test cell
    log = run_deck(folder, "caps", "colza_test output load and the domain capacitor", {})
    loads = fit.read_log_values(log, ["test_c_vout", "load_c"])

    # detector, with the gate held at the light and heavy load voltages
    pwl, stop = ramp_events()
    waves = {}
    for label, gate_hold in (("light", gate_light), ("heavy", gate_heavy)):
        log = run_deck(folder, "fda", f"colza_fda ramps, gate held at {label} load",
                       {"bias_current": f"{bias:.6e}", "gate_hold": f"{gate_hold:.6f}", "vout_pwl": pwl,
                        "stop": f"{stop:.4e}"})
        waves[label] = fit.read_columns(folder / "fda_wave.txt", 6)
        shutil.copy(folder / "fda_wave.txt", folder / f"fda_wave_{label}.txt")
        shutil.copy(log, folder / f"fda_{label}.log")
    detector = fit.read_log_values(folder / "fda_light.log", ["fda_c_gate", "fda_c_vout"])
    values.update(fit_detectors(waves, bias, table, vdd, gate_light))

    values["c_miller"] = miller
    values["c_gate"] = (abs(passive["pass_c_gate_total"]) - miller + abs(amplifier["ea_c_gate"])
                        + abs(detector["fda_c_gate"]))
    values["c_out"] = (abs(loads["load_c"]) + abs(loads["test_c_vout"]) + abs(detector["fda_c_vout"])
                       + abs(passive["pass_c_drain_total"]) - abs(passive["pass_c_gate_drain"])
                       + abs(passive["pass_c_vout_total"]) - abs(passive["pass_c_gate_vout"]))
    return values, table


def fit_detectors(waves, bias, table, vdd, gate_light):
    values = {}
    rest = 2.0 * bias
    light = fit.resample(waves["light"], FDA_STEP)
    heavy = fit.resample(waves["heavy"], FDA_STEP)

    # dip side, light-load gate
    vout, sense = light[:, 1], light[:, 2]
    coupling, tau = fit.fit_highpass(FDA_STEP, vout, sense)
    deviation = sense - sense[0]
    pull_down = np.maximum(-light[:, 4], 0.0)
    inject = np.maximum(light[:, 5], 0.0)
    dip = fit.fit_detector(FDA_STEP, deviation, pull_down, -1, rest)
    mirror = fit.mirror_response(FDA_STEP, fit.detector_excess(deviation, -1, rest, dip["offset"], dip["slope"]),
                                 dip["pole"], dip["charge"])
    inject_gain, inject_pole = fit.fit_output_pole(FDA_STEP, mirror, inject)
    values.update({
        "fda_dip_coupling": coupling, "fda_dip_tau": tau, "fda_dip_rest": rest,
        "fda_dip_offset": dip["offset"], "fda_dip_slope": dip["slope"], "fda_dip_pole": dip["pole"],
        "fda_dip_charge": dip["charge"],
        "fda_dip_gate_gain": dip["gain"], "fda_dip_inject_gain": inject_gain,
        "fda_dip_inject_pole": inject_pole,
    })

    # rise side, heavy-load gate, where the replica does not limit the pull-up
    vout, sense = heavy[:, 1], heavy[:, 3]
    coupling, tau = fit.fit_highpass(FDA_STEP, vout, sense)
    deviation = sense - sense[0]
    pull_up = np.maximum(heavy[:, 4], 0.0)
    sink = np.maximum(-heavy[:, 5], 0.0)
    rise = fit.fit_detector(FDA_STEP, deviation, pull_up, +1, rest)
    mirror = fit.mirror_response(FDA_STEP, fit.detector_excess(deviation, +1, rest, rise["offset"], rise["slope"]),
                                 rise["pole"], rise["charge"])
    sink_gain, sink_pole = fit.fit_output_pole(FDA_STEP, mirror, sink)

    # replica limit from the light-load run
    deviation = light[:, 3] - light[0, 3]
    mirror = fit.mirror_response(FDA_STEP, fit.detector_excess(deviation, +1, rest, rise["offset"], rise["slope"]),
                                 rise["pole"], rise["charge"])
    ceiling = np.array([fit.pass_current(table, vdd - gate_light, vdd - v) for v in light[:, 1]])
    replica = fit.fit_replica(rise["gain"] * mirror, ceiling, np.maximum(light[:, 4], 0.0))
    values.update({
        "fda_rise_coupling": coupling, "fda_rise_tau": tau, "fda_rise_rest": rest,
        "fda_rise_offset": rise["offset"], "fda_rise_slope": rise["slope"], "fda_rise_pole": rise["pole"],
        "fda_rise_charge": rise["charge"],
        "fda_rise_gate_gain": rise["gain"], "fda_rise_replica": replica,
        "fda_rise_sink_gain": sink_gain, "fda_rise_sink_pole": sink_pole,
    })
    for side, result in (("dip", dip), ("rise", rise)):
        print(f"fda {side} misfit {result['misfit']:.3f}", file=sys.stderr)
    return values


def model_binary():
    """Verilator build of the step testbench, shared by the corners that run at once."""
    digest = hashlib.sha256()
    for path in MODEL_SOURCES:
        digest.update(path.read_bytes())
    target = MODEL_BUILD / f"step_tb.{digest.hexdigest()[:16]}"
    binary = target / "step_tb"
    MODEL_BUILD.mkdir(parents=True, exist_ok=True)
    with open(MODEL_BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not binary.is_file():
            scratch = Path(tempfile.mkdtemp(dir=MODEL_BUILD))
            command = ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-j", "2", "--top-module", "step_tb",
                       "--Mdir", str(scratch), "-o", "step_tb"] + [str(path) for path in MODEL_SOURCES]
            result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if result.returncode != 0 or not (scratch / "step_tb").is_file():
                shutil.rmtree(scratch, ignore_errors=True)
                raise BenchError(f"verilator failed:\n{result.stdout[-2000:]}")
            shutil.rmtree(target, ignore_errors=True)
            scratch.rename(target)
    return binary


def run_model(binary, folder, parameters, vdd, wave):
    result = subprocess.run([str(binary), f"+colza_params={parameters}", f"+vin={vdd}", f"+wave={wave}"],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "model.log").write_text(result.stdout)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise BenchError(f"model run failed, see {folder / 'model.log'}")
    return step_metrics.read_wave(wave)


def peaks(time, vout):
    """Undershoot and overshoot in mV as the step bench takes them."""
    before = (time >= 1.5e-6) & (time <= 2e-6)
    if np.count_nonzero(before) < 2:
        raise BenchError("too few points before the step")
    span = time[before]
    vpre = float(np.trapezoid(vout[before], span) / (span[-1] - span[0]))
    if abs(vpre - VOUT) >= 0.036:
        raise BenchError(f"vout {vpre:.4f} V before the step, not regulated")
    after = (time >= 2e-6) & (time <= 16e-6)
    return 1e3 * (vpre - float(np.min(vout[after]))), 1e3 * (float(np.max(vout[after])) - vpre)


def main():
    folder, vdd = environment()
    values, table = characterise(folder, vdd)
    parameters = folder / "colza_params.txt"
    fit.write_parameters(parameters, values, table)

    # model on the step
    time, vout = run_model(model_binary(), folder, parameters, vdd, folder / "model_wave.txt")
    model_under, model_over = peaks(time, vout)
    _, settle_apply = step_metrics.edge_figures(time, vout, APPLY[0], APPLY[1], RELEASE[0], -1)
    _, settle_release = step_metrics.edge_figures(time, vout, RELEASE[0], RELEASE[1], time[-1], +1)

    # transistors on the same step
    run_deck(folder, "step", "colza-rail load step for the model comparison", {})
    time, vout = step_metrics.read_wave(folder / "step_wave.txt")
    transistor_under, transistor_over = peaks(time, vout)

    ratios = [values[f"divider_ratio_{code}"] for code in range(fit.TRIM_CODES)]
    steps = [100.0 * (low / high - 1.0) for low, high in zip(ratios, ratios[1:])]

    error = 100.0 * abs(model_under - transistor_under) / transistor_under
    print(f"undershoot_error_pct = {error:.3f}")
    print(f"undershoot_mv = {model_under:.3f}")
    print(f"overshoot_mv = {model_over:.3f}")
    print(f"settle_apply_us = {settle_apply * 1e6:.4f}")
    print(f"settle_release_us = {settle_release * 1e6:.4f}")
    print(f"transistor_undershoot_mv = {transistor_under:.3f}")
    print(f"transistor_overshoot_mv = {transistor_over:.3f}")
    print(f"trim_code0_pct = {100.0 * (ratios[fit.NOMINAL_CODE] / ratios[0] - 1.0):.3f}")
    print(f"trim_code15_pct = {100.0 * (ratios[fit.NOMINAL_CODE] / ratios[-1] - 1.0):.3f}")
    print(f"trim_step_min_pct = {min(steps):.4f}")
    print(f"trim_step_max_pct = {max(steps):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, step_metrics.MeasurementError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
