#!/usr/bin/env python3
# ==============================================================================
# centroids.py  centroids of drawn devices and capacitors
# ==============================================================================
import argparse
import math
import sys

import gdstk
import numpy

import rules

# ------------------------------------------------------------------------------
# Kit layers and connections
# ------------------------------------------------------------------------------
ACTIV, GATPOLY, NWELL, MIM = 1, 5, 31, 36
CONDUCTORS = (5, 8, 10, 30, 50, 67, 126, 36)

# cut layer: (lower, upper)
CUTS = {
    6:   (5, 8),
    19:  (8, 10),
    29:  (10, 30),
    49:  (30, 50),
    66:  (50, 67),
    125: (67, 126),
    129: (36, 126),
}

GRID = 0.001
PAIRS = {
    "pmos": (("pmos", "GP"), ("pmos", "GN")),
    "nmos": (("nmos", "GP"), ("nmos", "GN")),
    "Cin":  (("GP", "CIP"), ("GN", "CIN")),
    "Cfb":  (("GP", "FBP"), ("GN", "FBN")),
    "Cdsl": (("GP", "DSP"), ("GN", "DSN")),
}


def read(path):
    return rules.read(path, "centroids.py")


def centroid(polygons):
    """Area-weighted centre of a set of polygons, with their total area."""
    total, x, y = 0.0, 0.0, 0.0
    for polygon in polygons:
        points = polygon.points
        shifted = numpy.roll(points, -1, axis=0)
        cross = points[:, 0] * shifted[:, 1] - shifted[:, 0] * points[:, 1]
        area = cross.sum() / 2
        if abs(area) < 1e-12:
            continue
        x += ((points[:, 0] + shifted[:, 0]) * cross).sum() / 6
        y += ((points[:, 1] + shifted[:, 1]) * cross).sum() / 6
        total += area
    return (x / total, y / total), abs(total)


# ==============================================================================
# Connectivity
# ==============================================================================

class Nets:
    """Merged conductor shapes joined through cuts, named by labels."""

    def __init__(self, layers, labels):
        self.shapes = {layer: gdstk.boolean(layers.get(layer, []), [], "or", precision=GRID)
                       for layer in CONDUCTORS}
        self.boxes = {layer: numpy.array([numpy.ravel(shape.bounding_box()) for shape in shapes]).reshape(-1, 4)
                      for layer, shapes in self.shapes.items()}
        self.parent = {}
        for cut, (lower, upper) in CUTS.items():
            centres = numpy.array([numpy.mean(polygon.points, axis=0) for polygon in layers.get(cut, [])])
            if not len(centres):
                continue
            below = self.locate_all(lower, centres)
            above = self.locate_all(upper, centres)
            for first, second in zip(below, above):
                if first is not None and second is not None:
                    self.join((lower, first), (upper, second))
        self.names = {}
        for label in labels:
            if label.layer in CONDUCTORS:
                found = self.locate(label.layer, label.origin)
                if found is not None:
                    self.names.setdefault(self.root((label.layer, found)), label.text)

    def locate_all(self, layer, points):
        found = [None] * len(points)
        for index, (x0, y0, x1, y1) in enumerate(self.boxes[layer]):
            near = numpy.nonzero((points[:, 0] >= x0) & (points[:, 0] <= x1) &
                                 (points[:, 1] >= y0) & (points[:, 1] <= y1))[0]
            if not len(near):
                continue
            inside = gdstk.inside(points[near], [self.shapes[layer][index]])
            for place, hit in zip(near, inside):
                if hit:
                    found[place] = index
        return found

    def locate(self, layer, point):
        return self.locate_all(layer, numpy.array([point]))[0]

    def root(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            self.parent[second] = first

    def name(self, layer, point):
        index = self.locate(layer, point)
        if index is None:
            return "?"
        return self.names.get(self.root((layer, index)), "?")


# ==============================================================================
# Devices and capacitors
# ==============================================================================

def groups(path):
    """Centroid, area and count of every MOS gate net and every capacitor's plate pair."""
    name, layers, labels = read(path)
    nets = Nets(layers, labels)
    found = {}

    # MOS gates, by well and gate net, with the space to the ends of their diffusion
    activ = gdstk.boolean(layers.get(ACTIV, []), [], "or", precision=GRID)
    gates = gdstk.boolean(layers.get(GATPOLY, []), activ, "and", precision=GRID)
    wells = gdstk.boolean(layers.get(NWELL, []), [], "or", precision=GRID)
    edges = {}
    for gate in gates:
        (x, y), _ = centroid([gate])
        kind = "pmos" if wells and any(gdstk.inside([(x, y)], wells)) else "nmos"
        key = (kind, nets.name(GATPOLY, (x, y)))
        found.setdefault(key, []).append(gate)
        (x0, _), (x1, _) = gate.bounding_box()
        for diffusion in activ:
            if gdstk.inside([(x, y)], [diffusion])[0]:
                (left, _), (right, _) = diffusion.bounding_box()
                edges[key] = min(edges.get(key, math.inf), x0 - left, right - x1)

    # MIM units, by top and bottom plate
    for plate in gdstk.boolean(layers.get(MIM, []), [], "or", precision=GRID):
        (x, y), _ = centroid([plate])
        top = nets.name(MIM, (x, y))
        bottom = nets.name(67, (x, y))
        found.setdefault((top, bottom), []).append(plate)

    result = {}
    for key, polygons in found.items():
        centre, area = centroid(polygons)
        result[key] = {"x": centre[0], "y": centre[1], "area": area, "count": len(polygons)}
        if key in edges:
            result[key]["edge"] = edges[key]
    return name, result


def distances(result):
    """Centroid distance of each matched pair that the cell holds."""
    found = {}
    for pair, (first, second) in PAIRS.items():
        if first in result and second in result:
            found[pair] = math.dist((result[first]["x"], result[first]["y"]),
                                    (result[second]["x"], result[second]["y"]))
    return found


def main():
    parser = argparse.ArgumentParser(description="Centroids of drawn devices and capacitors")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args()
    for path in arguments.gds:
        name, result = groups(path)
        for (first, second), value in sorted(result.items()):
            edge = f", {value['edge']:.2f} um from a diffusion end" if "edge" in value else ""
            print(f"{name} {first} {second}: x {value['x']:.3f} um, y {value['y']:.3f} um, "
                  f"{value['count']} shapes, {value['area']:.2f} um2{edge}")
        for pair, distance in distances(result).items():
            print(f"{name}_{pair}_distance_um = {distance:.4f}")


if __name__ == "__main__":
    sys.exit(main())
