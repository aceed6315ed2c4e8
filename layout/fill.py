# Kit fill for pa_core, run as: klayout -zz -r layout/fill.py -rd gds=GDS -rd keepout=FILE GDS
# The kit's filler macros fill only inside EdgeSeal, which a tile has none of, so a frame of it
# stands around the top cell for the run. Keep-out boxes go in as the kit's nofill layers, and
# frame and boxes are taken out again before the GDS is written back.
import os
import pathlib
import sys

import pya

FILLERS = ("ActGatP", "Metal", "TopMetal")
LAYERS = {"Activ": 1, "GatPoly": 5, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
SEAL = (39, 0)
NOFILL = 23
FILL = 22


def read_keepout(path):
    if not os.path.isfile(path):
        raise ValueError(f"no keep-out file {path}")
    boxes = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            try:
                if len(fields) != 6:
                    raise ValueError
                layers = fields[1].split(",")
                if any(layer not in LAYERS for layer in layers):
                    raise ValueError
                x0, y0, x1, y1 = (int(value) for value in fields[2:])
                if x1 <= x0 or y1 <= y0:
                    raise ValueError
            except ValueError:
                raise ValueError(f"{path}:{number}: expected 'name layer,... x0 y0 x1 y1' in nm, got '{text}'")
            boxes.append((fields[0], layers, pya.Box(x0, y0, x1, y1)))
    return boxes


def kit_macro(area):
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = root / f"libs.tech/klayout/tech/macros/sg13g2_filler_{area}.lym"
    if not path.is_file():
        raise ValueError(f"no kit filler {path}")
    return str(path)


def fill_counts(layout, top):
    counts = {}
    for name, number in LAYERS.items():
        index = layout.find_layer(number, FILL)
        counts[name] = 0 if index is None else sum(1 for _ in top.begin_shapes_rec(index))
    return counts


def main():
    if not os.path.isfile(gds):
        raise ValueError(f"no GDS {gds}")
    boxes = read_keepout(keepout)
    view = pya.CellView.active()
    if view is None or not view.is_valid():
        raise ValueError(f"{gds} is not loaded; pass it as the last argument too")
    layout = view.layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    if any(count for count in fill_counts(layout, top).values()):
        raise ValueError(f"{gds} holds fill already")
    macros = [kit_macro(area) for area in FILLERS]

    # TEMPORARY FRAME AND KEEP-OUT
    extent = top.bbox()
    seal = layout.layer(*SEAL)
    if not top.shapes(seal).is_empty():
        raise ValueError(f"{gds} holds EdgeSeal, which the fill frame would join")
    top.shapes(seal).insert(pya.Region(extent.enlarged(2000, 2000)) - pya.Region(extent))
    marks = set()
    for name, layers, box in boxes:
        for layer in layers:
            index = layout.layer(LAYERS[layer], NOFILL)
            marks.add(index)
            top.shapes(index).insert(box)

    for macro in macros:
        pya.Macro(macro).run()

    top = layout.top_cells()[0]
    top.shapes(seal).clear()
    for index in marks:
        top.shapes(index).clear()
    counts = fill_counts(layout, top)
    layout.write(gds)
    listed = ", ".join(f"{name} {count}" for name, count in counts.items())
    print(f"fill: {top.name} in {gds}: {listed} fill shapes, {len(boxes)} keep-out boxes")


try:
    main()
except Exception as error:
    print(f"fill: {error}")
    sys.exit(2)
