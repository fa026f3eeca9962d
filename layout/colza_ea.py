import os
import sys

# usage: klayout -zz -r layout/colza_ea.py -rd out=build/gds/colza_ea.gds
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F403

top = start("colza_ea")


# bias resistor along the bottom edge, vss end on the right
RES_Y = 0.7
pcell("rppd", {"w": "0.5u", "l": "88u", "b": "0"}, 2.0, RES_Y, rotation=3)
stub("n1", "bias_resistor", 1.72, RES_Y - 0.25)

# substrate strips under the two nMOS rows
STRIP1_Y = 1.8
STRIP2_Y = 17.5
box(METAL1, 89.9, RES_Y - 0.25, 90.4, STRIP1_Y + 0.5)

# nMOS loads and their copies, mirrored about the middle
n1 = Row("n1", "n", 4.0)
n1.skip(2.0)
mirror_units = [("load_a", "load_a"), ("load_b", "load_b"), ("mirror_p", "load_a"),
                ("gate", "load_b"), ("sense_up", "load_b")]
n1.place(7, 7, 1, "vss", "vss", "vss")
for drain, gate in mirror_units:
    n1.place(7, 7, 1, drain, gate, "vss")
n1.place(3.5, 7, 1, "sense_down", "load_b", "vss")
for drain, gate in reversed(mirror_units):
    n1.place(7, 7, 1, drain, gate, "vss")
n1.place(7, 7, 1, "vss", "vss", "vss")
pcell("ptap1", {"w": f"{n1.x:g}u", "l": "1u"}, 1.5, STRIP1_Y)
N1_TOP = n1.y + 7.65

# constant-gm nMOS, slew boost and switches
n2 = Row("n2", "n", 19.7)
n2.place(32, 2, 4, "pbias", "nbias", "bias_resistor")
n2.place(16, 2, 2, "nbias", "nbias", "vss")
n2.place(32, 2, 4, "pbias", "nbias", "bias_resistor")
n2.place(16, 2, 2, "startup", "nbias", "vss")
n2.place(40, 0.5, 4, "gate", "down_diode", "vss")
n2.place(2, 0.5, 1, "down_diode", "down_diode", "vss")
n2.place(15, 1, 3, "up_diode", "sense_up", "vss")
n2.place(1, 1, 1, "sense_up", "sense_up", "vss")
n2.place(4, 0.5, 1, "en_n", "en", "vss")
n2.place(0.5, 0.45, 1, "en_hv", "en_n", "vss")
n2.place(1, 1, 1, "pbias", "startup", "vss")
n2.place(0.5, 0.45, 1, "en_off", "en_hv", "vss")
n2.place(0.5, 0.45, 1, "startup", "en_off", "vss")
n2.place(0.5, 0.45, 1, "nbias", "en_off", "vss")
n2.place(0.5, 0.45, 1, "soft", "en_off", "vss")
n2.place(0.5, 0.45, 1, "soft_late", "en_off", "vss")
n2.place(0.5, 0.45, 1, "ibias", "en_off", "vss")
pcell("ptap1", {"w": f"{n2.x - 1.5:g}u", "l": "1u"}, 1.5, STRIP2_Y)
n2.group(gap=3.7)
n2.place(0.5, 10, 1, "en_n", "vss", "vin", kind="p")
n2.tap("vin")
N2_TOP = n2.y + 10.65

# input pair in its own well, common centroid with dummies
p1 = Row("p1", "p", 42.0)
p1.group(gap=1.0)
p1.place(48, 1, 4, "load_a", "soft", "tail")
p1.place(12, 1, 1, "tail", "tail", "tail", gap=2.0)
ref, fb = ("load_a", "vref", "tail"), ("load_b", "fb", "tail")
for unit in [ref, fb, fb, ref, ref, fb, fb, ref]:
    p1.place(24, 1, 2, *unit)
p1.place(12, 1, 1, "tail", "tail", "tail")
P1_TOP = p1.tap("tail")

# steering pair
p1.group(gap=2.8)
p1.place(16, 1, 2, "ibias", "vref", "steer")
p1.place(16, 1, 2, "vss", "soft_late", "steer")
p1.tap("steer")

# bias pMOS and its copies
p1.group(gap=2.8)
p1.place(44, 2, 4, "tail", "pbias", "vin")
p1.place(10, 2, 1, "nbias", "pbias", "vin")
p1.place(10, 2, 1, "pbias", "pbias", "vin")
p1.place(10, 2, 1, "pbias", "pbias", "vin")
p1.place(10, 2, 1, "nbias", "pbias", "vin")
p1.place(20, 2, 2, "steer", "pbias", "vin")
p1.place(1, 2, 1, "soft", "pbias", "vin")
p1.place(1, 2, 1, "soft_late", "pbias", "vin")
p1.tap("vin")

# pMOS mirrors and slew boost
p2 = Row("p2", "p", 67.0)
p2.group(gap=1.0)
p2.place(12, 4, 2, "mirror_p", "mirror_p", "vin")
p2.place(12, 4, 2, "gate", "mirror_p", "vin")
p2.place(12, 4, 2, "sense_down", "mirror_p", "vin")
p2.place(3, 4, 1, "sense_up", "mirror_p", "vin")
p2.place(1, 1, 1, "sense_down", "sense_down", "vin")
p2.place(10, 1, 2, "down_diode", "sense_down", "vin")
p2.place(4, 0.5, 1, "up_diode", "up_diode", "vin")
p2.place(100, 0.5, 10, "gate", "up_diode", "up_source")
p2.place(100, 0.45, 10, "up_source", "gate", "vin")
P2_TOP = p2.tap("vin")

