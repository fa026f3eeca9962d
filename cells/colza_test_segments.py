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


# fingers, rise and fall resistor lengths in um, and the reason for each
SIZES = [
    (52, 17, 30,
     "5.8 mA, the first 100 ns of the step are this segment's alone",
     "about 9 kOhm, starts the ramp at least as steep as 40 mA/us at every corner",
     "about 16 kOhm, a quick first drop brings the fall's 90% point early"),
    (32, 67, 417,
     "3.6 mA, fills the ramp between the clock steps",
     "about 36 kOhm, spreads the segment over its clock period",
     "about 215 kOhm, its tail still draws while the last segment drops"),
    (32, 67, 417,
     "3.6 mA, fills the ramp between the clock steps",
     "about 36 kOhm, spreads the segment over its clock period",
     "about 215 kOhm, its tail still draws while the last segment drops"),
    (32, 67, 417,
     "3.6 mA, fills the ramp between the clock steps",
     "about 36 kOhm, spreads the segment over its clock period",
     "about 215 kOhm, its tail still draws while the last segment drops"),
    (52, 21, 42,
     "5.8 mA, the last drop of the fall",
     "about 11 kOhm, ends the rise within 500 ns",
     "about 22 kOhm, the last drop is as steep as the end of the 40 mA/us ramp, which sets the overshoot at light load"),
]


def segment(k):
    s = f"segment{k}"
    off = f"fire{k}_vin_n"
    fingers, rise_length, fall_length, device_note, rise_note, fall_note = SIZES[k]
    note = "four in series are the sense resistor times the finger count, large for matching"
    lines = [
        f"x{s}_copy {s}_copy ref_out vin vin sg13_hv_pmos w=100u l=2u ng=10 ; half the driver, 112 uA into the segment diode",
        f"x{s}_switch {s}_ref {off} {s}_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; steering switch, about 50 mV at ss and 1.6 V",
        f"x{s}_dump_switch {s}_dump fire{k}_vin {s}_copy vin sg13_hv_pmos w=100u l=0.5u ng=4 ; equal to the segment switch",
        f"x{s}_dump {s}_dump {s}_dump vss vss sg13_hv_nmos w=24u l=1u ; near the diode's voltage, so the copy's drain barely moves and does not kick ref_out",
        f"x{s}_diode {s}_ref {s}_ref {s}_ref_foot vss sg13_hv_nmos w=24u l=1u ; one finger of the segment device",
    ]
    nodes = [f"{s}_ref_foot", f"{s}_ref_string1", f"{s}_ref_string2", f"{s}_ref_string3", "vss"]
    for r in range(4):
        lines.append(f"x{s}_ref_resistor{r} {nodes[r]} {nodes[r + 1]} vss rppd w=2u l=1.5u ; {note}")
    lines += [
        f"x{s}_rise_switch {s}_rise {off} {s}_ref {s}_ref sg13_hv_pmos w=10u l=0.5u ; closed while the segment fires, well on its source against the body effect at 2.0 V",
        f"x{s}_rise_resistor {s}_rise {s}_gate vss rppd w=0.5u l={rise_length}u ; {rise_note}",
        f"x{s}_fall_resistor {s}_gate {s}_fall vss rppd w=0.5u l={fall_length}u ; {fall_note}",
        f"x{s}_fall_switch {s}_fall {off} vss vss sg13_hv_nmos w=2u l=0.5u ; closed once fire drops, so the gate's fall has its own resistor",
        f"x{s} vout {s}_gate {s}_source vss sg13_hv_nmos w={24 * fingers}u l=1u ng={fingers} ; {device_note}",
        f"x{s}_sense_resistor {s}_source vss vss rppd w={fingers // 2}u l=1.5u ; 100 mV at full current, a finger's share equal in every segment",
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
