import os
import sys

# usage: klayout -zz -r layout/colza_fda.py -rd out=build/gds/colza_fda.gds
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F403

top = start("colza_fda")


# the left trunks link the two channels where the dip path runs
LEFT_SLOTS = 8
TRUNK_LEFT = 1.0
ROW_LEFT = TRUNK_LEFT + LEFT_SLOTS * TRACK_PITCH + 1.5

# nMOS: dip mirror beside the detector's drain, then detector, offset and bias copies interdigitated
STRIP_Y = 1.8
n1 = Row("n1", "n", 4.0, x=ROW_LEFT)
n1.place(1, 0.45, 1, "d18", "d18", "vss")
n1.place(15, 0.45, 3, "gate", "d18", "vss")
n1.place(2, 0.45, 1, "dinj", "d18", "vss")
n1.group(gap=0.6)
nmos_units = {
    "dummy": (10, 1, 1, "vss", "vss", "vss"),
    "offset": (20, 1, 2, "d18", "ibias", "vss"),
    "detector": (20, 1, 2, "d21", "sn", "vss"),
    "diode": (10, 1, 1, "ibias", "ibias", "vss"),
    "copy": (10, 1, 1, "bp", "ibias", "vss"),
    "arm": (20, 1, 2, "disarm", "ibias", "vss"),
}
n1.units(["dummy", "offset", "detector", "copy", "diode", "offset", "diode", "copy", "detector", "offset",
          "arm", "arm", "arm", "dummy"], nmos_units)
n1.group(gap=0.6)
n1.place(1, 0.45, 1, "sn", "disarm", "vss")
n1.place(2, 1, 1, "dsnk", "dsnk", "vss")
n1.place(4, 1, 1, "inject", "dsnk", "vss")
strip_right = n1.x + 2.5
pcell("ptap1", {"w": f"{strip_right - ROW_LEFT + 0.5:g}u", "l": "1u"}, ROW_LEFT - 0.5, STRIP_Y)
stub("n1", "vss", strip_right - 0.5, STRIP_Y + 0.5)
N1_TOP = n1.y + 10.65

# pMOS: dip detector with its diode, injection mirror, offset source with the diode, reverse path
p1 = Row("p1", "p", 24.0, x=ROW_LEFT)
pmos_units = {
    "dummy": (10, 1, 1, "vin", "vin", "vin"),
    "detector": (20, 1, 2, "d18", "sp", "dip_source"),
    "diode": (10, 1, 1, "bp", "bp", "vin"),
    "offset": (20, 1, 2, "d21", "bp", "vin"),
}
p1.units(["dummy", "detector", "diode", "detector", "detector", "diode", "detector", "dummy"], pmos_units)
p1.place(40, 0.45, 4, "dip_source", "disarm", "vin")
p1.place(4, 0.45, 1, "dinj", "dinj", "vin")
p1.place(40, 0.45, 4, "inject", "dinj", "vin")
p1.units(["dummy", "offset", "offset", "diode", "offset", "offset", "diode", "offset", "offset", "dummy"],
         pmos_units)
p1.place(2, 1, 1, "d21", "d21", "vin")
p1.place(20, 1, 2, "gate", "d21", "rise_limit")
p1.place(60, 0.45, 6, "rise_limit", "gate", "vin")
p1.place(2, 1, 1, "dsnk", "d21", "vin")
p1.place(0.5, 20, 1, "disarm", "vss", "vin")
P1_TOP = p1.tap("vin")

DEVICE_RIGHT = max(strip_right, p1.x) + 1.0
box(TGO, ROW_LEFT - 0.8, STRIP_Y - 0.6, DEVICE_RIGHT, P1_TOP + 0.5)

# coupling capacitors and bias resistors above the pMOS channel, top plates and resistor ends reach down to it
CAP_Y = 49.5
SIDE = 36.5
RES_W = 9.54
rbp_x = ROW_LEFT
cf_x = rbp_x + RES_W + 1.6
cr_x = cf_x + SIDE + 2.0
rbn_x = cr_x + SIDE + 1.6
for x, (first, second) in [(rbp_x, ("sp", "bp")), (rbn_x, ("sn", "ibias"))]:
    pcell("rhigh", {"w": "0.5u", "l": "34.62u", "b": "13"}, x, CAP_Y)
    stub("p1", first, x + 0.25, CAP_Y - 0.28)
    stub("p1", second, x + 9.09, CAP_Y - 0.35)

