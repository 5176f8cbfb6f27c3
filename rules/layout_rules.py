#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_rules.py : own measurement of LU.b and wide-metal spacing
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

try:
    import klayout.db as db
except ImportError:
    print("layout_rules: error: the klayout Python module is not installed", file=sys.stderr)
    sys.exit(2)

# ---- Rule values --------------------------------------------------------------
# Values from "SG13G2 Layout Rules" Rev. 0.4, sections 5.16, 5.17, 5.25 and 7.2.2.
# The kit waives TM2.bR inside IND. IND is not read here, so the rule is also
# checked over an inductor.

LATCHUP_LIMIT_UM = 20.0

# rule      layer         wider than  run above  space
WIDE_METAL_RULES = [
    ("M1.e",   "Metal1",     0.30,   1.0,  0.22),
    ("M1.f",   "Metal1",    10.0,   10.0,  0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,  0.24),
    ("M2.f",   "Metal2",    10.0,   10.0,  0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,  0.24),
    ("M3.f",   "Metal3",    10.0,   10.0,  0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,  0.24),
    ("M4.f",   "Metal4",    10.0,   10.0,  0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,  0.24),
    ("M5.f",   "Metal5",    10.0,   10.0,  0.60),
    ("TM2.bR", "TopMetal2",  5.0,   50.0,  5.0),
]

# ---- Layers -------------------------------------------------------------------
# GDS numbers are looked up by name in the kit's KLayout layer properties, so a
# renamed or missing layer stops the check instead of reading an empty layer.
#
# The N+ implant of SG13G2 is not drawn. Its mask is NOT (pSD OR nSD:block)
# (layout rules, section 5.11), so N+ active is Activ outside pSD and outside
# nSD:block, and the drawn nSD layer does not enter the mask. P+ active is
# Activ inside pSD. PWell is NOT (NWell OR PWell:block) (section 2).
#
# LU.b is measured from every part of N+ active outside NWell to the nearest
# substrate tie, which is P+ active in PWell (a ptap). N+ active inside
# PWell:block is still measured but P+ active there is not taken as a tie,
# which keeps the check at least as strict as section 7.2.2.
#
# Metal is read from the drawing purpose only. Fill shapes have their own
# spacing rules (section 5.18) and are left to the kit's deck.

LATCHUP_LAYERS = {
    "activ":       "Activ.drawing",
    "psd":         "pSD.drawing",
    "nsd_block":   "nSD.block",
    "nwell":       "NWell.drawing",
    "pwell_block": "PWell.block",
}

METAL_LAYERS = sorted({layer for _, layer, _, _, _ in WIDE_METAL_RULES})


class CheckError(Exception):
    pass


def default_layer_file():
    root = os.environ.get("PDK_ROOT") or "/opt/pdk"
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_file(path):
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise CheckError(f"cannot read layer file {path}: {error.strerror}")
    except ElementTree.ParseError as error:
        raise CheckError(f"layer file {path} is not valid XML: {error}")

    numbers = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        match = re.match(r"\s*(\d+)/(\d+)", entry.findtext("source") or "")
        if name and match and name not in numbers:
            numbers[name] = (int(match.group(1)), int(match.group(2)))
    return numbers


def map_layers(numbers, wanted, layer_file):
    missing = [name for name in wanted if name not in numbers]
    if missing:
        raise CheckError(f"layer file {layer_file} has no {', '.join(missing)}")
    return {name: numbers[name] for name in wanted}


# ---- Layout input -------------------------------------------------------------

GDS_HEADER = b"\x00\x06\x00\x02"


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"no layout file {path}")
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    return layout


def find_cell(layout, path, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path} has no cell {name}")
        return cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), name the one to check")
    return tops[0]


def flat_region(layout, cell, number):
    index = layout.find_layer(db.LayerInfo(*number))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# ---- Geometry helpers ---------------------------------------------------------

COARSE_VERTICES = 32
FINE_VERTICES   = 256


def disk_points(radius, vertices):
    step = 2.0 * math.pi / vertices
    return [db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
            for k in range(vertices)]


def rounded_box(box, points):
    # Exact Minkowski sum of a box and the disk, each quarter of the disk
    # moved to its corner. The vertex count is a multiple of four.
    corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
    quarter = len(points) // 4
    outline = []
    for index, (x, y) in enumerate(corners):
        for point in (points * 2)[index * quarter:(index + 1) * quarter + 1]:
            outline.append(db.Point(point.x + x, point.y + y))
    return db.Polygon(outline)


def convex_corners(polygon):
    # Corners where the tie is convex, found from the turn at each vertex
    # against the winding of its contour (holes wind against the hull).
    contours = [(list(polygon.each_point_hull()), 1)]
    contours += [(list(polygon.each_point_hole(hole)), -1) for hole in range(polygon.holes())]
    for points, side in contours:
        count = len(points)
        winding = sum(points[k].x * points[(k + 1) % count].y - points[(k + 1) % count].x * points[k].y
                      for k in range(count))
        for k in range(count):
            before, here, after = points[k - 1], points[k], points[(k + 1) % count]
            turn = (here.x - before.x) * (after.y - here.y) - (here.y - before.y) * (after.x - here.x)
            if turn * winding * side > 0:
                yield here


