"""usage: metal_space.py GDS... (exit 1 on a hit, 2 on a file that can't be judged)"""
import sys

import klayout.db as db

# layer, datatype, width above which the rule holds, least space, both in nm
RULES = {
    "Metal1": (8, 0, 300, 220),
    "Metal2": (10, 0, 390, 240),
    "Metal3": (30, 0, 390, 240),
    "Metal4": (50, 0, 390, 240),
    "Metal5": (67, 0, 390, 240),
}
# parallel run over which the rule holds
RUN = 1000

hits_total = 0
for path in sys.argv[1:]:
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"metal_space: cannot read {path}: {error}")
        sys.exit(2)
    if layout.dbu != 0.001 or len(layout.top_cells()) != 1:
        print(f"metal_space: {path} is not one top cell on a 1 nm grid")
        sys.exit(2)
    top = layout.top_cell()
    metal1 = layout.find_layer(*RULES["Metal1"][:2])
    if metal1 is None or db.Region(top.begin_shapes_rec(metal1)).is_empty():
        print(f"metal_space: {path} has no Metal1 on {RULES['Metal1'][:2]}")
        sys.exit(2)
    for name, (number, datatype, width, space) in RULES.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        wide = region.sized(-width // 2).sized(width // 2)
        pairs = region.space_check(space, False, db.Metrics.Projection, None, RUN + 1, None)
        hits = []
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                if not (db.Region(edge.bbox().enlarged(2, 2)) & wide).is_empty():
                    hits.append(pair)
                    break
        hits_total += len(hits)
        print(f"{top.name} {name}: {len(hits)}")
        for pair in hits[:3]:
            print(f"    {pair.first} {pair.second} {pair.distance() / 1000:.3f} um")

sys.exit(1 if hits_total else 0)
