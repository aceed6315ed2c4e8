# Metal plates no wider than 35 um and MIM plates no more than 33.8 um a side.
# The kit's Slt.i flags a plate over 35 um x 35 um only when it has too few slits, never when it
# has none, and a MIM may carry no slits (Slt.e1), so a plate over a MIM has to stay under the size
# that needs slits: 33.8 um of MIM and the 0.6 um Metal5 enclosure of MIM.c make 35.0 um. The
# bottom plates reach down to Metal1 under the MIMs, so every metal is measured.
import os
import sys

import klayout.db as db

# Kit layers, drawing datatype (sg13g2.lyp)
METALS = (("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0)))
MIM = (36, 0)

PLATE_LIMIT = 35.0
MIM_LIMIT = 33.8
LISTED = 10


def whole_units(length, dbu):
    units = length / dbu
    if abs(units - round(units)) > 1e-6:
        raise ValueError(f"{length} um is no whole number of database units of {dbu} um")
    return round(units)


def merged(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def offenders(name, boxes, dbu):
    boxes = sorted(boxes, key=lambda box: (box.left, box.bottom))
    for box in boxes[:LISTED]:
        print(f"plate_width:   {name} {box_text(box, dbu)}")
    if len(boxes) > LISTED:
        print(f"plate_width:   {name} and {len(boxes) - LISTED} more")


# A plate is over the limit where an opening by half the limit leaves something, as Slt.i finds
# plates. At exactly the limit the shrink leaves a line of no area, which KLayout drops.
def check_metal(top_name, name, region, dbu):
    half = whole_units(PLATE_LIMIT / 2, dbu)
    wide = [polygon.bbox() for polygon in region.each()
            if not db.Region(polygon).sized(-half).is_empty()]
    if wide:
        print(f"plate_width: {top_name} {name} {region.count()} plates, "
              f"{len(wide)} wider than {PLATE_LIMIT:.2f} um: FAIL")
        offenders(name, wide, dbu)
    else:
        print(f"plate_width: {top_name} {name} {region.count()} plates, "
              f"none wider than {PLATE_LIMIT:.2f} um: pass")
    return not wide


def check_mim(top_name, region, dbu):
    limit = whole_units(MIM_LIMIT, dbu)
    boxes = [polygon.bbox() for polygon in region.each()]
    large = [box for box in boxes if max(box.width(), box.height()) > limit]
    if not boxes:
        print(f"plate_width: {top_name} MIM 0 plates, at most {MIM_LIMIT:.2f} um a side: pass")
        return True
    largest = max(max(box.width(), box.height()) for box in boxes)
    verdict = "FAIL" if large else "pass"
    print(f"plate_width: {top_name} MIM {len(boxes)} plates, largest side {largest * dbu:.3f} um, "
          f"at most {MIM_LIMIT:.2f} um a side: {verdict}")
    offenders("MIM", large, dbu)
    return not large


def plate_width(gds_path):
    if not os.path.isfile(gds_path):
        raise ValueError(f"no GDS {gds_path}")
    layout = db.Layout()
    layout.read(gds_path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds_path} has {len(tops)} top cells, not one")
    top = tops[0]
    metals = [(name, merged(layout, top, layer)) for name, layer in METALS]
    if all(region.is_empty() for name, region in metals):
        raise ValueError(f"{top.name} in {gds_path} has no metal shape")
    passed = True
    for name, region in metals:
        passed = check_metal(top.name, name, region, layout.dbu) and passed
    return check_mim(top.name, merged(layout, top, MIM), layout.dbu) and passed


try:
    if not plate_width(gds):
        sys.exit(1)
except Exception as error:
    print(f"plate_width: {error}")
    sys.exit(2)