def grown(ties, radius, vertices):
    # A Manhattan tie grown along x, grown along y and given a disk at every
    # convex corner covers exactly the points within the radius, at a small
    # part of the cost of a Minkowski sum. Other ties take the Minkowski sum.
    points = disk_points(radius, vertices)
    circle = db.Polygon(points)
    result = db.Region()
    manhattan = db.Region()
    for polygon in ties.rectilinear().each():
        if polygon.is_box():
            result.insert(rounded_box(polygon.bbox(), points))
        else:
            manhattan.insert(polygon)
            for corner in convex_corners(polygon):
                result.insert(circle.moved(corner.x, corner.y))
    result += manhattan.sized(radius, 0) + manhattan.sized(0, radius)
    others = ties.non_rectilinear()
    if not others.is_empty():
        result += others.minkowski_sum(circle)
    return result


def covered(area, ties, radius, vertices=FINE_VERTICES):
    reach = ties.interacting(db.Region(area.bbox().enlarged(radius, radius)))
    return (area - grown(reach, radius, vertices)).is_empty()


def bisect(area, ties, low, high, vertices):
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, ties, middle, vertices):
            high = middle
        else:
            low = middle
    return high


def nearby_ties(area, ties, reach):
    # Every point of the area lies within the returned bound of some tie, so
    # ties beyond it cannot be the nearest one and are dropped to save time.
    box = area.bbox()
    while True:
        near = ties.interacting(db.Region(box.enlarged(reach, reach)))
        if not near.is_empty():
            break
        reach *= 2
    bound = math.ceil(math.hypot(box.width(), box.height()) + math.sqrt(2) * reach) + 1
    return ties.interacting(db.Region(box.enlarged(bound, bound))), bound


def farthest_point(area, ties, low, high):
    # Area is uncovered at low and covered at high, in dbu. The result is the
    # smallest radius that covers it and a box around the farthest point. The
    # disks are inscribed polygons, which lie between the circles of radius
    # r cos(pi/n) and r, so the fine result is within 2 nm near 20 um.
    # Growth with the fine disk is slow, so the bracket is first narrowed
    # with the coarse one.
    shrink = math.cos(math.pi / COARSE_VERTICES)
    coarse = bisect(area, ties, low, math.ceil(high / shrink) + 2, COARSE_VERTICES)
    fine_low = max(low, math.floor(coarse * shrink) - 2)

    # Only the part left uncovered a little below fine_low can hold the
    # farthest point, and only ties within the coarse radius of it matter.
    margin = math.ceil(coarse * (1 - math.cos(math.pi / FINE_VERTICES))) + 2
    rest = area - grown(ties, max(1, fine_low - margin), COARSE_VERTICES)
    reach = coarse + 1
    near = ties.interacting(db.Region(rest.bbox().enlarged(reach, reach)))
    if fine_low > low and covered(rest, near, fine_low):
        fine_low = low

    radius = bisect(rest, near, fine_low, min(high, coarse), FINE_VERTICES)
    remains = rest - grown(near, radius - 1, FINE_VERTICES)
    return radius, (remains if not remains.is_empty() else rest).bbox()


def segment_distance(first, second):
    def point_to_segment(point, edge):
        dx, dy = edge.dx(), edge.dy()
        length2 = dx * dx + dy * dy
        if length2 == 0:
            return math.hypot(point.x - edge.p1.x, point.y - edge.p1.y)
        t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2
        t = min(1.0, max(0.0, t))
        return math.hypot(point.x - edge.p1.x - t * dx, point.y - edge.p1.y - t * dy)

    return min(point_to_segment(first.p1, second), point_to_segment(first.p2, second),
               point_to_segment(second.p1, first), point_to_segment(second.p2, first))


def parallel_run(first, second):
    length = first.length()
    if length == 0:
        return 0.0
    ux, uy = first.dx() / length, first.dy() / length

    def along(point):
        return (point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy

    low = max(0.0, min(along(second.p1), along(second.p2)))
    high = min(length, max(along(second.p1), along(second.p2)))
    return max(0.0, high - low)


def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends[0] + ends[1])


def place(box, dbu):
    return f"({(box.left + box.right) / 2 * dbu:.2f}, {(box.bottom + box.top) / 2 * dbu:.2f}) um"


# ---- LU.b ---------------------------------------------------------------------

