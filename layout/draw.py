#!/usr/bin/env python3
# ==============================================================================
# draw.py  draws chop_in, cap_array and ota_pair
# ==============================================================================
import json
import os
import pathlib
import subprocess
import sys

import gdstk

# ------------------------------------------------------------------------------
# ota_pair sizes
# ------------------------------------------------------------------------------
# Total width and length of each device of a pair, in um, and the fingers
# drawn for it. The fingers come in drain-sharing twos in ABBA order, so
# they must be a multiple of 4.
OTA_PAIR = {
    "pmos": {"w": 50.0, "l": 2.0,  "fingers": 8},
    "nmos": {"w": 10.0, "l": 10.0, "fingers": 4},
}

# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
LAYER = {
    "activ": 1, "gatpoly": 5, "cont": 6, "metal1": 8, "metal2": 10, "psd": 14,
    "via1": 19, "via2": 29, "metal3": 30, "nwell": 31, "via3": 49, "metal4": 50,
    "via4": 66, "metal5": 67, "topvia1": 125, "topmetal1": 126,
}
LABEL_TYPE = 25

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
KLAYOUT_PATH = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")


# ==============================================================================
# Kit PCells
# ==============================================================================

def pcell(kind, **params):
    """One kit PCell, written by its own klayout run and kept in build/gds/pcells."""
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in sorted(params.items())).replace(".", "p")
    path = OUT / "pcells" / f"{name}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        spec = {"pcell": kind, "params": params, "name": name, "out": str(path)}
        environment = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH, PCELL_SPEC=json.dumps(spec))
        run = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py")],
                             env=environment, capture_output=True, text=True)
        if run.returncode != 0 or not path.exists():
            sys.exit(f"draw.py: PCell {name} failed\n{run.stdout}{run.stderr}")
    library = gdstk.read_gds(str(path))
    cell = next(each for each in library.cells if each.name == name)
    return cell.copy(name, deep_copy=True)


def shapes(cell, layer):
    """Bounding boxes of a flat cell's polygons on one layer, sorted by x."""
    found = [polygon for polygon in cell.polygons if polygon.layer == layer and polygon.datatype == 0]
    boxes = [polygon.bounding_box() for polygon in gdstk.boolean(found, [], "or")]
    return sorted(((a[0], a[1], b[0], b[1]) for a, b in boxes), key=lambda box: (box[0], box[1]))


# ==============================================================================
# Drawing helpers
# ==============================================================================

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=LAYER[layer]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer], texttype=LABEL_TYPE))


