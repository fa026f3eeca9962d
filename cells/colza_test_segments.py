#!/usr/bin/env python3
"""Types out the five fire level shifters and the five sink segments of
cells/colza_test.sp, which repeat one written group each.

usage: colza_test_segments.py shifters|segments
"""
import sys

SEGMENTS = 5


def shifter(k):
    n = f"fire{k}"
    return [
        f"x{n}_dig_p {n}_dig_n {n} vdig vdig sg13_hv_pmos w=1u l=0.5u ; logic inverter, small input load",
        f"x{n}_dig_n {n}_dig_n {n} vss vss sg13_hv_nmos w=0.5u l=0.5u ; logic inverter, small input load",
        f"x{n}_shift_pull_a {n}_shift_n {n} vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up",
        f"x{n}_shift_pull_b {n}_shift {n}_dig_n vss vss sg13_hv_nmos w=4u l=0.5u ; wide, must win at 1.08 V drive against a 2.0 V pull-up",
        f"x{n}_shift_load_a {n}_shift_n {n}_shift vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up",
        f"x{n}_shift_load_b {n}_shift {n}_shift_n vin vin sg13_hv_pmos w=0.5u l=1u ; narrow and long, weak cross-coupled pull-up",
        f"x{n}_buf_n_p {n}_vin_n {n}_shift vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches",
        f"x{n}_buf_n_n {n}_vin_n {n}_shift vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches",
        f"x{n}_buf_p {n}_vin {n}_shift_n vin vin sg13_hv_pmos w=2u l=0.5u ; logic inverter, drives the segment switches",
        f"x{n}_buf_n {n}_vin {n}_shift_n vss vss sg13_hv_nmos w=1u l=0.5u ; logic inverter, drives the segment switches",
    ]


def segment(k):
    s = f"segment{k}"
    off = f"fire{k}_vin_n"
    note = "four in series are forty times the sense resistor, large for matching"
    lines = [
        f"x{s}_copy {s}_copy ref_out vin vin sg13_hv_pmos w=100u l=2u ng=10 ; half the driver, 112 uA into the segment diode",
        f"x{s}_switch {s}_ref {off} {s}_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; steering switch, about 50 mV at ss and 1.6 V",
        f"x{s}_dump_switch {s}_dump fire{k}_vin {s}_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; equal to the segment switch",
        f"x{s}_dump {s}_dump {s}_dump vss vss sg13_hv_nmos w=24u l=1u ; near the diode's voltage, so the copy's drain barely moves and does not kick ref_out",
        f"x{s}_diode {s}_ref {s}_ref {s}_ref_foot vss sg13_hv_nmos w=24u l=1u ; one segment finger, ratio 1 to 40",
    ]
    nodes = [f"{s}_ref_foot", f"{s}_ref_string1", f"{s}_ref_string2", f"{s}_ref_string3", "vss"]
    for r in range(4):
        lines.append(f"x{s}_ref_resistor{r} {nodes[r]} {nodes[r + 1]} vss rppd w=2u l=1.5u ; {note}")
    lines += [
        f"x{s}_slew_resistor {s}_ref {s}_gate vss rppd w=0.5u l=95u ; 49 kOhm, discharges the gate alone on the fall",
        f"x{s}_rise_switch {s}_rise {off} {s}_ref {s}_ref sg13_hv_pmos w=10u l=0.5u ; closed while the segment fires, well on its source against the body effect at 2.0 V",
        f"x{s}_rise_resistor {s}_rise {s}_gate vss rppd w=0.5u l=125u ; 64 kOhm in parallel on the rise, because the square law shortens the fall's tail",
        f"x{s} vout {s}_gate {s}_source vss sg13_hv_nmos w=960u l=1u ng=40 ; a fifth of the sink, 4.5 mA",
        f"x{s}_sense_resistor {s}_source vss vss rppd w=20u l=1.5u ; about 23 Ohm, 100 mV at full current",
        f"x{s}_off {s}_gate test_en_vin_n vss vss sg13_hv_nmos w=1u l=0.5u ; holds the gate at vss when off",
        f"x{s}_average {s}_source sink_sense vss rppd w=1u l=7.5u ; 2 kOhm, averages the five sense voltages",
    ]
    return lines


def block(kind):
    groups = [shifter(k) if kind == "shifters" else segment(k) for k in range(SEGMENTS)]
    return "\n\n".join("\n".join(group) for group in groups)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("shifters", "segments"):
        sys.exit(__doc__.strip().splitlines()[-1])
    print(block(sys.argv[1]))