def check_latchup(layout, cell, numbers):
    dbu = layout.dbu
    regions = {key: flat_region(layout, cell, numbers[name]) for key, name in LATCHUP_LAYERS.items()}
    if regions["activ"].is_empty():
        raise CheckError(f"cell {cell.name} holds no {LATCHUP_LAYERS['activ']}, so LU.b cannot be measured")

    nplus = regions["activ"] - regions["psd"] - regions["nsd_block"] - regions["nwell"]
    ties = (regions["activ"] & regions["psd"]) - regions["nwell"] - regions["pwell_block"]
    limit = round(LATCHUP_LIMIT_UM / dbu)

    violations = []
    if nplus.is_empty():
        worst = 0.0
    elif ties.is_empty():
        worst = math.inf
        for polygon in nplus.each():
            violations.append((polygon.bbox(), None))
    else:
        outside = nplus - grown(ties, limit, FINE_VERTICES)
        if outside.is_empty():
            worst = farthest_point(nplus, ties, 0, limit)[0] * dbu
        else:
            worst = 0.0
            for polygon in outside.each():
                piece = db.Region(polygon)
                near, bound = nearby_ties(piece, ties, limit)
                radius, box = farthest_point(piece, near, limit, bound)
                violations.append((box, radius * dbu))
                worst = max(worst, radius * dbu)

    for box, distance in violations:
        if distance is None:
            print(f"violation LU.b N+ Activ at {place(box, dbu)}: no substrate tie in cell {cell.name}")
        else:
            print(f"violation LU.b N+ Activ at {place(box, dbu)}: {distance:.3f} um from the nearest "
                  f"substrate tie, limit {LATCHUP_LIMIT_UM:g} um")

    print(f"lub.nplus_um2 = {nplus.area() * dbu * dbu:.3f}")
    print(f"lub.ties = {ties.count()}")
    print(f"lub.worst_um = {worst:.3f}")
    print(f"lub.violations = {len(violations)}")
    return len(violations)


# ---- Wide-metal spacing -------------------------------------------------------

def check_wide_metal(layout, cell, numbers):
    dbu = layout.dbu
    metals = {name: flat_region(layout, cell, numbers[f"{name}.drawing"]) for name in METAL_LAYERS}
    if all(region.is_empty() for region in metals.values()):
        raise CheckError(f"cell {cell.name} holds no {', '.join(METAL_LAYERS)}, "
                         "so wide-metal spacing cannot be measured")

    violations = 0
    for rule, layer, width, run, space in WIDE_METAL_RULES:
        metal = metals[layer]
        if metal.is_empty():
            continue

        # Wide parts are those where a square of the threshold width fits, and
        # only their edges that lie on the drawn outline face a neighbour.
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)
        wide_edges = wide.edges() & metal.edges()
        if wide_edges.is_empty():
            continue

        # Search twice the rule space so that the closest pair is printed even
        # when it passes. The run is the overlap of one pair of facing edges,
        # so a neighbour whose facing side has a jog is judged piece by piece.
        window = round(2 * space / dbu)
        pairs = wide_edges.separation_check(metal.edges(), window, False,
                                            db.Metrics.Projection, None, None, None)

        seen = set()
        closest = None
        for pair in pairs.each():
            found_run = parallel_run(pair.first, pair.second) * dbu
            if found_run <= run:
                continue
            key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
            if key in seen:
                continue
            seen.add(key)

            found_space = segment_distance(pair.first, pair.second) * dbu
            closest = found_space if closest is None else min(closest, found_space)
            if found_space < space - dbu / 2:
                violations += 1
                print(f"violation {rule} {layer} at {place(pair.bbox(), dbu)}: "
                      f"space {found_space:.3f} um, limit {space:g} um, run {found_run:.3f} um, "
                      f"beside a line wider than {width:g} um")

        if closest is not None:
            print(f"wide_metal.{rule.lower().replace('.', '_')}.space_um = {closest:.3f}")

    print(f"wide_metal.violations = {violations}")
    return violations


# ---- Command line -------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(
        prog="layout_rules",
        description="Measure SG13G2 rule LU.b and the wide-metal spacing rules on a GDS cell.",
        epilog="Exit status is 0 when clean, 1 on a violation and 2 when a check cannot run.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", nargs="?", help="cell to check (default: the only top cell)")
    parser.add_argument("--check", choices=["all", "lub", "wide_metal"], default="all")
    parser.add_argument("--layers", default=None, help="KLayout layer properties file of the kit")
    options = parser.parse_args(argv)

    layer_file = options.layers or default_layer_file()
    try:
        numbers = read_layer_file(layer_file)
        wanted = []
        if options.check in ("all", "lub"):
            wanted += list(LATCHUP_LAYERS.values())
        if options.check in ("all", "wide_metal"):
            wanted += [f"{name}.drawing" for name in METAL_LAYERS]
        numbers = map_layers(numbers, wanted, layer_file)

        layout = read_layout(options.gds)
        cell = find_cell(layout, options.gds, options.cell)
        print(f"layout_rules: {options.gds} cell {cell.name}")

        violations = 0
        if options.check in ("all", "lub"):
            violations += check_latchup(layout, cell, numbers)
        if options.check in ("all", "wide_metal"):
            violations += check_wide_metal(layout, cell, numbers)
    except CheckError as error:
        sys.stdout.flush()
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
