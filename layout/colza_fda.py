import os
import sys

# usage: klayout -zz -r layout/colza_fda.py -rd out=build/gds/colza_fda.gds
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import *  # noqa: E402,F403

top = start("colza_fda")


# the left trunks link the channels where the dip path runs
LEFT_SLOTS = 14
TRUNK_LEFT = 1.0
ROW_LEFT = TRUNK_LEFT + LEFT_SLOTS * TRACK_PITCH + 1.5


def substrate_strip(row, y):
    right = row.x + 2.5
    pcell("ptap1", {"w": f"{right - ROW_LEFT + 0.5:g}u", "l": "1u"}, ROW_LEFT - 0.5, y)
    stub(row.name, "vss", right - 0.5, y + 0.5)
    return right


# nMOS: bias copies, detector and offset interdigitated about the diode, then the overshoot clamp and the release sink
STRIP1_Y = 1.8
n1 = Row("n1", "n", 4.0, x=ROW_LEFT)
nmos_units = {
    "dummy": (10, 1, 1, "vss", "vss", "vss"),
    "offset": (20, 1, 2, "d18", "ibias", "vss"),
    "detector": (20, 1, 2, "d21", "sn", "vss"),
    "diode": (10, 1, 1, "ibias", "ibias", "vss"),
    "copy": (10, 1, 1, "bp", "ibias", "vss"),
    "dip_copy": (10, 1, 1, "bd", "ibias", "vss"),
    "arm": (20, 1, 2, "disarm", "ibias", "vss"),
}
n1.units(["dummy", "detector", "copy", "dip_copy", "diode", "offset", "offset", "offset", "diode", "dip_copy", "copy",
          "detector", "dummy"], nmos_units)
n1.group(gap=0.6)
n1.units(["arm", "arm", "arm"], nmos_units)
n1.place(1, 0.45, 1, "sn", "disarm", "vss")
n1.place(2, 1, 1, "dsnk", "dsnk", "vss")
n1.place(16, 1, 2, "inject", "dsnk", "vss")
N1_RIGHT = substrate_strip(n1, STRIP1_Y)
N1_TOP = n1.y + 10.65

# nMOS: d18 clamp and mirror beside the floor's bottom diode, floor follower inside its diode, rail shunt
# the devices on d18 sit at the left end of their rows, near the trunk, because the wiring
# on d18 slows the dip path more than on any other net
STRIP2_Y = 22.6
n2 = Row("n2", "n", STRIP2_Y + 2.2, x=ROW_LEFT)
n2.place(1, 0.45, 1, "d18", "en_low", "vss")
n2.place(1, 0.45, 1, "d18", "d18", "vss")
n2.place(20, 0.45, 4, "gate", "d18", "vss")
n2.place(2, 0.45, 1, "dinj", "d18", "vss")
n2.place(100, 0.45, 10, "floor_mid", "floor_mid", "vss")
n2.group(gap=0.6)
n2.place(60, 1, 6, "floor_gate", "floor_gate", "floor_mid")
n2.place(2, 1, 1, "vin", "floor_gate", "d18")
n2.place(60, 1, 6, "floor_gate", "floor_gate", "floor_mid")
n2.group(gap=0.6)
n2.place(20, 1, 2, "rail_ref", "rail_ref", "vss")
n2.place(2, 1, 1, "shunt_gate", "shunt_gate", "vss")
n2.place(40, 1, 4, "vrail", "shunt_gate", "vss")
n2.group(gap=0.6)
n2.place(1, 0.45, 1, "vin", "disarm", "sp")
n2.place(0.5, 0.45, 1, "en_low", "en_hv", "vss")
N2_RIGHT = substrate_strip(n2, STRIP2_Y)
N2_TOP = n2.y + 10.65

# pMOS on the rail in a well of its own: dip detector with its diode, then the rail sense
p1 = Row("p1", "p", N2_TOP + 10.6, x=ROW_LEFT)
rail_units = {
    "dummy": (10, 1, 1, "vrail", "vrail", "vrail"),
    "detector": (20, 1, 2, "d18", "sp", "vrail"),
    "diode": (20, 1, 2, "bd", "bd", "vrail"),
}
p1.units(["dummy", "detector", "diode", "detector", "detector", "diode", "detector", "dummy"], rail_units)
p1.place(20, 1, 2, "shunt_gate", "rail_ref", "vrail")
p1.tap("vrail")

# pMOS in the vin well: injection mirror with the rail refill, en inverter, reverse path
p1.group(gap=3.5)
p1.place(4, 0.45, 1, "dinj", "dinj", "vin")
p1.place(40, 0.45, 4, "inject", "dinj", "vin")
p1.place(2, 0.45, 1, "vrail", "dinj", "vin")
p1.place(1, 0.45, 1, "en_low", "en_hv", "vin")
p1.place(2, 1, 1, "d21", "d21", "vin")
p1.place(20, 1, 2, "gate", "d21", "rise_limit")
p1.place(60, 0.45, 6, "rise_limit", "gate", "vin")
p1.place(2, 1, 1, "dsnk", "d21", "vin")
p1.place(0.5, 20, 1, "disarm", "vss", "vin")
P1_TOP = p1.tap("vin")

# pMOS in the vin well: the bias diode among its copies, rail feed split to both ends
p2 = Row("p2", "p", P1_TOP + 11.8, x=ROW_LEFT)
pmos_units = {
    "dummy": (10, 1, 1, "vin", "vin", "vin"),
    "feed": (160, 1, 16, "vrail", "bp", "vin"),
    "offset": (20, 1, 2, "d21", "bp", "vin"),
    "diode": (20, 1, 2, "bp", "bp", "vin"),
    "rail_ref": (20, 1, 2, "rail_ref", "bp", "vin"),
    "floor": (20, 1, 2, "floor_gate", "bp", "vin"),
}
p2.units(["dummy", "feed", "offset", "rail_ref", "offset", "floor", "diode", "offset", "offset", "diode", "floor",
          "offset", "rail_ref", "offset", "feed", "dummy"], pmos_units)
