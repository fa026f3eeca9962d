"""Fits of the colza_ldo model's parameters to block simulations."""
import math
import re

import numpy as np

# pass table grid, the same as in colza_ldo.sv
VSG_POINTS = 201
VSD_POINTS = 41
VSG_STEP = 0.01
VSD_STEP = 0.05

DIVIDER_CHECK_VOLTAGE = 1.2
SPLIT = 4.0

TRIM_CODES = 16
NOMINAL_CODE = 8
# plausible span of one code's step in vout, wider than any corner
TRIM_STEP_RANGE = (0.003, 0.009)


class FitError(Exception):
    pass


# simulation outputs

def read_columns(path, columns):
    """Numbers of a wrdata file with a header line, as an array of the given column count."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise FitError(f"{path}: empty")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: unreadable line ({error})")
    if rows.ndim != 2 or rows.shape[1] != columns:
        raise FitError(f"{path}: expected {columns} columns")
    if not np.all(np.isfinite(rows)):
        raise FitError(f"{path}: value not finite")
    return rows


LOG_VALUE = re.compile(r"^fit (\w+) = (\S+)\s*$")


def read_log_values(path, names):
    """The 'fit NAME = VALUE' lines that a deck echoes, all of the names required."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = LOG_VALUE.match(line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise FitError(f"{path}: {match.group(1)} is not a number")
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path}: no value for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise FitError(f"{path}: {name} is not finite")
    return values


# pass device

def pass_table_from_sweep(rows):
    """Drain current table [vsg, vsd] from the nested sweep, vsg inner and vsd outer."""
    if rows.shape != (VSG_POINTS * VSD_POINTS, 6):
        raise FitError(f"pass sweep holds {rows.shape[0]} points, expected {VSG_POINTS * VSD_POINTS}")
    vsg = rows[:, 1].reshape(VSD_POINTS, VSG_POINTS)
    vsd = rows[:, 3].reshape(VSD_POINTS, VSG_POINTS)
    current = rows[:, 5].reshape(VSD_POINTS, VSG_POINTS)
    if np.max(np.abs(vsg - np.arange(VSG_POINTS)[None, :] * VSG_STEP)) > 1e-6:
        raise FitError("pass sweep: vsg is not on the table grid")
    if np.max(np.abs(vsd - np.arange(VSD_POINTS)[:, None] * VSD_STEP)) > 1e-6:
        raise FitError("pass sweep: vsd is not on the table grid")
    table = current.T.copy()
    if table[-1, -1] <= 0.0 or table[-1, -1] < 10.0 * abs(table[0, -1]):
        raise FitError("pass sweep: the drain current has the wrong sign or does not rise with vsg")
    return table


def pass_current(table, vsg, vsd):
    """Bilinear interpolation as in the model, zero outside the conducting quadrant."""
    if vsg <= 0.0 or vsd <= 0.0:
        return 0.0
    u = min(vsg / VSG_STEP, VSG_POINTS - 1.0)
    w = min(vsd / VSD_STEP, VSD_POINTS - 1.0)
    i = min(int(u), VSG_POINTS - 2)
    j = min(int(w), VSD_POINTS - 2)
    fu = u - i
    fw = w - j
    return ((1 - fu) * (1 - fw) * table[i, j] + fu * (1 - fw) * table[i + 1, j]
            + (1 - fu) * fw * table[i, j + 1] + fu * fw * table[i + 1, j + 1])


