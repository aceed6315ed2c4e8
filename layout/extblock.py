# Magic writes rppd without EXTBlock (111/0), and the kit's decks see no
# resistor without it. This covers each body and its contacted heads, grown
# by 180 nm (Rppd.d) and closed over gaps under 310 nm (EXTB.b).
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    top = layout.top_cell()
    flat = {}
    for name, (layer, datatype) in {"poly": GATPOLY, "body": POLYRES}.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        flat[name] = region.merged()
    bodies = flat["body"]
    if bodies.is_empty():
        return 0
    heads = flat["poly"].interacting(bodies)
    grow = round(0.18 / layout.dbu)
    close = round(0.155 / layout.dbu)
    block = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
    # A second run replaces the first one's shapes
    shapes = top.shapes(layout.layer(*EXTBLOCK))
    shapes.clear()
    shapes.insert(block)
    return bodies.count()


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    count = add_extblock(layout)
    layout.write(target)
    print(f"extblock: {count} rppd bodies covered in {target}")


if __name__ == "__main__":
    names = globals()
    if "gds" in names:
        main(gds, names.get("out") or gds)
    elif len(sys.argv) > 1:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else sys.argv[1])
    else:
        sys.exit("usage: klayout -zz -r extblock.py -rd gds=IN.gds [-rd out=OUT.gds]")
