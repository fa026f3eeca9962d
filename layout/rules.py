import math
import os
import sys

import klayout.db as db

DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# layer, line wider than, parallel run above, space at least (um)
WIDE_SPACE = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    *[(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TopMetal2", 5.0, 50.0, 5.0),
]

REPORTED = 5


class LayoutError(Exception):
    pass


def dbu(value):
    return int(round(value / DBU))


def where(box):
    center = box.center()
    return f"({center.x * DBU:.3f}, {center.y * DBU:.3f}) um"


def read_layers(path):
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if abs(layout.dbu - DBU) > 1e-9:
        raise LayoutError(f"{path}: database unit {layout.dbu} um, not {DBU} um")

    tops = layout.top_cells()
    stem = os.path.splitext(os.path.basename(path))[0]
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        tops = [cell for cell in tops if cell.name == stem]
        if not tops:
            raise LayoutError(f"{path} has several top cells and none is named {stem}")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} holds no shapes")

    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        layers[name] = region.merged()
    return layers


def lu_b_violations(layers):
    """Parts of N+ active outside NWell that lie farther than 20 um from every ptap."""
    no_pwell = layers["NWell"] + layers["PWell.block"]
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD.block"] - no_pwell
    ptap = (layers["Activ"] & layers["pSD"]) - no_pwell

    # a 256-gon on the 20 um circle stands in for it, exact along the axes and
    # within 2 nm of the circle between them, which is about the grid
    radius = dbu(TIE_REACH)
    sides = 256
    disc = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                 round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])
    reach = ptap.minkowski_sum(disc).merged()

    beyond = (nplus - reach).merged()
    return [f"N+ farther than {TIE_REACH:g} um from a ptap at {where(part.bbox())}"
            for part in beyond.each()]


def wide_metal_violations(layers):
    """Spaces under the wide-line limit beside a wide line over a long parallel run."""
    found = []
    for name, width, run, space in WIDE_SPACE:
        metal = layers[name]
        lines = metal - layers["IND"] if name == "TopMetal2" else metal
        half = dbu(width / 2)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # unshielded, because the wide part's edges lie on the metal's own edges
        # and would shield two wide lines facing each other; markers are merged so
        # that each short space is counted once
        pairs = metal.separation_check(
            wide, dbu(space), False, db.Region.Euclidian, None,
            dbu(run) + 1, None, False)
        markers = pairs.polygons(1).merged()
        found += [f"{name} space under {space:g} um beside a line wider than {width:g} um"
                  f" (run above {run:g} um) at {where(marker.bbox())}"
                  for marker in markers.each()]
    return found


RULES = [("lu_b", lu_b_violations), ("wide_metal", wide_metal_violations)]


def check(path):
    name = os.path.splitext(os.path.basename(path))[0]
    layers = read_layers(path)
    total = 0
    for rule, measure in RULES:
        violations = measure(layers)
        print(f"{name} {rule}_violations = {len(violations)}")
        for text in violations[:REPORTED]:
            print(f"{name} {rule}: {text}")
        if len(violations) > REPORTED:
            print(f"{name} {rule}: {len(violations) - REPORTED} more")
        total += len(violations)
    return total


def main(paths):
    if not paths:
        print("usage: python3 layout/rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            if check(path):
                status = max(status, 1)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
