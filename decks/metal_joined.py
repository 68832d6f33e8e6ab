"""Whether every port of a cell is one net through its metals and vias alone.

Magic and the kit's LVS join a cell's pieces through the substrate and the wells, so two VSS rails that
only the substrate ties connect pass there. This check traces Metal1 to Metal3 and their vias only, and
fails a port whose labels lie on more than one piece.

    metal_joined.py CELL.gds CELL

Prints a line per port and exits 0 when all are joined, 3 when one is not, 2 when it cannot run."""

import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

# (drawing, pin, text) of each metal, from the kit's layer map, and the via above it
METALS = [((8, 0), (8, 2), (8, 25)), ((10, 0), (10, 2), (10, 25)), ((30, 0), (30, 2), (30, 25))]
VIAS = [(19, 0), (29, 0)]


def cannot(message):
    print(f"metal_joined: {message}", file=sys.stderr)
    sys.exit(2)


def nets_of_labels(layout, cell):
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals, texts = [], []
    for drawing, pin, text in METALS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*drawing))) + db.Region(cell.begin_shapes_rec(layout.layer(*pin)))
        metals.append(region)
        texts.append((text, region))
    for index, region in enumerate(metals):
        tracer.register(region, f"metal{index + 1}")
        tracer.connect(region)
    for index, layer in enumerate(VIAS):
        via = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        tracer.register(via, f"via{index + 1}")
        tracer.connect(via, metals[index])
        tracer.connect(via, metals[index + 1])
    tracer.extract_netlist()
    found = defaultdict(set)
    for (text_layer, region) in texts:
        for label in db.Texts(cell.begin_shapes_rec(layout.layer(*text_layer))).each():
            net = tracer.probe_net(region, label.position())
            if net is None:
                cannot(f"the label {label.string} at {label.position().to_dtype(layout.dbu)} lies on no metal of its layer")
            found[label.string].add(net.cluster_id)
    return found


def main():
    if len(sys.argv) != 3:
        cannot("usage: metal_joined.py CELL.gds CELL")
    path, name = Path(sys.argv[1]), sys.argv[2]
    if not path.is_file():
        cannot(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        cannot(f"{path} does not read as GDS: {error}")
    if not layout.has_cell(name):
        cannot(f"{path} holds no cell {name}")
    found = nets_of_labels(layout, layout.cell(name))
    if not found:
        cannot(f"{name} has no port labels on Metal1 to Metal3")
    split = 0
    for port, nets in sorted(found.items()):
        print(f"{name} {port}: {'PASS' if len(nets) == 1 else 'FAIL'} ({len(nets)} net{'s' * (len(nets) > 1)})")
        split += len(nets) > 1
    sys.exit(3 if split else 0)


if __name__ == "__main__":
    main()
