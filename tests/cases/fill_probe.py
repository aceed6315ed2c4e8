# Count of fill shapes of one layer (GDS number, datatype 22) that touch a box in nm, printed
import klayout.db as db

layout = db.Layout()
layout.read(gds)
top = layout.top_cells()[0]
index = layout.find_layer(int(layer), 22)
x0, y0, x1, y1 = (int(value) for value in box.split(","))
region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
print(region.interacting(db.Region(db.Box(x0, y0, x1, y1))).count())