def via1(cell, x, y):
    box(cell, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via_array(cell, via, lower, upper, x0, y0, x1, y1):
    """Vias of 0.19 um at a 0.41 um pitch over a rectangle, with both metals."""
    box(cell, lower, x0, y0, x1, y1)
    box(cell, upper, x0, y0, x1, y1)
    columns = max(1, int((x1 - x0 - 0.1 - 0.19) / 0.41) + 1)
    rows = max(1, int((y1 - y0 - 0.1 - 0.19) / 0.41) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * 0.41 / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * 0.41 / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * 0.41, bottom + row * 0.41
            box(cell, via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_contact(cell, x0, x1, edge, direction):
    """Poly contact beyond one end of a gate finger. Returns the centre of its Metal1 pad."""
    centre = (x0 + x1) / 2
    near = edge + direction * 0.35
    far = near + direction * 0.16
    box(cell, "gatpoly", x0, edge, x1, far + direction * 0.07)
    box(cell, "cont", centre - 0.08, near, centre + 0.08, far)
    box(cell, "metal1", centre - 0.13, near - direction * 0.1, centre + 0.13, far + direction * 0.1)
    return centre, (near + far) / 2


def tie(cell, x0, y0, x1, y1, well):
    """A tap strip of Activ, contacts and Metal1; p+ for the substrate, n+ in a well."""
    box(cell, "activ", x0, y0, x1, y1)
    box(cell, "metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if not well:
        box(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    count = int((x1 - x0 - 0.14 - 0.16) / 0.36) + 1
    left = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
    y = (y0 + y1) / 2
    for index in range(count):
        x = left + index * 0.36
        box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def place(cell, device, x, y, mirror=False):
    """A flat copy of a PCell at (x, y), mirrored about the x axis if asked."""
    reference = gdstk.Reference(device, (x, y), x_reflection=mirror)
    for polygon in reference.get_polygons():
        cell.add(polygon)
    return [(x + a, y + (-d if mirror else b), x + c, y + (-b if mirror else d))
            for a, b, c, d in shapes(device, LAYER["metal1"])], \
           [(x + a, y + (-d if mirror else b), x + c, y + (-b if mirror else d))
            for a, b, c, d in shapes(device, LAYER["gatpoly"])]


# ==============================================================================
# chop_in
# ==============================================================================

def chop_in():
    cell = gdstk.Cell("chop_in")
    nmos_pair = pcell("nmos", w="6u", l="0.3u", ng="2")
    pmos_pair = pcell("pmos", w="12u", l="0.3u", ng="2")
    nmos_hold = pcell("nmos", w="1u", l="0.3u", ng="1")
    pmos_hold = pcell("pmos", w="2u", l="0.3u", ng="1")
    nmos_level = pcell("nmos", w="2u", l="0.3u", ng="2")
    pmos_level = pcell("pmos", w="4u", l="0.3u", ng="2")

    # columns and gates, left side mirrored by the right
    groups = [
        (0.0,  nmos_pair,  pmos_pair,  ["OP", "IP", "ON"],  ["PS", "PX"]),
        (3.16, nmos_hold,  pmos_hold,  ["OP", "ON"],        ["HOLD"]),
        (5.64, nmos_level, pmos_level, ["OP", "VCM", "ON"], ["HOLD", "HOLD"]),
        (8.80, nmos_pair,  pmos_pair,  ["OP", "IN", "ON"],  ["PX", "PS"]),
    ]
    pmos_bottom, pmos_top = 6.3, 12.3
    strips, gates = [], []
    for x, nmos, pmos, strip_nets, gate_nets in groups:
        n_strips, n_gates = place(cell, nmos, x, 0.0)
        height = shapes(pmos, LAYER["activ"])[0][3]
        p_strips, p_gates = place(cell, pmos, x, pmos_top - height)
        for net, strip in zip(strip_nets, n_strips):
            strips.append((net, strip[0], strip[2]))
        for net, poly in zip(gate_nets, n_gates):
            gates.append(("nmos", net, poly))
        for net, poly in zip(gate_nets, p_gates):
            gates.append(("pmos", net + "B", poly))

    # source and drain columns through the channel
    bus_y = {"OP": 4.05, "ON": 5.05}
    for net, x0, x1 in strips:
        box(cell, "metal1", x0, 0.0, x1, pmos_top)
        if net in bus_y:
            via1(cell, (x0 + x1) / 2, bus_y[net])
        else:
            label(cell, "metal1", net, (x0 + x1) / 2, 4.55)
    left, right = strips[0][1] - 0.3, strips[-1][2] + 0.3
    for net, y in bus_y.items():
        box(cell, "metal2", left, y - 0.25, right, y + 0.25)
        label(cell, "metal2", net, left + 0.3, y)

    # gate buses, NMOS below and PMOS above
    order = {"PS": 0, "PX": 1, "HOLD": 2, "PSB": 0, "PXB": 1, "HOLDB": 2}
    for kind, net, (x0, y0, x1, y1) in gates:
        direction = -1 if kind == "nmos" else 1
        edge = y0 + 0.18 if kind == "nmos" else y1 - 0.18
        x, y = gate_contact(cell, x0, x1, edge, direction)
        bus = edge + direction * (1.3 + order[net])
        box(cell, "metal1", x - 0.13, y, x + 0.13, bus + direction * 0.2)
        via1(cell, x, bus)
    for net, index in order.items():
        y = (-1.3 - index) if not net.endswith("B") else (pmos_top + 1.3 + index)
        box(cell, "metal2", left, y - 0.25, right, y + 0.25)
        label(cell, "metal2", net, left + 0.3, y)

    # substrate and well ties
    tie(cell, left, -5.0, right, -4.2, well=False)
    label(cell, "metal1", "VSS", left + 0.5, -4.6)
    tie(cell, left, pmos_top + 4.2, right, pmos_top + 5.2, well=True)
    label(cell, "metal1", "VDD", left + 0.5, pmos_top + 4.7)
    box(cell, "nwell", left - 0.5, pmos_bottom - 0.6, right + 0.5, pmos_top + 5.7)
    return cell


# ==============================================================================
# ota_pair
# ==============================================================================

def pair_row(cell, kind, size, y, sources, drains):
    """One ABBA row on a single diffusion, ended by a dummy gate at each side."""
    fingers = size["fingers"]
    finger_w = size["w"] / fingers
    count = 2 * fingers + 2
    row = pcell(kind, w=f"{finger_w * count:g}u", l=f"{size['l']:g}u", ng=str(count))
    right = shapes(row, LAYER["activ"])[-1][2]
    top = y + finger_w

    # finger order: A on GP drains to drains[0], B on GN to drains[1], D a dummy;
    # the odd strips and both row ends are sources
    order = "D" + "AABBBBAA" * (fingers // 4) + "D"
    strips, polys = place(cell, row, 0.0, y)
    strip_nets = []
    for index in range(len(strips)):
        pair = set(order[max(index - 1, 0):index + 1])
        if index % 2 or "D" in pair:
            strip_nets.append(sources)
        else:
            assert len(pair) == 1, "a drain strip between two devices"
            strip_nets.append(drains[0] if pair == {"A"} else drains[1])

    # drain and source buses over the fingers
    inset = min(0.8, finger_w / 2 - 0.7)
    bus_y = {drains[0]: y + inset, sources: y + finger_w / 2, drains[1]: top - inset}
    for net, (x0, _, x1, _) in zip(strip_nets, strips):
        via1(cell, (x0 + x1) / 2, bus_y[net])

    # gates to GP (bus 0) and GN (bus 1) above the row
    gate_bus = {"A": top + 1.3, "B": top + 2.3}
    dummy_x = []
    for letter, (x0, _, x1, _) in zip(order, polys):
        if letter == "D":
            dummy_x.append((x0 + x1) / 2)
            continue
        gx, gy = gate_contact(cell, x0, x1, top, 1)
        box(cell, "metal1", gx - 0.13, gy, gx + 0.13, gate_bus[letter] + 0.2)
        via1(cell, gx, gate_bus[letter])

    # dummy gates to the source net below the row
    strap = y - 1.0
    for x in dummy_x:
        gx, gy = gate_contact(cell, x - 0.5, x + 0.5, y, -1)
        box(cell, "metal1", gx - 0.13, strap - 0.2, gx + 0.13, gy)
        via1(cell, gx, strap)
    box(cell, "metal2", dummy_x[0] - 0.25, strap - 0.25, right + 1.45, strap + 0.25)
    box(cell, "metal2", right + 0.95, strap - 0.25, right + 1.45, bus_y[sources])
    if kind == "pmos":
        box(cell, "psd", -0.18, y - 0.3, right + 0.18, top + 0.3)
    return right, bus_y, min(0.3, inset - 0.33), gate_bus


def ota_pair():
    cell = gdstk.Cell("ota_pair")
    left = -7.0
    connector_x = {"GP": -3.5, "GN": -2.0}
    drain_x = left + 0.5

    # NMOS row on its substrate ties, drains out to the cascodes
    n_right, n_bus, n_half, n_gates = pair_row(cell, "nmos", OTA_PAIR["nmos"], 0.0, "SN", ("DNN", "DNP"))
    n_top = OTA_PAIR["nmos"]["w"] / OTA_PAIR["nmos"]["fingers"]

    # PMOS row in a well on SP
    p_bottom = n_top + 7.0
    p_right, p_bus, p_half, p_gates = pair_row(cell, "pmos", OTA_PAIR["pmos"], p_bottom, "SP", ("X1N", "X1P"))
    p_top = p_bottom + OTA_PAIR["pmos"]["w"] / OTA_PAIR["pmos"]["fingers"]
    right = max(n_right, p_right) + 2.0

    for buses, half, gate_bus, source, row_right in ((n_bus, n_half, n_gates, "SN", n_right),
                                                     (p_bus, p_half, p_gates, "SP", p_right)):
        for net, y in buses.items():
            if net == source:
                box(cell, "metal2", 0.0, y - half, row_right + 1.5, y + half)
            else:
                box(cell, "metal2", drain_x, y - half, row_right, y + half)
                label(cell, "metal2", net, drain_x + 0.3, y)
        for letter, y in gate_bus.items():
            net = "GP" if letter == "A" else "GN"
            box(cell, "metal2", connector_x[net] - 0.5, y - 0.25, row_right, y + 0.25)
    label(cell, "metal2", "SN", n_right + 1.0, n_bus["SN"])
    label(cell, "metal2", "SP", p_right + 1.0, p_bus["SP"])

    # gate connectors on Metal3
    for net, x in connector_x.items():
        letter = "A" if net == "GP" else "B"
        ys = [n_gates[letter], p_gates[letter]]
        box(cell, "metal3", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        for y in ys:
            via_array(cell, "via2", "metal2", "metal3", x - 0.3, y - 0.25, x + 0.3, y + 0.25)
        label(cell, "metal3", net, x, (ys[0] + ys[1]) / 2)

    # substrate tie under the NMOS row, well tie under the PMOS row
    tie(cell, left, -2.2, right, -1.4, well=False)
    label(cell, "metal1", "VSS", left + 0.5, -1.8)
    well_y = p_bottom - 2.0
    well_right = p_right + 2.0
    tie(cell, 0.0, well_y - 0.5, well_right, well_y + 0.5, well=True)
    link = p_right + 1.2
    box(cell, "metal2", link - 0.25, well_y, link + 0.25, p_bus["SP"])
    via1(cell, link, well_y)
    box(cell, "nwell", -0.8, well_y - 1.0, well_right + 0.5, max(p_gates.values()) + 1.0)

    # VDD reaches no device here: the well sits on SP, and the pin only carries the supply across
    supply_y = max(p_gates.values()) + 3.0
    box(cell, "metal2", left, supply_y - 0.25, right, supply_y + 0.25)
    label(cell, "metal2", "VDD", left + 0.5, supply_y)
    return cell


# ==============================================================================
# cap_array
# ==============================================================================

COLUMNS, ROWS = 19, 12
PITCH_X, PITCH_Y = 10.0, 13.6
SIDE = {"GP": ("CIP", "DSP", "FBP"), "GN": ("CIN", "DSN", "FBN")}

# track slot below a row for Cin, Cdsl and Cfb; the Cfb track is shielded by the other two
SLOT = (0, 2, 1)


def mirror(spot):
    """The site opposite one through the array's centre."""
    return COLUMNS - 1 - spot[0], ROWS - 1 - spot[1]


def cap_floorplan():
    """Bottom-plate net of every active unit, keyed by (column, row) from the top left, and the spare sites."""
    # Each GN row lies opposite a GP row through the centre, and the GN side is the
    # GP side turned through the centre, so both Cin centroids fall on the centre.
    gp_rows = (1, 3, 4, 5, 9, 11)
    row_top = ["GP" if row in gp_rows else "GN" for row in range(ROWS)]
    feedback = (9, 5)
    spare = (18, 5)
    dsl = [(0, 5), (9, 3), (4, 1), (14, 1), (4, 11), (14, 11), (2, 3), (16, 3), (2, 9), (16, 9)]
    sites = {"GP": (feedback, spare, dsl),
             "GN": (mirror(feedback), mirror(spare), [mirror(spot) for spot in dsl])}
    plan, spares = {}, []
    for row, top in enumerate(row_top):
        cin, cdsl, cfb = SIDE[top]
        feedback_spot, spare_spot, dsl_spots = sites[top]
        for column in range(COLUMNS):
            spot = (column, row)
            if spot == spare_spot:
                spares.append(spot)
                continue
            plan[spot] = cfb if spot == feedback_spot else cdsl if spot in dsl_spots else cin
    return row_top, plan, spares


def cap_array():
    cell = gdstk.Cell("cap_array")
    unit = pcell("cmim", w="7.4u", l="7.4u")
    row_top, plan, spares = cap_floorplan()

    # unit origin is its MIM corner; Metal5 reaches 0.6 um beyond, TopMetal1 lies 0.55 um inside
    def origin(column, row):
        return column * PITCH_X, -row * PITCH_Y

    def add_unit(column, row):
        x, y = origin(column, row)
        cell.add(gdstk.Reference(unit, (x, y)))
        return x, y

    # active units, their top-plate rows and bottom-plate stubs
    gap_top = -0.6
    slot_y = [gap_top - 0.6, gap_top - 2.0, gap_top - 3.4]
    tracks = {}
    for (column, row), net in sorted(plan.items()):
        x, y = add_unit(column, row)
        slot = SLOT[SIDE[row_top[row]].index(net)]
        track_top = y + slot_y[slot]
        box(cell, "metal5", x + 3.2, y - 0.6, x + 4.2, track_top - 0.8)
        via_array(cell, "via4", "metal4", "metal5", x + 3.2, track_top - 0.8, x + 4.2, track_top)
        tracks.setdefault((row, net), []).append(x + 3.7)
        # row ends get half a bridge, so every unit has the same TopMetal1 over its edges
        if (column + 1, row) in plan:
            box(cell, "topmetal1", x + 6.85, y + 2.7, x + PITCH_X + 0.55, y + 4.7)
        else:
            box(cell, "topmetal1", x + 6.85, y + 2.7, x + 8.5, y + 4.7)
        if (column - 1, row) not in plan:
            box(cell, "topmetal1", x - 1.1, y + 2.7, x + 0.55, y + 4.7)

    # spare sites at row ends, both plates bridged to the ring dummy beside them
    for column, row in spares:
        x, y = add_unit(column, row)
        side = 1 if column == COLUMNS - 1 else -1
        near, far = (x + 6.85, x + PITCH_X + 0.55) if side > 0 else (x - PITCH_X + 6.85, x + 0.55)
        box(cell, "topmetal1", near, y + 2.7, far, y + 4.7)
        near, far = (x + 7.9, x + PITCH_X - 0.5) if side > 0 else (x - PITCH_X + 7.9, x - 0.5)
        box(cell, "metal5", near, y + 2.7, far, y + 4.7)

    # dummy ring with each top plate tied to its bottom plate beside the array
    ring = [(column, row) for column in range(-1, COLUMNS + 1) for row in (-1, ROWS)]
    ring += [(column, row) for row in range(ROWS) for column in (-1, COLUMNS)]
    for column, row in ring:
        x, y = add_unit(column, row)
        if row == -1:
            step = (0, 1)
        elif row == ROWS:
            step = (0, -1)
        else:
            step = (-1 if column == -1 else 1, 0)
        cx, cy = x + 3.7, y + 3.7
        if step[0]:
            edge = cx + step[0] * 4.3
            box(cell, "metal5", edge, cy - 1.0, edge + step[0] * 2.5, cy + 1.0)
            box(cell, "topmetal1", cx + step[0] * 3.15, cy - 1.0, edge + step[0] * 2.5, cy + 1.0)
            via = edge + step[0] * 1.25
            box(cell, "topvia1", via - 0.21, cy - 0.21, via + 0.21, cy + 0.21)
        else:
            edge = cy + step[1] * 4.3
            box(cell, "metal5", cx - 1.0, edge, cx + 1.0, edge + step[1] * 2.5)
            box(cell, "topmetal1", cx - 1.0, cy + step[1] * 3.15, cx + 1.0, edge + step[1] * 2.5)
            via = edge + step[1] * 1.25
            box(cell, "topvia1", cx - 0.21, via - 0.21, cx + 0.21, via + 0.21)
    for column in range(-1, COLUMNS):
        for row in (-1, ROWS):
            x, y = origin(column, row)
            box(cell, "metal5", x + 7.9, y + 2.7, x + PITCH_X - 0.5, y + 4.7)
    for row in range(-1, ROWS):
        for column in (-1, COLUMNS):
            x, y = origin(column, row)
            box(cell, "metal5", x + 2.7, y - 0.5, x + 4.7, y - PITCH_Y + 7.9)
    x, y = origin(-1, -1)
    label(cell, "metal5", "VSS", x + 3.7, y + 3.7)

    # substrate tie beside the corner dummy, stacked up to its Metal5
    tie(cell, x - 6.0, y + 3.2, x - 1.0, y + 4.2, well=False)
    box(cell, "metal5", x - 3.5, y + 3.2, x - 0.5, y + 4.2)
    for via, lower, upper in (("via1", "metal1", "metal2"), ("via2", "metal2", "metal3"),
                              ("via3", "metal3", "metal4"), ("via4", "metal4", "metal5")):
        via_array(cell, via, lower, upper, x - 3.0, y + 3.3, x - 1.5, y + 4.1)

    # top-plate rows out through the gap below each row, GP to the left and GN to the right
    west, east = origin(-1, 0)[0] - 9.0, origin(COLUMNS, 0)[0] + 7.4 + 9.0
    for row, top in enumerate(row_top):
        columns = sorted(column for column, place_row in plan if place_row == row)
        first, last = columns[0], columns[-1]
        _, y = origin(0, row)
        band = (y - 1.6, y - 3.6)
        if top == "GP":
            x = origin(first, row)[0]
            box(cell, "topmetal1", x + 0.55, y + 0.55, x + 2.55, band[1])
            box(cell, "topmetal1", west, band[0], x + 2.55, band[1])
        else:
            x = origin(last, row)[0]
            box(cell, "topmetal1", x + 4.85, y + 0.55, x + 6.85, band[1])
            box(cell, "topmetal1", x + 4.85, band[0], east, band[1])
    bottom, upper = origin(0, ROWS - 1)[1] - 4.0, origin(0, 0)[1] - 1.0
    box(cell, "topmetal1", west - 3.0, bottom, west, upper)
    box(cell, "topmetal1", east, bottom, east + 3.0, upper)
    label(cell, "topmetal1", "GP", west - 1.5, upper - 1.0)
    label(cell, "topmetal1", "GN", east + 1.5, upper - 1.0)

    # bottom-plate tracks on Metal4, GP side to the right and GN side to the left
    bus_x = {}
    for index, net in enumerate(SIDE["GP"]):
        bus_x[net] = east + 5.0 + 2.0 * index
    for index, net in enumerate(SIDE["GN"]):
        bus_x[net] = west - 5.0 - 2.0 * index
    reach = {}
    for (row, net), xs in tracks.items():
        slot = SLOT[SIDE[row_top[row]].index(net)]
        _, y = origin(0, row)
        top_y = y + slot_y[slot]
        bus = bus_x[net]
        box(cell, "metal4", min(min(xs) - 0.5, bus - 0.5), top_y - 0.8, max(max(xs) + 0.5, bus + 0.5), top_y)
        via_array(cell, "via3", "metal3", "metal4", bus - 0.5, top_y - 0.8, bus + 0.5, top_y)
        reach.setdefault(net, []).append(top_y)
    for net, ys in reach.items():
        box(cell, "metal3", bus_x[net] - 0.5, min(ys) - 0.8, bus_x[net] + 0.5, max(ys))
        label(cell, "metal3", net, bus_x[net], max(ys) - 0.4)
    return cell


# ==============================================================================
# Output
# ==============================================================================

def main():
    makers = {"chop_in": chop_in, "cap_array": cap_array, "ota_pair": ota_pair}
    chosen = sys.argv[1:] or list(makers)
    OUT.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        cell = makers[name]()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(str(OUT / f"{name}.gds"))
        print(f"draw.py: wrote build/gds/{name}.gds")


if __name__ == "__main__":
    main()
