# Total MIM area of one GDS's top cell against the kit's recommended area a chip (MIM.gR).
# signoff checks its cells placed side by side in one layout, where pa_unit's MIM counts once
# on its own and again in each pa_core unit, so the core is measured here on its own.
import json
import os
import sys

import klayout.db as db

MIM = (36, 0)


def kit_limit(pdk_root):
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    with open(path) as handle:
        rules = json.load(handle)
    try:
        return float(rules["drc_rules"]["Mim_gR"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path} holds no number for Mim_gR")


def mim_area(gds_path):
    if not os.path.isfile(gds_path):
        raise ValueError(f"no GDS {gds_path}")
    layout = db.Layout()
    layout.read(gds_path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds_path} has {len(tops)} top cells, not one")
    index = layout.find_layer(*MIM)
    if index is None:
        return tops[0].name, 0.0, 0
    region = db.Region(tops[0].begin_shapes_rec(index))
    region.merge()
    return tops[0].name, region.area() * layout.dbu ** 2, region.count()


def main():
    limit = kit_limit(pdk_root)
    name, area, count = mim_area(gds)
    verdict = "pass" if area <= limit else "FAIL"
    print(f"mim_area: {name} {area:.2f} um2 in {count} plates, at most {limit:.2f} um2: {verdict}")
    if area > limit:
        sys.exit(1)


try:
    main()
except Exception as error:
    print(f"mim_area: {error}")
    sys.exit(2)
