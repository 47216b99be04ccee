#!/usr/bin/env python3
"""LU.b, the wide-line spacing rules, pin stack cuts and tie straps of SG13G2 layouts, measured
on a GDS with KLayout."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layer and datatype, from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "Cont": (6, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "Metal1.text": (8, 25),
    "Metal2.text": (10, 25),
    "Metal3.text": (30, 25),
    "Metal4.text": (50, 25),
    "Metal5.text": (67, 25),
    "TopMetal1.text": (126, 25),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut, metal above, metal below and the current a cut may carry (mA), from the top down.
# SG13G2 Process Specification, section "Maximum Current Densities", 11 years at 105 C.
CUT_LEVELS = [
    ("TopVia1", "TopMetal1", "Metal5", 1.4),
    ("Via4", "Metal5", "Metal4", 0.4),
    ("Via3", "Metal4", "Metal3", 0.4),
    ("Via2", "Metal3", "Metal2", 0.4),
    ("Via1", "Metal2", "Metal1", 0.4),
    ("Cont", "Metal1", None, 0.3),
]

# Largest DC current of each pin at any corner (mA): the pair's side at ff_cold, plus the
# Q-cell's half at code 7 on the outputs, and the whole core on the supplies. Every stack
# must carry it with half again as margin.
PIN_CURRENTS = {
    "in_p": 2.0,
    "in_n": 2.0,
    "out_p": 2.1,
    "out_n": 2.1,
    "vdd": 4.5,
    "vss": 4.5,
    "iref": 0.02,
}
CURRENT_MARGIN = 1.5

TIE_REACH = 20.0

# rule, layer, width above, parallel run above, min space (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# 256 corners on the circle leave the pen's edges at most 0.002 um inside 20 um
PEN_CORNERS = 256


class LayoutError(Exception):
    """A GDS, cell or layer that the rules cannot be measured on."""


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    value: float
    limit: float

    def __str__(self):
        where = f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um"
        if self.rule == "pin_cuts":
            return f"{where}: {self.value:.0f} cuts, min {self.limit:.0f}"
        if self.rule == "tie_strap":
            return f"{where}: tie metal not joined to vss"
        if self.rule != "LU.b":
            return f"{where}: space {self.value:.3f} um, min {self.limit:.3f} um"
        if math.isinf(self.value):
            return f"{where}: no substrate tie in the cell, max {self.limit:.3f} um"
        return f"{where}: tie distance {self.value:.3f} um, max {self.limit:.3f} um"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}), so --cell is needed")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"no cell {cell_name} in {path}")
    return layout, cell


def region(layout, cell, name):
    # Flat regions keep KLayout on one thread, as only deep-mode and tiled work is threaded.
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def required(layout, cell, name):
    shapes = region(layout, cell, name)
    if shapes.is_empty():
        number, datatype = LAYERS[name]
        raise LayoutError(f"cell {cell.name} has no {name} ({number}/{datatype})")
    return shapes


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


# LU.b

def grown(layout, shapes, distance):
    # Sizing keeps square corners and would pass N+ up to 28 um diagonally off a tie's corner,
    # so the ties are dragged round a circular pen instead.
    radius = to_dbu(layout, distance)
    pen = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), PEN_CORNERS)
    return shapes.minkowski_sum(pen).merged()


def substrate(layout, cell):
    """N+ areas outside a well and substrate ties, derived as in the kit's LU.b."""
    chip = db.Region(cell.bbox())
    activ = required(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    digisub = region(layout, cell, "DigiSub")

    # pwell, nactiv, pactiv, ptap and nact_fet of the kit's LU.b
    digisub_gap = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = chip - region(layout, cell, "PWell.block") - region(layout, cell, "NWell") - digisub_gap
    n_active = activ - (psd + region(layout, cell, "nSD.block"))
    p_active = activ & psd
    return n_active & pwell, p_active & pwell


def tie_distance(layout, area, ties):
    """Distance from the farthest point of one N+ area to its nearest tie, in um."""
    if ties.is_empty():
        return math.inf
    piece = db.Region(area)

    # upper bound from any tie corner
    box = area.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    high = min(max(corner.distance(point) for corner in corners)
               for tie in ties.each() for point in tie.each_point_hull()) * layout.dbu
    low = TIE_REACH

    # bisection on the pen radius
    while high - low > layout.dbu:
        middle = (low + high) / 2
        if (piece - grown(layout, ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def lu_b(layout, cell):
    n_areas, ties = substrate(layout, cell)

    # The kit flags an N+ area only when no part of it comes within 20 um of a tie.
    # We flag every part that lies farther, as the rule is written.
    far = n_areas - grown(layout, ties, TIE_REACH)

    found = []
    for area in far.each():
        centre = area.bbox().center()
        found.append(Violation("LU.b", "N+Activ", centre.x * layout.dbu, centre.y * layout.dbu,
                               tie_distance(layout, area, ties), TIE_REACH))
    return sorted(found, key=lambda violation: (violation.x, violation.y))


# wide-line spacing

def wide_space(layout, cell):
    required(layout, cell, "Metal1")
    inductor = region(layout, cell, "IND")

    found = []
    for rule, layer, width, run, space in WIDE_SPACE_RULES:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            continue

        # wide part by opening, as the kit does
        source = metal - inductor if layer == "TopMetal2" else metal
        half = to_dbu(layout, width / 2)
        wide = source.sized(-half).sized(half)

        # Shielding must be off, because the wide part lies on the metal's own edges and would hide
        # every neighbour from them. The kit's deck misses M1.e gaps this way.
        pairs = metal.separation_check(wide, to_dbu(layout, space), metrics=db.Region.Projection,
                                       min_projection=to_dbu(layout, run + 0.001), shielded=False)

        # one marker a gap, seen from either side
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted(tuple(sorted([(edge.x1, edge.y1), (edge.x2, edge.y2)]))
                               for edge in (pair.first, pair.second)))
            if key in seen:
                continue
            seen.add(key)
            centre = pair.bbox().center()
            found.append(Violation(rule, layer, centre.x * layout.dbu, centre.y * layout.dbu,
                                   pair.distance() * layout.dbu, space))
    return sorted(found, key=lambda violation: (violation.rule, violation.x, violation.y))


# cuts under the pin stacks

def required_cuts(current, per_cut):
    # the small offset keeps an exact multiple from rounding up
    return math.ceil(current * CURRENT_MARGIN / per_cut - 1e-9)


def label_points(layout, cell, name):
    """Each place the top cell labels name, with the metal it is written on."""
    found = []
    for metal in METALS:
        index = layout.find_layer(*LAYERS[f"{metal}.text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                found.append((metal, shape.text_pos))
    return found


def labelled_metal(layout, cell, name):
    """The metal polygons under the label name, and their layer."""
    points = label_points(layout, cell, name)
    if not points:
        raise LayoutError(f"cell {cell.name} has no label {name}")
    metal = points[0][0]
    if any(layer != metal for layer, _ in points):
        raise LayoutError(f"label {name} is written on more than one metal")
    probes = db.Region([db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1)) for _, point in points])
    shapes = region(layout, cell, metal).merged().interacting(probes)
    if shapes.is_empty():
        raise LayoutError(f"label {name} lies on no {metal}")
    return metal, shapes


def pin_cuts(layout, cell, currents=None):
    """Cuts on every via level below each DC pin, followed down from the pin's own metal."""
    found = []
    for name, current in (currents or PIN_CURRENTS).items():
        metal, upper = labelled_metal(layout, cell, name)
        centre = upper.bbox().center()
        levels = [level for level in CUT_LEVELS if METALS.index(level[1]) <= METALS.index(metal)]
        for cut, _, lower_metal, per_cut in levels:
            cuts = region(layout, cell, cut).merged().interacting(upper)
            need = required_cuts(current, per_cut)
            if cuts.count() < need:
                found.append(Violation("pin_cuts", f"{name} {cut}", centre.x * layout.dbu,
                                       centre.y * layout.dbu, cuts.count(), need))
            if lower_metal is None or cuts.is_empty():
                break
            upper = region(layout, cell, lower_metal).merged().interacting(cuts)
    return found


# tie straps

def metal_net(layout, cell, layer, start):
    """Every metal polygon joined to start through metal and cuts, by layer."""
    metals = {metal: region(layout, cell, metal).merged() for metal in METALS}
    cuts = {cut: region(layout, cell, cut).merged() for cut, *_ in CUT_LEVELS if cut != "Cont"}
    net = {metal: db.Region() for metal in METALS}
    net[layer] = start.dup()
    size = -1
    while size != sum(part.count() for part in net.values()):
        size = sum(part.count() for part in net.values())
        for cut, upper, lower, _ in CUT_LEVELS[:-1]:
            joined = cuts[cut].interacting(net[upper]) + cuts[cut].interacting(net[lower])
            net[upper] = metals[upper].interacting(net[upper] + joined)
            net[lower] = metals[lower].interacting(net[lower] + joined)
    return net


def tie_strap(layout, cell):
    """Substrate ties whose Metal1 does not reach the vss label through metal."""
    _, ties = substrate(layout, cell)
    if ties.is_empty():
        raise LayoutError(f"cell {cell.name} has no substrate tie")
    metal, start = labelled_metal(layout, cell, "vss")
    ground = metal_net(layout, cell, metal, start)["Metal1"]
    contacts = region(layout, cell, "Cont").merged()
    metal1 = region(layout, cell, "Metal1").merged()

    found = []
    for tie in ties.merged().each():
        pieces = metal1.interacting(contacts.interacting(db.Region(tie)))
        if pieces.is_empty() or not pieces.not_interacting(ground).is_empty():
            centre = tie.bbox().center()
            found.append(Violation("tie_strap", "ptap", centre.x * layout.dbu, centre.y * layout.dbu, 0, 0))
    return sorted(found, key=lambda violation: (violation.x, violation.y))


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="layout/rules.py",
        description="Measure LU.b, the wide-line spacing rules, pin stack cuts and tie straps on a GDS.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    options = parser.parse_args(argv)

    try:
        layout, cell = load(options.gds, options.cell)
        latchup = lu_b(layout, cell)
        spacing = wide_space(layout, cell)
        stacks = pin_cuts(layout, cell)
        straps = tie_strap(layout, cell)
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    for violation in latchup + spacing + stacks + straps:
        print(violation)
    print(f"lu_b violations = {len(latchup)}")
    print(f"wide_space violations = {len(spacing)}")
    print(f"pin_cuts violations = {len(stacks)}")
    print(f"tie_strap violations = {len(straps)}")
    return 0 if not (latchup or spacing or stacks or straps) else 1


if __name__ == "__main__":
    sys.exit(main())
