# ---------------------------------------------------------------------------
# rules.py  wide-line spacing check on drawn metal
# ---------------------------------------------------------------------------
# The kit's KLayout deck reports no Mn.e item for two wide Metal3 lines 0.22 um
# apart over 28.9 um; this stands in for its M1.e, M1.f, Mn.e, Mn.f and TM2.bR
# with the deck's own conditions.
import argparse
import os
import sys

import klayout.db as db

# rules: name, layer, space, width, run (um)
RULES = [
    ("m1_wide_space",     (8, 0),   0.22,  0.30,  1.0),
    ("m1_wide10_space",   (8, 0),   0.60, 10.00, 10.0),
    ("m2_wide_space",     (10, 0),  0.24,  0.39,  1.0),
    ("m2_wide10_space",   (10, 0),  0.60, 10.00, 10.0),
    ("m3_wide_space",     (30, 0),  0.24,  0.39,  1.0),
    ("m3_wide10_space",   (30, 0),  0.60, 10.00, 10.0),
    ("m4_wide_space",     (50, 0),  0.24,  0.39,  1.0),
    ("m4_wide10_space",   (50, 0),  0.60, 10.00, 10.0),
    ("m5_wide_space",     (67, 0),  0.24,  0.39,  1.0),
    ("m5_wide10_space",   (67, 0),  0.60, 10.00, 10.0),
    ("tm2_wide_space",    (134, 0), 5.00,  5.00, 50.0),
]
LAYER_NAMES = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4",
               (67, 0): "Metal5", (134, 0): "TopMetal2"}
IND = (27, 0)


def fail(message):
    print(f"rules.py: {message}", file=sys.stderr)
    sys.exit(2)


def load(path, cell_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            fail(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# one rule on one layer
def wide_space_violations(metal, wide_source, space, width, run, dbu):
    # Sizing in and back out by half the width keeps only parts strictly wider.
    half = round(width / 2 / dbu)
    wide = wide_source.sized(-half).sized(half)
    metal_edges = metal.edges()
    wide_edges = metal_edges & wide.edges()
    # The run is a wide edge's projection onto the facing edge, above the length.
    pairs = wide_edges.separation_check(metal_edges, round(space / dbu), False,
                                        db.Metrics.Projection, None,
                                        round(run / dbu) + 1, None)
    # Two wide lines face each other twice; keep one of each pair.
    found = {}
    for pair in pairs.each():
        key = tuple(sorted(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                           for edge in (pair.first, pair.second)))
        found.setdefault(key, pair)
    return sorted(found.values(), key=lambda pair: (pair.bbox().left, pair.bbox().bottom))


def check(layout, cell):
    dbu = layout.dbu
    regions = {}
    total = 0
    ind = flat_region(layout, cell, IND)
    for name, layer, space, width, run in RULES:
        if layer not in regions:
            regions[layer] = flat_region(layout, cell, layer)
        metal = regions[layer]
        # TopMetal2 under IND is not counted as wide, as in the deck.
        wide_source = metal - ind if layer == (134, 0) else metal
        violations = wide_space_violations(metal, wide_source, space, width, run, dbu)
        total += len(violations)
        print(f"{name}_violations = {len(violations)}")
        for pair in violations:
            box = pair.bbox()
            print(f"  {LAYER_NAMES[layer]} at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um:"
                  f" space {pair.distance() * dbu:.3f} um < {space} um"
                  f" beside a line wider than {width} um")
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description="wide-line spacing check on drawn metal")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    layout, cell = load(args.gds, args.cell)
    print(f"cell {cell.name} in {args.gds}")
    sys.exit(1 if check(layout, cell) else 0)


if __name__ == "__main__":
    main()