def gate_for_current(table, vin, vout, current):
    """Gate voltage at which the pass device carries the current, by bisection."""
    low, high = 0.0, (VSG_POINTS - 1) * VSG_STEP
    if pass_current(table, high, vin - vout) < current:
        raise FitError(f"pass device cannot carry {current:g} A at vout {vout} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if pass_current(table, middle, vin - vout) < current:
            low = middle
        else:
            high = middle
    return vin - 0.5 * (low + high)


# trim divider

def fit_trim_ratios(rows):
    """Divider ratio fb / vout of each trim code from a vout sweep.

    rows holds vout, then fb at codes 0 to 15. Each ratio is the least-squares
    slope through the origin, and the codes must raise vout in steps within
    TRIM_STEP_RANGE, code 8 near a half.
    """
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != TRIM_CODES + 1:
        raise FitError(f"trim sweep: expected vout and {TRIM_CODES} fb columns")
    if rows.shape[0] < 3:
        raise FitError("trim sweep: fewer than three vout points")
    if not np.all(np.isfinite(rows)):
        raise FitError("trim sweep: value not finite")
    vout = rows[:, 0]
    fb = rows[:, 1:]
    if np.min(vout) <= 0.0 or np.ptp(vout) < 0.05:
        raise FitError("trim sweep: vout does not span 50 mV above ground")

    ratios = fb.T @ vout / float(vout @ vout)
    if not 0.45 < ratios[NOMINAL_CODE] < 0.55:
        raise FitError(f"trim sweep: code {NOMINAL_CODE} ratio {ratios[NOMINAL_CODE]:.4f}, not near a half")
    steps = ratios[:-1] / ratios[1:] - 1.0
    for code, step in enumerate(steps):
        if not TRIM_STEP_RANGE[0] <= step <= TRIM_STEP_RANGE[1]:
            raise FitError(f"trim sweep: code {code} to {code + 1} moves vout {100 * step:.3f}%")

    # a code that changes within the sweep leaves a residual of up to a step
    residual = np.max(np.abs(fb - np.outer(vout, ratios)) / np.outer(vout, ratios))
    if residual > 0.1 * TRIM_STEP_RANGE[0]:
        raise FitError(f"trim sweep: fb departs {100 * residual:.3f}% from a fixed ratio")
    return [float(ratio) for ratio in ratios]


# error amplifier

def ea_static(x, gate, tail, gm, rout, rest_gate, down_gain, down_limit, up_gain, up_limit, up_ceiling):
    """Current into the gate node, as in the model."""
    side_a = 0.5 * tail * (1.0 + np.tanh(np.asarray(x) * gm / tail))
    side_b = tail - side_a
    down = np.clip(down_gain * (side_b / SPLIT - side_a), 0.0, down_limit)
    up = np.minimum(np.clip(up_gain * (side_a / SPLIT - side_b), 0.0, up_limit), up_ceiling)
    return side_a - side_b + up - down - (gate - rest_gate) / rout


def fit_line(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def fit_boost(drive, boost):
    """Gain and limit of a slew boost from its drive (the excess current) and measured boost."""
    limit = float(np.max(boost))
    if limit <= 0.0:
        raise FitError("slew boost never turns on")
    linear = (drive > 0.0) & (boost > 0.05 * limit) & (boost < 0.7 * limit)
    if np.count_nonzero(linear) < 2:
        raise FitError("slew boost: too few points between onset and limit")
    gain = float(np.sum(drive[linear] * boost[linear]) / np.sum(drive[linear] ** 2))
    return gain, limit


def fit_ea(x, current_light, current_heavy, gate_light, gate_heavy, gate_sweep, current_sweep, pass_light):
    """Error amplifier parameters from its DC sweeps.

    x is fb minus vref for the two transfer sweeps, taken with the gate held at
    gate_light and gate_heavy; gate_sweep and current_sweep give the output
    resistance at balance; pass_light is the pass current at gate_light, which
    sets the up boost's replica limit there.
    """
    x = np.asarray(x, float)
    slope, intercept = fit_line(gate_sweep, current_sweep)
    if slope >= 0.0:
        raise FitError("error amplifier: output current rises with the gate voltage")
    rout = -1.0 / slope
    rest_gate = -intercept / slope

    # transfer without the output resistance term
    heavy = np.asarray(current_heavy) + (gate_heavy - rest_gate) / rout
    light = np.asarray(current_light) + (gate_light - rest_gate) / rout
    near = np.abs(x) <= 0.0031
    if np.count_nonzero(near) < 3:
        raise FitError("error amplifier: too few points near balance")
    gm = fit_line(x[near], heavy[near])[0]
    if gm <= 0.0:
        raise FitError("error amplifier: the gate current falls as fb rises")

    best = None
    for tail in np.geomspace(0.2e-6, 20e-6, 161):
        side_a = 0.5 * tail * (1.0 + np.tanh(x * gm / tail))
        side_b = tail - side_a
        linear = side_a - side_b
        quiet = np.abs(linear) < 0.55 * tail
        if np.count_nonzero(quiet) < 5:
            continue
        error = float(np.mean((heavy[quiet] - linear[quiet]) ** 2))
        if best is None or error < best[0]:
            best = (error, tail)
    if best is None:
        raise FitError("error amplifier: no tail current fits")
    tail = best[1]
    side_a = 0.5 * tail * (1.0 + np.tanh(x * gm / tail))
    side_b = tail - side_a
    linear = side_a - side_b

    down_gain, down_limit = fit_boost(side_b / SPLIT - side_a, np.clip(linear - heavy, 0.0, None))
    up_gain, up_limit = fit_boost(side_a / SPLIT - side_b, np.clip(heavy - linear, 0.0, None))

    # up boost at light load, where the replica limits it
    light_plateau = float(np.max(light - linear))
    if light_plateau <= 0.0:
        raise FitError("error amplifier: no up boost at the light-load gate voltage")
    up_replica = pass_light / light_plateau if light_plateau < 0.9 * up_limit else pass_light / up_limit
    return {
        "ea_tail": tail, "ea_gm": gm, "ea_rout": rout, "ea_rest_gate": rest_gate,
        "ea_down_gain": down_gain, "ea_down_limit": down_limit,
        "ea_up_gain": up_gain, "ea_up_limit": up_limit, "ea_up_replica": up_replica,
    }


# fast detector amplifier

def resample(rows, step):
    """Rows with time in column 0 onto a uniform grid."""
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0.0):
        raise FitError("time does not rise")
    grid = np.arange(time[0], time[-1], step)
    return np.column_stack([grid] + [np.interp(grid, time, rows[:, k]) for k in range(1, rows.shape[1])])


def fit_highpass(step, vout, sense):
    """Coupling and time constant of the sense node, s[n] = s[n-1] exp(-dt/tau) + c dvout[n]."""
    deviation = sense - sense[0]
    change = np.diff(deviation)
    columns = np.column_stack([np.diff(vout), -deviation[:-1]])
    (coupling, decay), *_ = np.linalg.lstsq(columns, change, rcond=None)
    if not 0.0 < decay < 1.0 or coupling <= 0.0:
        raise FitError(f"sense node: coupling {coupling:g} and decay {decay:g} per step make no high-pass")
    return float(coupling), float(-step / math.log(1.0 - decay))


def lowpass(step, target, pole, restart=None):
    """First-order lag in the model's form, along axis 0; target may carry trailing candidate axes.

    restart marks samples where the lag starts again from zero, after a gap
    in which the target was zero for long enough to empty it.
    """
    factor = np.exp(-step / np.asarray(pole))
    zero = np.zeros(target.shape[1:])
    state = zero
    out = np.empty_like(target)
    for n in range(target.shape[0]):
        if restart is not None and restart[n]:
            state = zero
        state = target[n] + (state - target[n]) * factor
        out[n] = state
    return out


def active_samples(signal, step, tail):
    """Samples where the signal is positive, each stretch extended by the tail; and where stretches start."""
    keep = signal > 0.0
    extend = int(round(tail / step))
    stretched = keep.copy()
    for shift in range(1, extend + 1):
        stretched[shift:] |= keep[:-shift]
    index = np.nonzero(stretched)[0]
    restart = np.ones(index.size, bool)
    restart[1:] = np.diff(index) > 1
    return index, restart


def detector_excess(sense, polarity, rest, offset, slope):
    """Detector current above the offset sink, negative inside the dead zone."""
    return rest * np.exp(np.clip(polarity * sense / slope, -40.0, 40.0)) - offset


def mirror_response(step, excess, pole, charge, restart=None):
    """Mirror current from the detector's excess current.

    The mirror input node must take up the charge (its capacitance times the
    diode threshold) before the mirror conducts, and the offset sink drains
    it again inside the dead zone. The mirror pole then lags the current.
    """
    factor = np.exp(-step / np.asarray(pole))
    charge = np.asarray(charge, float)
    shape = np.broadcast(excess[0], charge).shape
    zero = np.zeros(shape)
    stored = zero
    state = zero
    out = np.empty((excess.shape[0],) + shape)
    for n in range(excess.shape[0]):
        if restart is not None and restart[n]:
            stored = zero
            state = zero
        stored = np.clip(stored + excess[n] * step, 0.0, charge)
        target = np.where(stored >= charge, np.maximum(excess[n], 0.0), 0.0)
        state = target + (state - target) * factor
        out[n] = state
    return out


def _detector_search(step, sense, output, polarity, rest, slopes, ratios, poles, charges, restart):
    """Grid search over slope, offset ratio, pole and turn-on charge, with the gain from least squares."""
    best = None
    slope_grid, ratio_grid = np.meshgrid(slopes, ratios, indexing="ij")
    excess = detector_excess(sense[:, None, None], polarity, rest, ratio_grid * rest, slope_grid)
    energy = float(np.sum(output ** 2))
    for pole in poles:
        for charge in charges:
            mirror = mirror_response(step, excess, pole, charge, restart)
            cross = np.einsum("n,nij->ij", output, mirror)
            power = np.einsum("nij,nij->ij", mirror, mirror)
            with np.errstate(divide="ignore", invalid="ignore"):
                gain = np.where(power > 0.0, cross / power, 0.0)
            residual = np.where(power > 0.0, energy - cross * gain, energy)
            index = np.unravel_index(np.argmin(residual), residual.shape)
            if best is None or residual[index] < best[0]:
                best = (float(residual[index]), float(slope_grid[index]), float(ratio_grid[index]), float(pole),
                        float(charge), float(gain[index]))
    return best


def _around(grid, value, points):
    index = int(np.argmin(np.abs(np.asarray(grid) - value)))
    low = grid[max(index - 1, 0)]
    high = grid[min(index + 1, len(grid) - 1)]
    return np.linspace(low, high, points)


def fit_detector(step, sense, output, polarity, rest):
    """Slope, offset, mirror pole and gain of one detector and one of its mirror outputs.

    sense is the sense node's deviation from rest, output the mirror output
    current (positive), polarity -1 for the dip side (a pMOS detector, on as
    its gate falls) and +1 for the rise side.
    """
    if np.count_nonzero(output > 0.05 * np.max(output)) < 5:
        raise FitError("detector output never rises")
    slopes = np.geomspace(0.012, 0.2, 29)
    ratios = np.linspace(1.05, 3.0, 40)
    poles = np.geomspace(0.2e-9, 40e-9, 13)

    # below the loosest dead zone every candidate's target is zero
    threshold = slopes[-1] * math.log(ratios[0])
    index, restart = active_samples(polarity * sense - threshold, step, 200e-9)
    if index.size < 5:
        raise FitError("detector sense node never leaves the dead zone")
    sense, output = sense[index], output[index]

    error, slope, ratio, pole, charge, gain = _detector_search(
        step, sense, output, polarity, rest, slopes, ratios[::4], poles, [0.0], restart)
    charges = np.concatenate([[0.0], np.geomspace(10e-15, 400e-15, 9)])
    error, slope, ratio, pole, charge, gain = _detector_search(
        step, sense, output, polarity, rest, _around(slopes, slope, 7), _around(ratios, ratio, 7),
        np.geomspace(pole / 2.0, pole * 2.0, 5), charges, restart)
    error, slope, ratio, pole, charge, gain = _detector_search(
        step, sense, output, polarity, rest, _around(slopes, slope, 7), _around(ratios, ratio, 7),
        np.geomspace(pole / 1.3, pole * 1.3, 5), _around(charges, charge, 5), restart)
    if gain <= 0.0:
        raise FitError("detector gain is not positive")
    relative = math.sqrt(error / float(np.sum(output ** 2)))
    return {"slope": slope, "offset": ratio * rest, "pole": pole, "charge": charge, "gain": gain,
            "misfit": relative}


def fit_output_pole(step, mirror, output):
    """Gain and extra pole of a second mirror output driven by the first mirror's current."""
    index, restart = active_samples(mirror, step, 200e-9)
    if index.size < 5:
        raise FitError("mirror current is zero throughout")
    mirror, output = mirror[index], output[index]
    best = None
    energy = float(np.sum(output ** 2))
    for pole in np.geomspace(0.1e-9, 40e-9, 41):
        lagged = lowpass(step, mirror, pole, restart)
        power = float(np.sum(lagged ** 2))
        if power <= 0.0:
            continue
        cross = float(np.sum(lagged * output))
        residual = energy - cross ** 2 / power
        if best is None or residual < best[0]:
            best = (residual, cross / power, float(pole))
    if best is None or best[1] <= 0.0:
        raise FitError("mirror output never follows the detector")
    return best[1], best[2]


def fit_replica(drive, ceiling, output):
    """Replica ratio that limits a pull-up, output = min(drive, ceiling / ratio)."""
    best = None
    for ratio in np.geomspace(2.0, 500.0, 400):
        error = float(np.sum((np.minimum(drive, ceiling / ratio) - output) ** 2))
        if best is None or error < best[0]:
            best = (error, float(ratio))
    return best[1]


# parameter file

def write_parameters(path, values, table):
    with open(path, "w") as handle:
        for name in sorted(values):
            value = values[name]
            if not math.isfinite(value):
                raise FitError(f"{name} is not finite")
            handle.write(f"{name} {value:.9g}\n")
        for i in range(VSG_POINTS):
            for j in range(VSD_POINTS):
                handle.write(f"pass_id_{i}_{j} {table[i, j]:.9g}\n")
