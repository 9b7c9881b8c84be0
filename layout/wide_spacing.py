# ------------------------------------------------------------------------------------------------------------
# wide_spacing.py   Space beside wide metal lines on the drawn detector, notches inside one shape included
# ------------------------------------------------------------------------------------------------------------
# The kit's rules M1.e, M1.f, Mn.e and Mn.f set a larger space beside a line wider than w over a parallel run of
# more than r. The kit's deck measures them from a shape to the wide part of another shape, so a notch between a
# narrow line and a wide part of one merged shape is not measured. This script measures both, with the kit's own
# values, and stops `make layout` on any miss.
#
#     python layout/wide_spacing.py [build/layout/detector.gds]
import json
import os
import sys

import klayout.db as db

GDS = "build/layout/detector.gds"
TOP = "detector"
RULES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                     "rule_decks", "sg13g2_tech_default.json")

# rule name, drawn layer, and the kit's keys for the space, the width and the parallel run
CHECKS = [("M1.e", (8, 0), "M1_e"), ("M1.f", (8, 0), "M1_f")]
for _metal, _layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    CHECKS += [(f"M{_metal}.e", _layer, "Mn_e"), (f"M{_metal}.f", _layer, "Mn_f")]


def misses(region, width, run, space):
    """Edge pairs under space apart, over a run of more than run, with one side on a part wider than width.
    Sizes are in database units; region is one layer, flattened."""
    region = region.merged()
    half = width // 2
    wide = region.sized(-half).sized(half)
    wide_sides = wide.edges() & region.edges()

    # space_check measures between shapes and inside one (notches); Projection keeps only the parallel run
    pairs = region.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        if any((db.Edges([edge]) & wide_sides).length() > run for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def check(path, rules_path=RULES):
    """Every rule of CHECKS on the top cell of path: a list of (rule, width, run, space, places of the misses), in
    um. A layer that the layout does not draw is an error, as a wrong layer number would otherwise pass."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no layout (make layout draws it)")
    with open(rules_path) as handle:
        values = json.load(handle)["drc_rules"]
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(TOP)
    if top is None:
        raise ValueError(f"{path}: no cell {TOP}")
    dbu = layout.dbu
    results = []
    for name, layer, key in CHECKS:
        space, width, run = values[key], values[f"{key}_w"], values[f"{key}_cr"]
        index = layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            raise ValueError(f"{path}: nothing drawn on layer {layer[0]}/{layer[1]} for {name}")
        found = misses(region, round(width / dbu), round(run / dbu), round(space / dbu))
        results.append((name, width, run, space, [pair.bbox().center().to_dtype(dbu) for pair in found]))
    return results


def main(argv):
    path = argv[1] if len(argv) > 1 else GDS
    failed = 0
    for name, width, run, space, places in check(path):
        where = ", ".join(f"({p.x:.2f}, {p.y:.2f})" for p in places[:3])
        more = f" and {len(places) - 3} more" if len(places) > 3 else ""
        print(f"{name}: {len(places)} under {space} um beside a line wider than {width} um over more than {run} um"
              + (f" at {where}{more}" if places else ""))
        failed += len(places)
    if failed:
        print(f"{path}: {failed} misses of the space beside wide lines")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
