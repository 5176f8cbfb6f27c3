#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_layouts.py : small GDS cases for the layout rule tests
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# GDS numbers are typed in from the layer table of the SG13G2 layout rules
# rather than looked up, so that a wrong lookup in the checker shows.
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "nSDblock":  (7, 21),
    "NWell":     (31, 0),
    "PWblock":   (46, 21),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}

DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def tie(x1, y1, x2, y2):
    return [("Activ", box(x1, y1, x2, y2)), ("pSD", box(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def outline(*points):
    return db.Region(db.Polygon([db.Point(round(x / DBU), round(y / DBU)) for x, y in points]))


def rectangle(x1, y1, x2, y2):
    return db.Region(box(x1, y1, x2, y2))


def region_tie(activ):
    # A tie of any outline, with pSD 0.1 um around it
    return [("Activ", shape) for shape in activ.each()] + [("pSD", shape) for shape in activ.sized(100).each()]


def nplus(x1, y1, x2, y2):
    return [("Activ", box(x1, y1, x2, y2))]


def write(folder, name, shapes, children=()):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    indices = {layer: layout.layer(*number) for layer, number in LAYERS.items()}
    for layer, shape in shapes:
        top.shapes(indices[layer]).insert(shape)
    for child_name, child_shapes, transform in children:
        child = layout.cell(child_name) or layout.create_cell(child_name)
        for layer, shape in child_shapes:
            child.shapes(indices[layer]).insert(shape)
        top.insert(db.CellInstArray(child.cell_index(), transform))
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


# ---- LU.b cases ---------------------------------------------------------------

def l_shape():
    return outline((0, 0), (10, 0), (10, 1), (1, 1), (1, 10), (0, 10))


def chamfer():
    return outline((0, 0), (3, 0), (4, 1), (4, 4), (0, 4))


def l_hole_ring():
    # The block fills one quarter of the ring, so its corner at (40, 40)
    # is a convex corner of the tie on the outline of its hole.
    return rectangle(0, 0, 80, 80) - rectangle(1, 1, 79, 79) + rectangle(40, 40, 80, 80)


def latchup_cases():
    return {
        "lub_pass_right":    tie(0, 0, 1, 2) + nplus(10, 0, 20, 2),
        "lub_fail_right":    tie(0, 0, 1, 2) + nplus(10, 0, 22, 2),
        "lub_pass_left":     nplus(0, 0, 12, 2) + tie(19, 0, 20, 2),
        "lub_fail_left":     nplus(0, 0, 12, 2) + tie(21, 0, 22, 2),
        "lub_pass_diagonal": tie(0, 0, 1, 1) + nplus(6, 6, 15, 15),
        "lub_fail_diagonal": tie(0, 0, 1, 1) + nplus(6, 6, 16, 16),
        "lub_two_ties":      tie(0, 0, 1, 2) + nplus(2, 0, 41, 2) + tie(42, 0, 43, 2),
        "lub_butted":        [("Activ", box(0, 0, 10, 2)), ("pSD", box(-0.1, -0.1, 1, 2.1))],
        "lub_no_tie":        nplus(0, 0, 5, 2),
        "lub_no_activ":      [("Metal1", box(0, 0, 1, 1))],

        # Guard rings, L-shaped and chamfered ties
        "lub_pass_ring":     region_tie(rectangle(0, 0, 40, 40) - rectangle(1, 1, 39, 39)) + nplus(15, 15, 25, 25),
        "lub_fail_ring":     region_tie(rectangle(0, 0, 50, 50) - rectangle(1, 1, 49, 49)) + nplus(20, 20, 30, 30),
        "lub_pass_hole":     region_tie(l_hole_ring()) + nplus(26, 26, 27, 27),
        "lub_fail_hole":     region_tie(l_hole_ring()) + nplus(25, 25, 26, 26),
        "lub_pass_corner":   region_tie(l_shape()) + nplus(14, 14, 16, 16),
        "lub_fail_corner":   region_tie(l_shape()) + nplus(19, 19, 21, 21),
        "lub_pass_chamfer":  region_tie(chamfer()) + nplus(16.5, -13.5, 17.5, -12.5),
        "lub_fail_chamfer":  region_tie(chamfer()) + nplus(17.5, -14.5, 18.5, -13.5),
        "lub_pass_vertex":   region_tie(chamfer()) + nplus(9, -18, 10, -17),
        "lub_fail_vertex":   region_tie(chamfer()) + nplus(10, -20, 11, -19),

        # N+ inside NWell and Activ under nSD:block are not N+ in PWell
        "lub_not_nplus": (tie(0, 0, 1, 2) + nplus(10, 0, 15, 2)
                          + nplus(60, 0, 70, 2) + [("NWell", box(58, -2, 72, 4))]
                          + nplus(40, 0, 50, 2) + [("nSDblock", box(39.7, -0.3, 50.3, 2.3))]),

        # P+ inside NWell or PWell:block ties no substrate
        "lub_nwell_ptap": (tie(0, 0, 1, 2) + nplus(10, 0, 26, 2)
                           + tie(30, 0, 31, 2) + [("NWell", box(28, -2, 33, 4))]),
        "lub_block_ptap": (tie(0, 0, 1, 2) + nplus(10, 0, 26, 2)
                           + tie(30, 0, 31, 2) + [("PWblock", box(28, -2, 33, 4))]),
    }


def write_latchup_hierarchy(folder):
    # The tie sits in a child cell turned by 90 degrees and lands at x = 20 to 21.
    return write(folder, "lub_hierarchy", nplus(1, 0, 12, 2),
                 [("ptap", tie(0, 0, 2, 1), db.Trans(db.Trans.R90, round(21 / DBU), 0))])


# ---- Wide-metal cases ---------------------------------------------------------

def pair(layer, wide, narrow, gap, run, wide_first=True, narrow_width=0.2):
    # A wide and a narrow vertical line, the wide one on the left when it
    # comes first in the file.
    if wide_first:
        return [(layer, box(0, 0, wide, run)),
                (layer, box(wide + gap, 0, wide + gap + narrow_width, run))]
    return [(layer, box(0, 0, narrow_width, run)),
            (layer, box(narrow_width + gap, 0, narrow_width + gap + wide, run))]


def wide_metal_cases():
    return {
        "m1_e_fail_left":     pair("Metal1", 0.35, 0.2, 0.21, 2),
        "m1_e_fail_right":    pair("Metal1", 0.35, 0.2, 0.21, 2, wide_first=False),
        "m1_e_fail_below":    [("Metal1", box(0, 0.56, 2, 0.76)), ("Metal1", box(0, 0, 2, 0.35))],
        "m1_e_fail_above":    [("Metal1", box(0, 0.41, 2, 0.76)), ("Metal1", box(0, 0, 2, 0.2))],
        "m1_e_pass_space":    pair("Metal1", 0.35, 0.2, 0.23, 2),
        "m1_e_pass_narrow":   pair("Metal1", 0.25, 0.2, 0.21, 2),
        "m1_e_pass_width":    pair("Metal1", 0.30, 0.2, 0.21, 2),
        "m1_e_fail_width":    pair("Metal1", 0.31, 0.2, 0.21, 2),
        "m1_e_pass_run":      [("Metal1", box(0, 0, 0.35, 2)), ("Metal1", box(0.56, 1.1, 0.76, 4))],
        "m1_e_fail_run":      [("Metal1", box(0, 0, 0.35, 2)), ("Metal1", box(0.56, 0.9, 0.76, 4))],
        "m1_e_both_wide":     pair("Metal1", 0.35, 0.2, 0.21, 2, narrow_width=0.35),
        "m1_e_notch":         [("Metal1", db.Polygon([db.Point(*point) for point in (
                                  (0, 0), (2000, 0), (2000, 350), (200, 350),
                                  (200, 560), (2000, 560), (2000, 760), (0, 760))]))],

        "m1_f_fail_left":     pair("Metal1", 12, 0.2, 0.5, 12),
        "m1_f_fail_right":    pair("Metal1", 12, 0.2, 0.5, 12, wide_first=False),
        "m1_f_pass_space":    pair("Metal1", 12, 0.2, 0.65, 12),
        "m1_f_pass_run":      [("Metal1", box(0, 0, 12, 12)), ("Metal1", box(12.5, 3, 12.7, 12))],
        "m1_f_pass_width":    pair("Metal1", 9, 0.2, 0.5, 12),

        "m2_e_fail":          pair("Metal2", 0.40, 0.2, 0.23, 2),
        "m2_e_pass_space":    pair("Metal2", 0.40, 0.2, 0.25, 2),
        "m2_e_pass_width":    pair("Metal2", 0.35, 0.2, 0.23, 2),
        "m2_m5_fail":         (pair("Metal2", 0.40, 0.2, 0.23, 2) + pair("Metal3", 0.40, 0.2, 0.23, 2)
                               + pair("Metal4", 0.40, 0.2, 0.23, 2) + pair("Metal5", 0.40, 0.2, 0.23, 2)),
        "m4_f_fail":          pair("Metal4", 12, 0.2, 0.5, 12),

        "tm2_fail_left":      pair("TopMetal2", 6, 2, 4.5, 60, narrow_width=2),
        "tm2_fail_right":     pair("TopMetal2", 6, 2, 4.5, 60, wide_first=False, narrow_width=2),
        "tm2_pass_space":     pair("TopMetal2", 6, 2, 5.5, 60, narrow_width=2),
        "tm2_pass_run":       [("TopMetal2", box(0, 0, 6, 60)), ("TopMetal2", box(10.5, 20, 12.5, 100))],
        "tm2_pass_width":     pair("TopMetal2", 4, 2, 4.5, 60, narrow_width=2),
        "tm1_not_checked":    (pair("TopMetal1", 6, 2, 4.5, 60, narrow_width=2)
                               + [("Metal1", box(0, -10, 1, -9))]),

        "no_metal":           nplus(0, 0, 1, 1),
        "all_checks":         tie(0, 0, 1, 2) + nplus(10, 0, 22, 2) + pair("Metal1", 0.35, 0.2, 0.23, 2),
    }


def write_wide_metal_hierarchy(folder):
    # The narrow line sits in a child cell turned by 90 degrees and lands at
    # x = 0.56 to 0.76, 0.21 um from the wide line.
    return write(folder, "m1_e_hierarchy", [("Metal1", box(0, 0, 0.35, 2))],
                 [("wire", [("Metal1", box(0, 0, 2, 0.2))], db.Trans(db.Trans.R90, 760, 0))])


# ---- Broken inputs ------------------------------------------------------------

def write_broken(folder):
    paths = []

    source = write(folder, "whole", pair("Metal1", 0.35, 0.2, 0.21, 2))
    with open(source, "rb") as handle:
        data = handle.read()
    os.remove(source)

    for name, content in (
            ("truncated.gds", data[:len(data) // 2]),
            ("garbled.gds", data[:4] + bytes((17 * k + 5) % 256 for k in range(400))),
            ("text.gds", b"this is not a layout\n"),
            ("empty.gds", b"")):
        path = os.path.join(folder, name)
        with open(path, "wb") as handle:
            handle.write(content)
        paths.append(path)

    layout = db.Layout()
    layout.dbu = DBU
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1"])).insert(box(0, 0, 1, 1))
    path = os.path.join(folder, "two_tops.gds")
    layout.write(path)
    paths.append(path)

    # A layer file that lacks pSD.drawing, and one that is not XML
    entries = [("Activ.drawing", "1/0"), ("nSD.block", "7/21"), ("NWell.drawing", "31/0"),
               ("PWell.block", "46/21"), ("Metal1.drawing", "8/0")]
    lines = ["<?xml version='1.0' encoding='UTF-8'?>", "<layer-properties>"]
    for name, source in entries:
        lines.append(f"  <properties><name>{name}</name><source>{source}</source></properties>")
    lines.append("</layer-properties>")
    path = os.path.join(folder, "no_psd.lyp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    paths.append(path)

    path = os.path.join(folder, "garbled.lyp")
    with open(path, "w") as handle:
        handle.write("<layer-properties><properties><name>Activ.drawing\n")
    paths.append(path)
    return paths


def main(argv):
    if len(argv) != 1:
        print("usage: make_layouts.py FOLDER", file=sys.stderr)
        return 2
    folder = argv[0]
    os.makedirs(folder, exist_ok=True)

    paths = []
    for name, shapes in {**latchup_cases(), **wide_metal_cases()}.items():
        paths.append(write(folder, name, shapes))
    paths.append(write_latchup_hierarchy(folder))
    paths.append(write_wide_metal_hierarchy(folder))
    paths += write_broken(folder)

    print(f"make_layouts: {len(paths)} files in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
