#!/usr/bin/env python3
# Latch-up and wide-metal rules measured on a GDS

import argparse
import math
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal2": 134}

LU_B_UM = 20.0

# Wide-line spacing: (layers, wider than um, run above um, space um)
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer, datatypes=(0,)):
    shapes = db.Region()
    for datatype in datatypes:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            shapes.insert(top.begin_shapes_rec(index))
    return shapes.merged()


# Grow a region by a radius with an inscribed 64-gon, so the reach is never overstated
def grow(shapes, radius_dbu):
    points = [db.Point(round(radius_dbu * math.cos(2 * math.pi * k / 64)), round(radius_dbu * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    circle = db.Polygon(points)
    grown = db.Region()
    for polygon in shapes.each():
        grown.insert(polygon.minkowski_sum(circle, False))
    return grown.merged()


def latchup(layout, top, limit_um=LU_B_UM):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV[0], (ACTIV[1],))
    psd = region(layout, top, PSD[0], (PSD[1],))
    nwell = region(layout, top, NWELL[0], (NWELL[1],))
    gates = region(layout, top, GATPOLY[0], (GATPOLY[1],))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell) - gates
    result = {"nplus_um2": nplus.area() * dbu * dbu, "ties": ties.count(), "far": []}
    if nplus.is_empty():
        result["reach_um"] = 0.0
        return result
    if ties.is_empty():
        result["far"] = [nplus.bbox().to_dtype(dbu)]
        result["reach_um"] = math.inf
        return result
    beyond = nplus - grow(ties, limit_um / dbu)
    result["far"] = [polygon.bbox().to_dtype(dbu) for polygon in beyond.each()]

    # Bracket the farthest N+ point from a tie to 0.1 um
    low, high = 0.0, limit_um if beyond.is_empty() else 4 * limit_um
    if not (nplus - grow(ties, high / dbu)).is_empty():
        result["reach_um"] = math.inf
        return result
    while high - low > 0.1:
        middle = (low + high) / 2
        if (nplus - grow(ties, middle / dbu)).is_empty():
            high = middle
        else:
            low = middle
    result["reach_um"] = high
    return result


def wide_spacing(shapes, dbu, wider_um, run_um, space_um):
    shrink = int(round(wider_um / 2 / dbu)) + 1
    wide = shapes.sized(-shrink).sized(shrink) & shapes
    if wide.is_empty():
        return []
    pairs = shapes.space_check(int(round(space_um / dbu)), False, db.Metrics.Projection, None,
                               int(round(run_um / dbu)) + 1, None)
    near = wide.sized(2)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & near).length() * dbu > run_um:
                found.append(pair)
                break
    return found


def spacing(layout, top):
    dbu = layout.dbu
    results = []
    for layers, wider, run, space in WIDE_RULES:
        for name in layers:
            shapes = region(layout, top, METALS[name], (0, 2))
            pairs = wide_spacing(shapes, dbu, wider, run, space) if not shapes.is_empty() else []
            results.append((name, wider, run, space, [pair.bbox().to_dtype(dbu) for pair in pairs]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds)
    except Unreadable as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: {args.gds}, top cell {top.name}")

    failed = False
    lu = latchup(layout, top)
    reach = "no N+" if lu["nplus_um2"] == 0 else f"farthest N+ within {lu['reach_um']:.1f} um of a tie"
    verdict = "fail" if lu["far"] else "pass"
    print(f"rules: LU.b {verdict}: {lu['nplus_um2']:.1f} um2 of N+ outside wells, {lu['ties']} substrate ties, {reach} (limit {LU_B_UM:g} um)")
    for box in lu["far"][:10]:
        print(f"rules:   N+ beyond {LU_B_UM:g} um of a tie in {box}")
    failed = failed or bool(lu["far"])

    for name, wider, run, space, places in spacing(layout, top):
        verdict = "fail" if places else "pass"
        print(f"rules: wide spacing {verdict}: {name}, {space:g} um beside lines wider than {wider:g} um over runs above {run:g} um, {len(places)} violations")
        for box in places[:10]:
            print(f"rules:   {name} space under {space:g} um at {box}")
        failed = failed or bool(places)

    print(f"rules: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
