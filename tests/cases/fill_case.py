# Square tile for the fill tests of tests/layout.test: a 2 um Metal1 ring of the given side in um,
# and with filled = 1 one Metal1 fill square already in it
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
size = round(float(side) * 1000)
ring = db.Region(db.Box(0, 0, size, size)) - db.Region(db.Box(2000, 2000, size - 2000, size - 2000))
top.shapes(layout.layer(8, 0)).insert(ring)
if globals().get("filled", "0") == "1":
    top.shapes(layout.layer(8, 22)).insert(db.Box(10000, 10000, 11000, 11000))
layout.write(out)
