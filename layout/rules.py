#!/usr/bin/env python3
import math
import sys

import numpy as np
import klayout.db as db

# GDS layer/datatype pairs (the kit's layer table)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

USAGE = "usage: rules.py [--netlist FILE.spice] FILE.gds [FILE.gds ...]"

LU_B_MAX_UM = 20.0
SAMPLE_UM = 0.1

# (layer, wider than, parallel run above, space) in um
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24), ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24), ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24), ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24), ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:
        raise RuleError(f"{path}: not a readable layout ({err})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected exactly one")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes_um(reg, dbu):
    """Manhattan decomposition of a region into boxes, in um, as an (n, 4) array."""
    rows = []
    for poly in reg.decompose_trapezoids_to_region().each():
        box = poly.bbox()
        if poly.area() != box.area():
            raise RuleError("a non-Manhattan shape on a checked layer")
        rows.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(rows, dtype=float).reshape(-1, 4)


def distance_to_boxes(px, py, boxes):
    dx = np.maximum(np.maximum(boxes[None, :, 0] - px[:, None], 0.0), px[:, None] - boxes[None, :, 2])
    dy = np.maximum(np.maximum(boxes[None, :, 1] - py[:, None], 0.0), py[:, None] - boxes[None, :, 3])
    return np.hypot(dx, dy).min(axis=1)


def tie_distance(layout, top):
    """Largest distance (um) from any N+ active area outside NWell to a substrate tie, and the
    number of N+ areas that have a part beyond the limit."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0, 0
    tie_boxes = boxes_um(ties, layout.dbu)
    worst_all = 0.0
    errors = 0
    for poly in nplus.each():
        worst = 0.0
        for x0, y0, x1, y1 in boxes_um(db.Region(poly), layout.dbu):
            nx = max(2, int(math.ceil((x1 - x0) / SAMPLE_UM)) + 1)
            ny = max(2, int(math.ceil((y1 - y0) / SAMPLE_UM)) + 1)
            gx, gy = np.meshgrid(np.linspace(x0, x1, nx), np.linspace(y0, y1, ny))
            if len(tie_boxes) == 0:
                worst = math.inf
                break
            worst = max(worst, float(distance_to_boxes(gx.ravel(), gy.ravel(), tie_boxes).max()))
        worst_all = max(worst_all, worst)
        if worst > LU_B_MAX_UM:
            errors += 1
    return worst_all, errors


def wide_parts(poly_region, wider_than, dbu):
    half = int(round(wider_than / 2 / dbu))
    return poly_region.sized(-half).sized(half) & poly_region


def wide_space_errors(layout, top):
    """Edge pairs closer than the space a wide line needs, per rule, with places."""
    dbu = layout.dbu
    found = []
    for name, wider, run, space in WIDE_RULES:
        metal = region(layout, top, METALS[name])
        polys = list(metal.each())
        for i, poly in enumerate(polys):
            own = db.Region(poly)
            wide = wide_parts(own, wider, dbu)
            if wide.is_empty():
                continue
            others = db.Region()
            for j, other in enumerate(polys):
                if j != i:
                    others.insert(other)
            pairs = wide.separation_check(
                others, int(round(space / dbu)), False, db.Metrics.Euclidian, None,
                int(round(run / dbu)) + 1, None)
            for pair in pairs.each():
                box = pair.bbox()
                found.append((name, space, box.center().x * dbu, box.center().y * dbu))
    return found


def check(path):
    layout, top = load(path)
    lu_max, lu_errors = tie_distance(layout, top)
    spaces = wide_space_errors(layout, top)
    return top.name, lu_max, lu_errors, spaces


def subcircuits(path):
    try:
        with open(path) as netlist:
            names = {line.split()[1].lower() for line in netlist
                     if line.lower().startswith(".subckt") and len(line.split()) > 1}
    except OSError as err:
        raise RuleError(f"{path}: netlist not readable ({err})")
    if not names:
        raise RuleError(f"{path}: no subcircuit in the netlist")
    return names


# Each GDS's top cell is judged flattened. With --netlist, each top cell must be a subcircuit of
# that netlist, the circuit that the figures are reported for.
def main(argv):
    args = argv[1:]
    netlist = None
    if args[:1] == ["--netlist"]:
        if len(args) < 2:
            print(USAGE, file=sys.stderr)
            return 2
        netlist, args = args[1], args[2:]
    if not args:
        print(USAGE, file=sys.stderr)
        return 2
    lu_worst = 0.0
    lu_total = 0
    space_total = 0
    try:
        known = subcircuits(netlist) if netlist else None
        for path in args:
            name, lu_max, lu_errors, spaces = check(path)
            if known is not None and name.lower() not in known:
                raise RuleError(f"{path}: top cell {name} is not a subcircuit of {netlist}")
            print(f"{name}: N+ to substrate tie at most {lu_max:.2f} um, {lu_errors} areas beyond {LU_B_MAX_UM:g} um")
            for layer, space, x, y in spaces:
                print(f"{name}: {layer} closer than {space} um beside a wide line at ({x:.3f}, {y:.3f})")
            lu_worst = max(lu_worst, lu_max)
            lu_total += lu_errors
            space_total += len(spaces)
    except RuleError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    if math.isinf(lu_worst):
        print("error: N+ active area with no substrate tie in the layout", file=sys.stderr)
        return 1
    print(f"lu_b_max_um = {lu_worst:.3f}")
    print(f"lu_b_errors = {lu_total}")
    print(f"wide_space_errors = {space_total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
