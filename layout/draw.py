import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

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


def start(name):
    """Top cell of the block, where every primitive below draws."""
    global top
    top = layout.create_cell(name)
    return top


class Row:
    def __init__(self, name, kind, y, x=0.0):
        self.name, self.kind, self.y, self.x = name, kind, y, x
        self.group()

    def group(self, gap=0.0):
        self.x += gap
        self.left, self.tallest = self.x, 0.0

    def place(self, w, l, ng, drain, gate, source, gap=GAP, kind=None):
        self.tallest = max(self.tallest, w / ng)
        self.x = mos(self.name, kind or self.kind, self.x + gap, self.y, w, l, ng, drain, gate, source)

    def units(self, pattern, devices):
        for key in pattern:
            self.place(*devices[key])

    def skip(self, distance):
        self.x += distance

    def tap(self, net):
        # an n+ strip along the top of the group keeps every p+ area within LU.a of a well tie
        strip_y = self.y + self.tallest + 1.2
        right = self.x + 2.5
        pcell("ntap1", {"w": f"{right - self.left - 0.5:g}u", "l": "1u"}, self.left + 0.5, strip_y)
        stub(self.name, net, right - 0.5, strip_y + 0.5)
        box(NWELL, self.left - 0.7, self.y - 1.0, right + 0.7, strip_y + 1.7)
        self.x = right
        return strip_y + 1.2
