import pya

# usage: klayout -zz -r layout/colza_fda.py -rd out=build/gds/colza_fda.gds
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("colza_fda")

GATPOLY, CONT, METAL1, NWELL, TGO = (5, 0), (6, 0), (8, 0), (31, 0), (44, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
LABEL = (8, 25)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

GAP = 1.2
TRACK_PITCH = 0.6

first_m1 = {}
channel_stubs = {}


def box(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))
    return cell


def stack(x, y, bottom, top_metal, net):
    # metal pads of 0.4 um keep Metal2 to Metal4 above their minimum area
    for level in range(bottom, top_metal + 1):
        square(METALS[level - 1], x, y, 0.31 if level == 1 else 0.4)
    for level in range(bottom, top_metal):
        square(VIAS[level - 1], x, y, 0.19)
    if bottom == 1:
        first_m1.setdefault(net, (x, y))


def stub(row, net, x, y, bottom=1):
    stack(x, y, bottom, 4, net)
    channel_stubs.setdefault(row, []).append((net, x, y))


def mos(row, kind, x, y, w, l, ng, drain, gate, source):
    finger = w / ng
    pcell("pmosHV" if kind == "p" else "nmosHV", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}, x, y)
    pitch = l + 0.38
    column = [x + 0.15 + k * pitch for k in range(ng + 1)]

    # gate strap below the active, contact left of the device
    box(GATPOLY, x - 0.75, y - 0.66, x + 0.34 + (ng - 1) * pitch + l, y - 0.18)
    square(CONT, x - 0.55, y - 0.42, 0.16)
    stub(row, gate, x - 0.55, y - 0.42)

    # sources strapped in Metal1 above the active
    sources = column[0::2]
    for cx in sources:
        box(METAL1, cx - 0.08, y + finger, cx + 0.08, y + finger + 0.65)
    box(METAL1, sources[0] - 0.08, y + finger + 0.25, sources[-1] + 0.08, y + finger + 0.65)
    stub(row, source, sources[0], y + finger + 0.45)

    # drains strapped in Metal2 across the middle
    drains = column[1::2]
    for cx in drains:
        square(METAL1, cx, y + finger / 2, 0.31)
        square(VIA1, cx, y + finger / 2, 0.19)
    box(METAL2, drains[0] - 0.2, y + finger / 2 - 0.2, drains[-1] + 0.2, y + finger / 2 + 0.2)
    first_m1.setdefault(drain, (drains[0], y + finger / 2))
    stub(row, drain, drains[0], y + finger / 2, bottom=2)
    return x + ng * pitch + 0.3


class Row:
    def __init__(self, name, kind, x, y):
        self.name, self.kind, self.y, self.x = name, kind, y, x
        self.group()

    def group(self, gap=0.0):
        self.x += gap
        self.left, self.tallest = self.x, 0.0

    def place(self, w, l, ng, drain, gate, source, gap=GAP):
        self.tallest = max(self.tallest, w / ng)
        self.x = mos(self.name, self.kind, self.x + gap, self.y, w, l, ng, drain, gate, source)

    def units(self, pattern, devices):
        for key in pattern:
            self.place(*devices[key])

    def tap(self, net):
        # an n+ strip along the top of the group keeps every p+ area within LU.a of a well tie
        strip_y = self.y + self.tallest + 1.2
        right = self.x + 2.5
        pcell("ntap1", {"w": f"{right - self.left - 0.5:g}u", "l": "1u"}, self.left + 0.5, strip_y)
        stub(self.name, net, right - 0.5, strip_y + 0.5)
        box(NWELL, self.left - 0.7, self.y - 1.0, right + 0.7, strip_y + 1.7)
        self.x = right
        return strip_y + 1.2


# the left trunks link the two channels where the dip path runs
LEFT_SLOTS = 8
TRUNK_LEFT = 1.0
ROW_LEFT = TRUNK_LEFT + LEFT_SLOTS * TRACK_PITCH + 1.5

# nMOS: dip mirror beside the detector's drain, then detector, offset and bias copies interdigitated
STRIP_Y = 1.8
n1 = Row("n1", "n", ROW_LEFT, 4.0)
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
p1 = Row("p1", "p", ROW_LEFT, 24.0)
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