# start-up pull-up and enable switches
p3 = Row("p3", "p", 86.0)
p3.group(gap=1.0)
p3.place(0.5, 80, 1, "startup", "en_off", "vin")
p3.place(4, 0.45, 1, "gate", "en_hv", "vin")
p3.place(1, 0.45, 1, "en_hv", "en_n", "vin")
p3.place(1, 0.45, 1, "en_off", "en_hv", "vin")
p3.place(0.5, 0.45, 1, "pbias", "en_hv", "vin")
P3_TOP = p3.tap("vin")

DEVICE_RIGHT = max(n1.x, n2.x, p1.x, p2.x, p3.x) + 1.0
box(TGO, 0.3, STRIP1_Y - 0.6, DEVICE_RIGHT, P3_TOP + 0.5)

# channels above each row: one Metal3 track a net, Metal4 stubs down to the terminals
channel_bottom = {"n1": N1_TOP + 0.5, "n2": N2_TOP + 0.5, "p1": P1_TOP + 0.5, "p2": P2_TOP + 0.5,
                  "p3": P3_TOP + 0.5}
channel_top = {"n1": STRIP2_Y - 0.2, "n2": p1.y - 1.0, "p1": p2.y - 1.0, "p2": p3.y - 1.0, "p3": 100.0}
tracks = {}
for row, stubs in channel_stubs.items():
    for net, _, _ in stubs:
        if (row, net) not in tracks:
            count = sum(1 for key in tracks if key[0] == row)
            tracks[row, net] = channel_bottom[row] + 0.3 + count * TRACK_PITCH
    assert max(y for (r, _), y in tracks.items() if r == row) + 0.2 < channel_top[row], row

channels_of = {}
for row, net in tracks:
    channels_of.setdefault(net, []).append(row)
trunk_nets = ["vss", "soft", "soft_late"]
trunk_nets += sorted(net for net, rows in channels_of.items() if len(rows) > 1 and net not in trunk_nets)
TRUNK_LEFT = DEVICE_RIGHT + 1.5
trunk_x = {net: TRUNK_LEFT + index * TRACK_PITCH for index, net in enumerate(trunk_nets)}
trunk_span = {net: [] for net in trunk_nets}


def via3(x, y):
    square(METAL3, x, y, 0.4)
    square(VIA3, x, y, 0.19)
    square(METAL4, x, y, 0.4)


for (row, net), track_y in tracks.items():
    xs = [x for name, x, _ in channel_stubs[row] if name == net]
    for name, x, y in channel_stubs[row]:
        if name == net:
            box(METAL4, x - 0.15, y, x + 0.15, track_y)
            via3(x, track_y)
    if net in trunk_x:
        xs.append(trunk_x[net])
        via3(trunk_x[net], track_y)
        trunk_span[net].append(track_y)
    box(METAL3, min(xs) - 0.2, track_y - 0.15, max(xs) + 0.2, track_y + 0.15)

# substrate strips to the vss trunk
for strip_y, strip_right in [(STRIP1_Y, n1.x + 1.5), (STRIP2_Y, n2.x)]:
    box(METAL1, strip_right - 1.0, strip_y + 0.3, trunk_x["vss"] + 0.2, strip_y + 0.7)
    stack(trunk_x["vss"], strip_y + 0.5, 1, 4, "vss")
    trunk_span["vss"].append(strip_y + 0.5)

# soft-start capacitors over the devices, top plates brought to their trunks in TopMetal1
for net, side, x, y in [("soft_late", 34.65, DEVICE_RIGHT - 36.0, 3.0), ("soft", 24.5, DEVICE_RIGHT - 25.85, 44.0)]:
    pcell("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)
    plate_right = x + side + 0.6
    box(METAL5, plate_right - 1.0, y + 2.0, trunk_x["vss"] + 0.5, y + 4.0)
    square(VIA4, trunk_x["vss"], y + 3.0, 0.19)
    square(METAL4, trunk_x["vss"], y + 3.0, 0.4)
    trunk_span["vss"].append(y + 3.0)
    tab_y = y + side - 3.0
    box(TOPMETAL1, x + side - 3.0, tab_y - 1.0, trunk_x[net] + 1.0, tab_y + 1.0)
    square(TOPVIA1, trunk_x[net], tab_y, 0.42)
    square(METAL5, trunk_x[net], tab_y, 0.8)
    square(VIA4, trunk_x[net], tab_y, 0.19)
    square(METAL4, trunk_x[net], tab_y, 0.4)
    trunk_span[net].append(tab_y)

for net, ys in trunk_span.items():
    x = trunk_x[net]
    box(METAL4, x - 0.15, min(ys), x + 0.15, max(ys))

# port labels on Metal1
for net in ["vin", "vss", "en", "vref", "fb", "gate", "ibias", "en_hv"]:
    x, y = first_m1[net]
    top.shapes(layout.layer(*LABEL)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

layout.write(out)
