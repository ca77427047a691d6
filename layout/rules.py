#!/usr/bin/env python3
# ==============================================================================
# rules.py  LU.b and wide-metal spacing on drawn GDS
# ==============================================================================
import argparse
import sys

import gdstk

# ------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------
ACTIV, PSD, CONT, NWELL = 1, 14, 6, 31
LATCH_UP_UM = 20.0

# layer: [(wider than, space, parallel run above)], in um
WIDE_SPACING = {
    "Metal1":    (8,   [(0.30, 0.22, 1.0), (10.0, 0.6, 10.0)]),
    "Metal2":    (10,  [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal3":    (30,  [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal4":    (50,  [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "Metal5":    (67,  [(0.39, 0.24, 1.0), (10.0, 0.6, 10.0)]),
    "TopMetal2": (134, [(5.0,  5.0,  50.0)]),
}

GRID = 0.001
TINY_AREA = 1e-6


def read(path, tool="rules.py"):
    """Flat polygons of the one top cell by layer (datatype 0 only), and its labels."""
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise SystemExit(f"{tool}: cannot read {path}: {error}")
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{tool}: {path} has {len(tops)} top cells, not one")
    flat = tops[0].copy(tops[0].name + "_flat", deep_copy=True).flatten()
    layers = {}
    for polygon in flat.polygons:
        if polygon.datatype == 0:
            layers.setdefault(polygon.layer, []).append(polygon)
    return tops[0].name, layers, flat.labels


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID) if polygons else []


def pieces(polygons):
    return [polygon for polygon in polygons if polygon.area() > TINY_AREA]


# ==============================================================================
# LU.b
# ==============================================================================

def latch_up(layers):
    """N+ Activ outside NWell that lies more than 20 um from every substrate tie."""
    activ = merge(layers.get(ACTIV, []))
    nplus = gdstk.boolean(activ, layers.get(PSD, []) + layers.get(NWELL, []), "not", precision=GRID)
    pplus = gdstk.boolean(activ, layers.get(PSD, []), "and", precision=GRID)
    pplus = gdstk.boolean(pplus, layers.get(NWELL, []), "not", precision=GRID)
    contacts = layers.get(CONT, [])
    ties = [tie for tie in pplus if gdstk.boolean([tie], contacts, "and", precision=GRID)]
    reach = gdstk.offset(ties, LATCH_UP_UM, join="round", tolerance=0.01, precision=GRID) if ties else []
    far = gdstk.boolean(pieces(nplus), reach, "not", precision=GRID)
    return len(pieces(far))


# ==============================================================================
# Wide-metal spacing
# ==============================================================================

def wide_parts(polygon, width):
    """The parts of one merged shape that are wider than width."""
    half = width / 2 + GRID
    inner = gdstk.offset([polygon], -half, join="miter", precision=GRID)
    return gdstk.offset(inner, half, join="miter", precision=GRID) if inner else []


def overlaps(first, second):
    (ax0, ay0), (ax1, ay1) = first
    (bx0, by0), (bx1, by1) = second
    return ax0 <= bx1 and bx0 <= ax1 and ay0 <= by1 and by0 <= ay1


def wide_spacing(layers, number, rules):
    """Neighbours closer than the wide-line space over a parallel run above the limit."""
    shapes = merge(layers.get(number, []))
    boxes = [shape.bounding_box() for shape in shapes]
    found = 0
    for width, space, run in rules:
        for index, shape in enumerate(shapes):
            wide = wide_parts(shape, width)
            if not wide:
                continue
            halo = gdstk.offset(wide, space - GRID, join="round", tolerance=0.001, precision=GRID)
            (x0, y0), (x1, y1) = boxes[index]
            reach = ((x0 - space, y0 - space), (x1 + space, y1 + space))
            others = [other for place, other in enumerate(shapes) if place != index and overlaps(reach, boxes[place])]
            for hit in pieces(gdstk.boolean(halo, others, "and", precision=GRID)):
                (hx0, hy0), (hx1, hy1) = hit.bounding_box()
                if max(hx1 - hx0, hy1 - hy0) > run + GRID:
                    found += 1
    return found


# ==============================================================================
# Report
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of drawn cells")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()

    latch_total, spacing_total = 0, 0
    for path in arguments.gds:
        name, layers, _ = read(path)
        latch = latch_up(layers)
        spacing = {layer: wide_spacing(layers, number, rules) for layer, (number, rules) in WIDE_SPACING.items()}
        print(f"{name}: LU.b {latch}, " + ", ".join(f"{layer} {count}" for layer, count in spacing.items()),
              file=sys.stderr)
        latch_total += latch
        spacing_total += sum(spacing.values())

    print(f"lub_violations = {latch_total}")
    print(f"spacing_violations = {spacing_total}")
    print(f"violations = {latch_total + spacing_total}")


if __name__ == "__main__":
    main()
