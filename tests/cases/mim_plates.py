# Square MIM plates for tests/layout.test, sides in um, in one top cell or, with split = 1,
# one top cell a plate
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
mim = layout.layer(36, 0)
cell = layout.create_cell("plates")
x = 0
for number, side in enumerate(sides.split()):
    if number > 0 and split == "1":
        cell = layout.create_cell(f"plates{number}")
    size = round(float(side) * 1000)
    cell.shapes(mim).insert(db.Box(x, 0, x + size, size))
    x += size + 10000
layout.write(out)
