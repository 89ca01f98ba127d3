#!/usr/bin/env python3
# Latch-up and wide-metal spacing checks

import argparse
import math
import os
import sys
import time

import klayout.db as db

# GDS layers from sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0

# rule, layer, width above, parallel run above, minimum space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_SPACING += [
        ("Mn.e", metal, 0.39, 1.0, 0.24),
        ("Mn.f", metal, 10.0, 10.0, 0.6),
    ]
WIDE_SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

METALS = list(dict.fromkeys(layer for _, layer, _, _, _ in WIDE_SPACING))

MAX_LISTED = 10
PASS, VIOLATION, NOT_MEASURED = 0, 1, 2


class CheckError(Exception):
    pass


def say(text, stream=sys.stdout):
    print(text, file=stream, flush=True)


def load(path, cell_name):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")

    # read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise CheckError(f"{path}: cannot read layout ({str(error).splitlines()[0]})")

    # pick the cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path}: layout contains no cells")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops[:MAX_LISTED])
            raise CheckError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise CheckError(f"{path}: cell {cell.name} contains no shapes")
    return layout, cell


class FlatLayout:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                self.regions[name] = db.Region()
            else:
                self.regions[name] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.regions[name]

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def box_text(self, box):
        centre = box.center()
        return (f"at ({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f}) um, "
                f"box {box.width() * self.dbu:.3f} x {box.height() * self.dbu:.3f} um")


def regular(radius, sides):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                 round(radius * math.sin(2 * math.pi * k / sides)))
        for k in range(sides)
    ])


def distance(point, polygons):
    nearest = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            nearest = min(nearest, edge.euclidian_distance(point))
    return nearest


def proven_beyond(region, ties, radius, pieces=32):
    # Try the largest pieces first, because the thin slivers between polygon and
    # circle never hold a point beyond the radius.
    largest = sorted(region.each(), key=lambda piece: piece.area(), reverse=True)
    for piece in largest[:pieces]:
        box = piece.bbox().enlarged(math.ceil(radius) + 1, math.ceil(radius) + 1)
        nearby = list(ties.interacting(db.Region(box)).each())
        points = list(piece.each_point_hull()) + [piece.bbox().center()]
        for point in points:
            if piece.inside(point) and distance(point, nearby) > radius:
                return True
    return False


def beyond(region, ties, radius, exact=False):
    # A tie reaches as far as its Minkowski sum with a 256-gon inscribed in the circle,
    # so no point is taken as covered when it is not. Coarser inscribed polygons and an
    # exact distance at a few points settle most calls first, because the fine sum takes
    # seconds on a large layout.
    for sides in (8, 32, 128, 256):
        ties = ties.interacting(region.extents(math.ceil(radius)))
        region = region - ties.minkowski_sum(regular(radius, sides))
        if region.is_empty() or sides == 256:
            return region
        if not exact and proven_beyond(region, ties, radius):
            return region


def check_latchup(flat):
    say("LU.b: N+ active outside n-well to substrate tie, "
        f"at most {LATCHUP_DISTANCE:.1f} um")

    activ = flat.region("Activ")
    if activ.is_empty():
        raise CheckError(f"no Activ {LAYERS['Activ'][0]}/{LAYERS['Activ'][1]} "
                         f"in cell {flat.cell.name}, nothing to measure")

    # derive the substrate outside the wells
    digisub = flat.region("DigiSub")
    digisub_edge = digisub - digisub.sized(-1)
    substrate = (db.Region(flat.cell.bbox()) - flat.region("NWell")
                 - flat.region("PWell.block") - digisub_edge)

    # split N+ active and substrate ties
    psd = flat.region("pSD")
    nplus = ((activ - psd - flat.region("nSD.block")) & substrate).merged()
    ties = ((activ & psd) & substrate).merged()
    say(f"LU.b: {activ.count()} Activ shapes, {nplus.count()} N+ areas outside n-well, "
        f"{ties.count()} substrate ties")

    if nplus.is_empty():
        say("LU.b: PASS, 0 violations, no N+ active outside n-well")
        return PASS

    if ties.is_empty():
        say(f"LU.b: FAIL, {nplus.count()} violations, no substrate tie in the cell")
        for polygon in list(nplus.each())[:MAX_LISTED]:
            say(f"  N+ active without a tie {flat.box_text(polygon.bbox())}")
        return VIOLATION

    # bisect for the largest distance
    limit = flat.to_dbu(LATCHUP_DISTANCE)
    violations = beyond(nplus, ties, limit, exact=True)
    if violations.is_empty():
        near, far, remaining = 0, limit, nplus
    else:
        extent = (nplus + ties).bbox()
        near = limit
        far = int(math.hypot(extent.width(), extent.height()) * 1.01) + 10
        remaining = violations
    say(f"LU.b: searching the largest distance between {near * flat.dbu:.3f} "
        f"and {far * flat.dbu:.3f} um")
    while far - near > 1:
        middle = (near + far) // 2
        left = beyond(remaining, ties, middle)
        if left.is_empty():
            far = middle
        else:
            near, remaining = middle, left
    largest = far * flat.dbu

    # report the result
    count = violations.count()
    verdict = "FAIL" if count else "PASS"
    say(f"LU.b: {verdict}, {count} violations, largest distance of N+ active from a tie "
        f"{largest:.3f} um (limit {LATCHUP_DISTANCE:.3f} um)")
    for polygon in list(violations.each())[:MAX_LISTED]:
        say(f"  N+ active beyond {LATCHUP_DISTANCE:.1f} um from a tie "
            f"{flat.box_text(polygon.bbox())}")
    return VIOLATION if count else PASS