P2_TOP = p2.tap("vin")
RAIL_TAB_X = next(x for net, x, _ in channel_stubs["p2"] if net == "vrail")

DEVICE_RIGHT = max(p1.x, p2.x) + 1.0
for left, bottom, right, top_edge in [(ROW_LEFT - 0.8, STRIP1_Y - 0.6, N1_RIGHT + 1.0, N1_TOP + 0.5),
                                      (ROW_LEFT - 0.8, STRIP2_Y - 0.6, N2_RIGHT + 1.0, N2_TOP + 0.5),
                                      (ROW_LEFT - 0.8, p1.y - 1.6, DEVICE_RIGHT, P2_TOP + 0.5)]:
    box(TGO, left, bottom, right, top_edge)

# bias resistors beside the nMOS rows, both ends at the bottom reach up to the first channel
# LVS counts 1.18 um for each of the 13 bends, so a segment is (l - 15.34 um) / 14
RES_Y = n1.y
RES_W = 9.54
rbp_x = max(N1_RIGHT, N2_RIGHT) + 3.0
rbn_x = rbp_x + RES_W + 1.6
for x, length, (first, second) in [(rbp_x, 22.69, ("sp", "bd")), (rbn_x, 34.62, ("sn", "ibias"))]:
    pcell("rhigh", {"w": "0.5u", "l": f"{length:g}u", "b": "13"}, x, RES_Y)
    stub("n1", first, x + 0.25, RES_Y - 0.28)
    stub("n1", second, x + 9.09, RES_Y - 0.35)

# capacitors over the devices: the rail's on the left, cr under cf on the right
PLATE = 0.6
RAIL_SIDE = 73.0
RAIL_X, RAIL_Y = 1.2, 1.2
CF_SIDE, CR_SIDE = 44.7, 36.5
COLUMN_X = RAIL_X + RAIL_SIDE + 4.5
CR_Y = 1.2
CF_Y = CR_Y + CR_SIDE + 4.6
pcell("cmim", {"w": f"{RAIL_SIDE:g}u", "l": f"{RAIL_SIDE:g}u"}, RAIL_X, RAIL_Y)
pcell("cmim", {"w": f"{CR_SIDE:g}u", "l": f"{CR_SIDE:g}u"}, COLUMN_X, CR_Y)
pcell("cmim", {"w": f"{CF_SIDE:g}u", "l": f"{CF_SIDE:g}u"}, COLUMN_X, CF_Y)


def top_plate_tab(row, net, x, y, plate_edge):
    box(TOPMETAL1, x - 0.82, min(y - 0.82, plate_edge), x + 0.82, max(y + 0.82, plate_edge))
    square(TOPVIA1, x, y, 0.42)
    square(METAL5, x, y, 0.8)
    square(VIA4, x, y, 0.19)
    stub(row, net, x, y, bottom=4)


# top plates: cr and cf into the gap between them, the rail's above its plate
gap_y = CR_Y + CR_SIDE + 2.3
top_plate_tab("n2", "sn", COLUMN_X + 2.0, gap_y - 0.6, CR_Y + CR_SIDE - 1.0)
top_plate_tab("n2", "sp", COLUMN_X + 6.0, gap_y + 0.6, CF_Y + 1.0)
top_plate_tab("p2", "vrail", RAIL_TAB_X, P2_TOP + 4.7, RAIL_Y + RAIL_SIDE - 1.0)

# rail's bottom plate down to vss in the first channel, over the first dummy's gate stub
VSS_DROP = (ROW_LEFT + GAP - 0.55, STRIP2_Y - 0.5)
stub("n1", "vss", *VSS_DROP, bottom=4)
square(VIA4, *VSS_DROP, 0.19)

# bottom plates of cf and cr joined on vout
JOIN_X = COLUMN_X + CR_SIDE - 2.0
box(METAL5, JOIN_X - 1.0, CR_Y + CR_SIDE, JOIN_X + 1.0, CF_Y)

# channels above each row: one Metal3 track a net, Metal4 stubs to the terminals
channel_bottom = {"n1": N1_TOP + 0.5, "n2": N2_TOP + 0.5, "p1": P1_TOP + 0.5, "p2": P2_TOP + 0.5}
channel_top = {"n1": STRIP2_Y - 0.2, "n2": p1.y - 1.0, "p1": p2.y - 1.0, "p2": P2_TOP + 5.5}
tracks = {}
for row, stubs in channel_stubs.items():
    # nets reached from above take the upper tracks, so their stubs cross few others, and d18 the lowest
    nets = list(dict.fromkeys(net for net, _, _ in stubs))
    nets.sort(key=lambda net: (any(y > channel_top[row] - 1.0 for name, _, y in stubs if name == net), net != "d18"))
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

# nets in several channels get a Metal4 trunk, on the side where most of their stubs sit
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

# vout stack beyond the right trunks
vout_x = max(COLUMN_X + CF_SIDE + PLATE, max(trunk_x.values()) + 1.0) + 1.0
vout_y = gap_y
box(METAL5, JOIN_X - 1.0, vout_y - 0.4, vout_x + 0.2, vout_y + 0.4)
stack(vout_x, vout_y, 1, 5, "vout")

# port labels on Metal1
for net in ["vin", "vss", "vout", "inject", "gate", "ibias", "en_hv"]:
    x, y = first_m1[net]
    top.shapes(layout.layer(*LABEL)).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

layout.write(out)
