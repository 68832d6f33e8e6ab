"""Compares the rectangles that geom flattens for a cell (slicegen flat) with KLayout's flattening of
the GDS that slicegen wrote: on every layer the XOR of the two merged regions must be empty. The same
comparison is made once more with one slice instance moved by one grid step, which must differ, so a
comparison that cannot see a moved instance never passes.

    compare_flat.py CELL.gds CELL RECTS.txt

Exit status: 0 equal, 3 different, 2 the comparison cannot run."""

import sys
from pathlib import Path

import klayout.db as db

GRID = 5


class CannotRun(Exception):
    pass


def read_rects(path):
    """{(layer, datatype): Region} from lines of layer, datatype, x0, y0, x1, y1 in nm."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CannotRun(f"cannot read {path}: {error.strerror}")
    regions = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            layer, datatype, x0, y0, x1, y1 = map(int, words)
        except ValueError:
            raise CannotRun(f"{path}:{number} is not six whole numbers: {line!r}")
        if x1 <= x0 or y1 <= y0:
            raise CannotRun(f"{path}:{number} is an empty rectangle: {line!r}")
        regions.setdefault((layer, datatype), db.Region()).insert(db.Box(x0, y0, x1, y1))
    if not regions:
        raise CannotRun(f"{path} holds no rectangle")
    return regions


def read_layout(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path} does not read as a layout: {str(error).splitlines()[0]}")
    if not layout.has_cell(cell):
        raise CannotRun(f"{path} holds no cell {cell}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CannotRun(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout


def flattened(layout, cell):
    """{(layer, datatype): Region} of the shapes of the cell and everything under it; texts are no shapes."""
    top = layout.cell(cell)
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        region = db.Region(shapes)
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
    return regions


def differences(expected, drawn):
    """[(layer, datatype, area of the XOR in nm2)] of every layer where the two differ."""
    found = []
    for layer in sorted(set(expected) | set(drawn)):
        xor = expected.get(layer, db.Region()) ^ drawn.get(layer, db.Region())
        if not xor.is_empty():
            found.append((*layer, xor.area()))
    return found


def moved_one_instance(layout, cell):
    """The layout with one instance under the cell moved one grid step right; arrays are taken apart."""
    top = layout.cell(cell)
    instances = [instance for instance in top.each_inst() if not instance.is_null()]
    if not instances:
        raise CannotRun(f"{cell} places no instance, so no moved instance can be tried")
    first = instances[0]
    if first.is_regular_array():
        first.explode()
        first = next(instance for instance in top.each_inst() if instance.cell_index == first.cell_index)
    first.transform(db.Trans(GRID, 0))
    return layout


def compare(gds, cell, rects):
    """(status, lines): 0 equal, 3 different."""
    expected = read_rects(rects)
    layout = read_layout(gds, cell)
    found = differences(expected, flattened(layout, cell))
    lines = [f"flat {cell} {layer}/{datatype}: FAIL (XOR of {area} nm2)" for layer, datatype, area in found]
    moved = differences(expected, flattened(moved_one_instance(layout, cell), cell))
    if not moved:
        raise CannotRun(f"one instance of {cell} moved by {GRID} nm leaves the comparison equal, so it sees no placement")
    if found:
        return 3, lines + [f"flat {cell}: FAIL ({len(found)} layers differ)"]
    return 0, [f"flat {cell}: PASS ({len(expected)} layers equal; one instance moved by {GRID} nm differs on {len(moved)})"]


def main():
    if len(sys.argv) != 4:
        print("usage: compare_flat.py CELL.gds CELL RECTS.txt", file=sys.stderr)
        sys.exit(2)
    try:
        status, lines = compare(*sys.argv[1:])
    except CannotRun as error:
        print(f"compare_flat: {error}", file=sys.stderr)
        sys.exit(2)
    print("\n".join(lines))
    sys.exit(status)


if __name__ == "__main__":
    main()
