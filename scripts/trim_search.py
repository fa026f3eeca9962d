#!/usr/bin/env python3
"""Trim bench of colza-rail: one mismatch sample at one corner.

At 27 C it sets each of the 16 codes and sweeps vref over 0.585, 0.6 and
0.615 V under 20 mA, and picks for each vref the code that brings vout
nearest 1.2 V (the deck picks it, and the script picks it again from the
printed points and requires the same code). It then holds those codes
at -40 and 85 C. The corner sets
the process and the input voltage. One ngspice run does it all, so the
sample's mismatch stays the same throughout. It prints as 'name = number':

  step_pct           each of the 15 code steps at vref 0.6 V, 27 C, in % of the lower code's output
  range_low_pct      code 0 below code 8, in % of code 8's output
  range_high_pct     code 15 above code 8, in % of code 8's output
  untrimmed_error_pct  code 8's error from 1.2 V at vref 0.6 V, 27 C
  trimmed_error_pct  error from 1.2 V with the chosen code, each vref at -40, 27 and 85 C
  code_vref_585, code_vref_600, code_vref_615  the chosen codes

and one progress line for the sample.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import ngspice_log

ROOT = Path(__file__).resolve().parent.parent

CODES = range(16)
NOMINAL_CODE = 8
VREFS = (0.585, 0.6, 0.615)
SEARCH_TEMP = 27
HOLD_TEMPS = (-40, 85)
TARGET = 1.2
LOAD = 20e-3

# the operating point is judged before any figure: the detector bias alive and vout within 10%
BIAS_ALIVE = 0.3
REGULATED = 0.12

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
POINT = re.compile(rf"^trim point code {NUMBER} temp (-?\d+) vref {NUMBER} vout {NUMBER} ibias {NUMBER}\s*$")


class BenchError(Exception):
    pass


def deck(header, netlist, vdig):
    """The whole search as one deck: every code at 27 C, then the chosen codes at the hold temperatures."""
    lines = [
        "colza-rail trim search, one sample",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'colza_ldo.sp'}",
        "vin vin 0 {vdd}",
        "ven en 0 {vdig}",
        f".include {ROOT / 'benches' / 'pins.sp'}",
        "* load range 0, trim bits driven one by one",
        "vrange range 0 0",
    ]
    # The swept source steps through the codes in Gray order, so that one
    # level shifter a step changes state and each point starts from a
    # neighbour; each bit is set from it as the tester would set it.
    def binary_bit(bit):
        return f"(floor((v(step) + 0.5) / {2 ** bit}) - 2 * floor((v(step) + 0.5) / {2 ** (bit + 1)}))"

    lines += ["vstep step 0 0"]
    for bit in range(4):
        low, high = binary_bit(bit), binary_bit(bit + 1)
        lines.append(f"bgray{bit} gray{bit} 0 v = {low} + {high} - 2 * {low} * {high}")
        lines.append(f"btrim{bit} trim{bit} 0 v = {vdig:.4f} * v(gray{bit})")
    lines.append("bcode code 0 v = v(gray0) + 2 * v(gray1) + 4 * v(gray2) + 8 * v(gray3)")
    lines += [
        "xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi "
        "uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo",
        f"iload vout 0 {LOAD:g}",
        ".control",
        "set num_threads=1",
    ]
    # every code at 27 C, vref inner: point index = step * 3 + vref index
    lines += [f"option temp={SEARCH_TEMP}",
              f"dc vref {VREFS[0]} {VREFS[-1] + 0.001:.4f} {VREFS[1] - VREFS[0]:.4f} vstep 0 15 1",
              "let vout_points = v(vout)", "let ibias_points = v(xdut.ibias)",
              "let code_points = v(code)", "let vref_points = v(vref_src)",
              "let index = 0",
              "while index < length(vout_points)",
              "  let code_now = code_points[index]",
              "  let vref_now = vref_points[index]",
              "  let vout_now = vout_points[index]",
              "  let ibias_now = ibias_points[index]",
              f'  echo "trim point code $&code_now temp {SEARCH_TEMP} vref $&vref_now vout $&vout_now ibias $&ibias_now"',
              "  let index = index + 1",
              "end"]

    # for each vref the code nearest 1.2 V, of two equally near the lower
    for position, vref in enumerate(VREFS):
        lines += ["let best_step = -1", "let best_code = 99", "let best_error = 1e9", "let step_now = 0",
                  "while step_now lt 16",
                  f"  let index = step_now * {len(VREFS)} + {position}",
                  f"  let error_now = abs(vout_points[index] - {TARGET})",
                  "  let code_now = code_points[index]",
                  "  if error_now lt best_error or (error_now eq best_error and code_now lt best_code)",
                  "    let best_error = error_now",
                  "    let best_code = code_now",
                  "    let best_step = step_now",
                  "  end",
                  "  let step_now = step_now + 1",
                  "end",
                  f"set hold_step_{position} = $&best_step"]

    # the chosen codes held at -40 and 85 C; each op makes a new plot, so the steps are kept as variables
    for temp in HOLD_TEMPS:
        lines.append(f"option temp={temp}")
        for position, vref in enumerate(VREFS):
            lines += [f"alter vref dc = {vref}", f"alter vstep dc = $hold_step_{position}", "op",
                      "let code_now = v(code)", "let vout_now = v(vout)", "let ibias_now = v(xdut.ibias)",
                      f'echo "trim point code $&code_now temp {temp} vref {vref} vout $&vout_now ibias $&ibias_now"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    """{(code, temp, vref): (vout, ibias)} from the deck's point lines; every point must be there once."""
    points = {}
    for line in text.splitlines():
        if not line.startswith("trim point"):
            continue
        match = POINT.match(line)
        if not match:
            raise BenchError(f"unreadable point line: {line.strip()}")
        code, vref = float(match[1]), float(match[3])
        if abs(code - round(code)) > 1e-6 or min(abs(vref - value) for value in VREFS) > 1e-6:
            raise BenchError(f"point off the grid: {line.strip()}")
        key = (round(code), int(match[2]), min(VREFS, key=lambda value: abs(vref - value)))
        if key in points:
            raise BenchError(f"point code {key[0]} temp {key[1]} vref {key[2]} printed twice")
        points[key] = (float(match[4]), float(match[5]))
    for code in CODES:
        for vref in VREFS:
            if (code, SEARCH_TEMP, vref) not in points:
                raise BenchError(f"no point for code {code} at {SEARCH_TEMP} C, vref {vref} V")
    for temp in HOLD_TEMPS:
        for vref in VREFS:
            held = [code for code in CODES if (code, temp, vref) in points]
            if len(held) != 1:
                raise BenchError(f"{len(held)} held codes at {temp} C, vref {vref} V, not one")
    return points