def wide_space(flat, metal, width, run, space):
    half = flat.to_dbu(width) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return wide, [], db.Region()

    # Shielding is switched off because the wide part lies on top of its own metal
    # and would hide every pair. The search reaches twice the rule to report the
    # smallest space even when it passes.
    pairs = metal.separation_check(
        wide, 2 * flat.to_dbu(space), False, db.Metrics.Projection, None,
        flat.to_dbu(run) + 1, None, False)
    spaces = [(pair.distance(), pair) for pair in pairs.each()]

    # merge both directions of every pair
    limit = flat.to_dbu(space)
    markers = db.Region()
    for gap, pair in spaces:
        if gap < limit:
            markers.insert(pair.polygon(0))
    return wide, spaces, markers.merged()


def check_spacing(flat):
    say("spacing: minimum space beside wide metal lines")
    if all(flat.region(layer).is_empty() for layer in METALS):
        raise CheckError(f"no shapes on {', '.join(METALS)} in cell {flat.cell.name}, "
                         "nothing to measure")

    found = {layer: [] for layer in METALS}
    located = []
    total = 0

    for rule, layer, width, run, space in WIDE_SPACING:
        metal = flat.region(layer)
        label = (f"spacing: {layer:<9} {rule:<6} width > {width:g} um, run > {run:g} um, "
                 f"space {space:g} um:")
        if metal.is_empty():
            say(f"{label} no shapes")
            continue

        wide, spaces, markers = wide_space(flat, metal, width, run, space)
        if wide.is_empty():
            say(f"{label} no wide lines")
            continue

        count = markers.count()
        total += count
        reach = 2 * space
        least = min((gap for gap, _ in spaces), default=None)
        if least is None:
            figure = f"no space below {reach:g} um"
        else:
            least *= flat.dbu
            figure = f"smallest space {least:.3f} um"
        found[layer].append((least, reach))
        say(f"{label} {wide.count()} wide areas, {count} violations, {figure}")

        # locate the first violations
        limit = flat.to_dbu(space)
        for marker in markers.each():
            if len(located) == MAX_LISTED:
                break
            box = marker.bbox()
            gap = min((gap for gap, pair in spaces
                       if gap < limit and pair.polygon(0).bbox().overlaps(box)), default=limit)
            located.append(f"  {layer} {rule} space {gap * flat.dbu:.3f} um {flat.box_text(box)}")

    # print the result line
    figures = []
    for layer in METALS:
        spaces = [least for least, _ in found[layer] if least is not None]
        if flat.region(layer).is_empty():
            figures.append(f"{layer} no shapes")
        elif spaces:
            figures.append(f"{layer} {min(spaces):.3f} um")
        elif found[layer]:
            reach = min(reach for _, reach in found[layer])
            figures.append(f"{layer} none below {reach:g} um")
        else:
            figures.append(f"{layer} no wide lines")
    verdict = "FAIL" if total else "PASS"
    say(f"spacing: {verdict}, {total} violations, smallest space beside a wide line: "
        + ", ".join(figures))
    for line in located:
        say(line)
    return VIOLATION if total else PASS


CHECKS = {"LU.b": check_latchup, "spacing": check_spacing}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check LU.b and wide-metal spacing on a GDS file.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    parser.add_argument("--rule", choices=sorted(CHECKS) + ["all"], default="all",
                        help="check only one rule (default: all)")
    options = parser.parse_args(argv)

    start = time.monotonic()
    status = []
    try:
        # read and flatten
        say(f"rules: reading {options.gds}")
        layout, cell = load(options.gds, options.cell)
        box = cell.dbbox()
        say(f"rules: flattening cell {cell.name}, {box.width():.3f} x {box.height():.3f} um, "
            f"dbu {layout.dbu:g} um")
        flat = FlatLayout(layout, cell)

        # run the checks
        names = list(CHECKS) if options.rule == "all" else [options.rule]
        for name in names:
            try:
                status.append(CHECKS[name](flat))
            except CheckError as error:
                say(f"{name}: NOT MEASURED, {error}", sys.stderr)
                status.append(NOT_MEASURED)
    except CheckError as error:
        say(f"rules: NOT MEASURED, {error}", sys.stderr)
        status.append(NOT_MEASURED)

    say(f"rules: done in {time.monotonic() - start:.2f} s")
    if VIOLATION in status:
        return VIOLATION
    return max(status)


if __name__ == "__main__":
    sys.exit(main())
