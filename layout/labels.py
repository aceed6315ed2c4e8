# Texts that name the inner nets the benches probe. signoff reads net names
# from the top cell's own texts only, and Magic writes no text on diffusion.
import klayout.db as db

LAYERS = {"ndiff": (1, 0), "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
          "m5": (67, 0), "m6": (126, 0), "m7": (134, 0)}


def read_labels(path):
    labels = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 4 or fields[1] not in LAYERS:
                raise ValueError(f"{path}:{number}: expected 'name layer x y', got '{line}'")
            name, layer, x, y = fields
            labels.append((name, layer, int(x), int(y)))
    if not labels:
        raise ValueError(f"{path}: no labels")
    return labels


def main(gds_path, label_path):
    labels = read_labels(label_path)
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    scale = 0.001 / layout.dbu
    for name, layer, x, y in labels:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.Text(name, db.Trans(round(x * scale), round(y * scale))))
    layout.write(gds_path)
    print(f"labels: {label_path} written into {gds_path}")


main(gds, labels)
