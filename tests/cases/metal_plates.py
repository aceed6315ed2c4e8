# Metal and MIM plates for tests/layout.test, each "side" or "width x height" in um
import klayout.db as db

LAYERS = {"metal3": (30, 0), "metal5": (67, 0), "topmetal1": (126, 0), "mim": (36, 0)}


def option(name, default):
    return str(globals().get(name, default))


def plate_size(text):
    width, _, height = text.partition("x")
    return round(float(width) * 1000), round(float(height or width) * 1000)


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
gap = round(float(option("gap", 10)) * 1000)
bridge = round(float(option("bridge", 0)) * 1000)
at_origin = option("place", "row") == "origin"
nested = option("nest", "0") == "1"

# Plates of a layer in a row
for name, (number, datatype) in LAYERS.items():
    index = layout.layer(number, datatype)
    x = 0
    previous = None
    for count, text in enumerate(option(name, "").split()):
        width, height = plate_size(text)
        box = db.Box(x, 0, x + width, height)
        if nested:
            child = layout.create_cell(f"{name}_{count}")
            child.shapes(index).insert(box)
            top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
        else:
            top.shapes(index).insert(box)
        if bridge and previous is not None:
            middle = min(previous.height(), height) // 2
            top.shapes(index).insert(db.Box(previous.right, middle - bridge // 2,
                                            x, middle + bridge // 2))
        previous = box
        if not at_origin:
            x += width + gap

# Second top cell
if option("second", "0") == "1":
    other = layout.create_cell("plates_other")
    other.shapes(layout.layer(*LAYERS["metal5"])).insert(db.Box(0, 0, 10000, 10000))

layout.write(out)