def alive(points):
    """The points where the regulator is not alive, as text; empty when all are."""
    dead = []
    for (code, temp, vref), (vout, ibias) in sorted(points.items()):
        if ibias < BIAS_ALIVE or abs(vout - TARGET) > REGULATED:
            dead.append(f"code {code} at {temp} C, vref {vref} V: vout {vout:.4f} V, bias {ibias:.3f} V")
    return dead


def figures(points):
    """The bench's figures from a complete set of points, as (name, value) pairs in print order."""
    out = []
    nominal = [points[(code, SEARCH_TEMP, 0.6)][0] for code in CODES]
    for code in CODES[:-1]:
        out.append(("step_pct", 100.0 * (nominal[code + 1] - nominal[code]) / nominal[code]))
    out.append(("range_low_pct", 100.0 * (nominal[NOMINAL_CODE] - nominal[0]) / nominal[NOMINAL_CODE]))
    out.append(("range_high_pct", 100.0 * (nominal[15] - nominal[NOMINAL_CODE]) / nominal[NOMINAL_CODE]))
    out.append(("untrimmed_error_pct", 100.0 * abs(nominal[NOMINAL_CODE] - TARGET) / TARGET))
    chosen = {}
    for vref in VREFS:
        # nearest 1.2 V at 27 C; of two equally near, the lower code
        chosen[vref] = min(CODES, key=lambda code: (abs(points[(code, SEARCH_TEMP, vref)][0] - TARGET), code))
    for vref in VREFS:
        for temp in (HOLD_TEMPS[0], SEARCH_TEMP, HOLD_TEMPS[1]):
            if (chosen[vref], temp, vref) not in points:
                raise BenchError(f"code {chosen[vref]} is nearest 1.2 V at vref {vref} V, but another was held at {temp} C")
            vout = points[(chosen[vref], temp, vref)][0]
            out.append(("trimmed_error_pct", 100.0 * abs(vout - TARGET) / TARGET))
    for vref in VREFS:
        out.append((f"code_vref_{round(vref * 1000):03d}", float(chosen[vref])))
    return out


def progress(corner, seed, pairs):
    codes = " ".join(str(int(value)) for name, value in pairs if name.startswith("code_vref_"))
    worst = max(value for name, value in pairs if name == "trimmed_error_pct")
    sample = f"sample {seed}" if seed not in ("", "0") else "nominal"
    return (f"trim progress: corner {corner} {sample}: codes {codes} at vref "
            f"{' '.join(f'{vref:g}' for vref in VREFS)} V, worst trimmed error {worst:.3f}%")


def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDIG"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDIG"]))
    (folder / "trim.sp").write_text(text)
    log = folder / "trim.log"
    with open(log, "w") as handle:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "trim.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    reason = ngspice_log.failure(output, result.returncode)
    if reason:
        raise BenchError(f"trim deck failed ({reason}), see {log}")
    points = parse(output)
    dead = alive(points)
    if dead:
        print(f"no figure: regulator not alive at {len(dead)} points, first {dead[0]}")
        return 0
    pairs = figures(points)
    for name, value in pairs:
        print(f"{name} = {value:.5g}")
    print(progress(os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED", "0"), pairs))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