for x, net in [(cf_x, "sp"), (cr_x, "sn")]:
    pcell("cmim", {"w": f"{SIDE:g}u", "l": f"{SIDE:g}u"}, x, CAP_Y)
    tab_x, tab_y = x + 1.5, CAP_Y - 1.7
    box(TOPMETAL1, tab_x - 1.0, tab_y - 0.9, tab_x + 1.0, CAP_Y + 2.0)
    square(TOPVIA1, tab_x, tab_y, 0.42)
    square(METAL5, tab_x, tab_y, 0.8)
    square(VIA4, tab_x, tab_y, 0.19)
    stub("p1", net, tab_x, tab_y, bottom=4)

# bottom plates joined on vout and brought down to Metal1 for the port
box(METAL5, cf_x + SIDE, CAP_Y + 2.0, cr_x, CAP_Y + SIDE - 2.0)
box(METAL5, cr_x + SIDE - 3.0, CAP_Y + SIDE, cr_x + SIDE - 1.0, CAP_Y + SIDE + 2.0)
stack(cr_x + SIDE - 2.0, CAP_Y + SIDE + 1.5, 1, 5, "vout")

# channels above each row: one Metal3 track a net, Metal4 stubs to the terminals
channel_bottom = {"n1": N1_TOP + 0.5, "p1": P1_TOP + 0.5}
channel_top = {"n1": p1.y - 1.0, "p1": CAP_Y - 2.4}
tracks = {}
for row, stubs in channel_stubs.items():
    # nets reached from above take the upper tracks, so their stubs cross few others
    nets = list(dict.fromkeys(net for net, _, _ in stubs))
    nets.sort(key=lambda net: any(y > channel_top[row] - 1.0 for name, _, y in stubs if name == net))
    for count, net in enumerate(nets):
        tracks[row, net] = channel_bottom[row] + 0.3 + count * TRACK_PITCH
    assert max(y for (r, _), y in tracks.items() if r == row) + 0.2 < channel_top[row], row

# stubs of different nets must not meet on Metal4
for row, stubs in channel_stubs.items():
    spans = [(net, x, sorted((y, tracks[row, net]))) for net, x, y in stubs]
    for index, (net, x, (low, high)) in enumerate(spans):
        for other, other_x, (other_low, other_high) in spans[index + 1:]:
            if net != other and abs(x - other_x) < 0.65 and low < other_high + 0.45 and other_low < high + 0.45:
                raise ValueError(f"{row}: stubs of {net} and {other} meet near x = {x:.2f}")

# nets in both channels get a Metal4 trunk, on the side where most of their stubs sit
channels_of = {}
for row, net in tracks:
    channels_of.setdefault(net, []).append(row)
middle = (ROW_LEFT + DEVICE_RIGHT) / 2
trunk_nets = sorted(net for net, rows in channels_of.items() if len(rows) > 1)
left_nets, right_nets = [], []
for net in trunk_nets:
    xs = [x for stubs in channel_stubs.values() for name, x, _ in stubs if name == net]
    (left_nets if sum(xs) / len(xs) < middle else right_nets).append(net)
assert len(left_nets) <= LEFT_SLOTS, left_nets
trunk_x = {net: TRUNK_LEFT + index * TRACK_PITCH for index, net in enumerate(left_nets)}
trunk_x.update({net: DEVICE_RIGHT + 1.5 + index * TRACK_PITCH for index, net in enumerate(right_nets)})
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

for net, ys in trunk_span.items():
    x = trunk_x[net]
    box(METAL4, x - 0.15, min(ys), x + 0.15, max(ys))

# port labels on Metal1
for net in ["vin", "vss", "vout", "inject", "gate", "ibias"]:
    x, y = first_m1[net]
    top.shapes(layout.layer(*LABEL)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

layout.write(out)
