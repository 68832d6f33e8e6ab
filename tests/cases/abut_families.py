"""Stacks the two families as a tile does and runs the kit's main and maximal DRC decks on the whole.

    abut_families.py FOLDER RIPPLE.gds... --over PRODUCT.gds... [--gap NM]

Four rows of four slices: a ripple row at the bottom, two partial-product rows above it, and a ripple
row on top, so that each family stands over the other once; the slices of each row are taken from its
list in turn. With --gap N the two rows in the middle stand N nm apart, which must fail.
Exit status: 0 clean, 3 violations found, 2 a deck did not run or the input is wrong, 1 a crash."""

import sys
from pathlib import Path

import klayout.db as db

from abut_kit_rows import RUNS, run

COLUMNS = 4


def stacked(ripple, product, folder, gap):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for path in ripple + product:
        if not path.is_file():
            print(f"no file {path}", file=sys.stderr)
            sys.exit(2)
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(str(path))
        new = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
        if len(new) != 1:
            print(f"{path} adds {len(new)} top cells, not one", file=sys.stderr)
            sys.exit(2)
        cells[path] = new[0]
    boundary = layout.layer(189, 4)
    sizes = {(db.Region(cell.begin_shapes_rec(boundary)).bbox().width(), db.Region(cell.begin_shapes_rec(boundary)).bbox().height()) for cell in cells.values()}
    if len(sizes) != 1:
        print(f"the slices' outlines differ: {sorted(sizes)}", file=sys.stderr)
        sys.exit(2)
    width, height = sizes.pop()
    top = layout.create_cell("STACKED")
    for row, (family, shift) in enumerate([(ripple, 0), (product, 0), (product, gap), (ripple, gap)]):
        for column in range(COLUMNS):
            cell = cells[family[column % len(family)]]
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(column * width, row * height + shift)))
    path = folder / "stacked.gds"
    layout.write(str(path))
    return path


def main():
    arguments = sys.argv[1:]
    gap = 0
    if len(arguments) >= 2 and arguments[-2] == "--gap":
        if not arguments[-1].isdigit():
            print(f"--gap takes a whole number of nm, not {arguments[-1]!r}", file=sys.stderr)
            sys.exit(2)
        gap = int(arguments[-1])
        arguments = arguments[:-2]
    if len(arguments) < 4 or "--over" not in arguments[2:-1]:
        print("usage: abut_families.py FOLDER RIPPLE.gds... --over PRODUCT.gds... [--gap NM]", file=sys.stderr)
        sys.exit(2)
    folder = Path(arguments[0]).resolve()
    split = arguments.index("--over")
    ripple = [Path(name).resolve() for name in arguments[1:split]]
    product = [Path(name).resolve() for name in arguments[split + 1:]]
    folder.mkdir(parents=True, exist_ok=True)
    gds = stacked(ripple, product, folder, gap)
    failed = False
    for name, deck, mode, finished in RUNS:
        found = run(deck, gds, folder, name, mode, finished, top="STACKED")
        print(f"{name}: {sum(found.values())} violations" + "".join(f"; {rule} {count}" for rule, count in sorted(found.items())))
        failed |= bool(found)
    sys.exit(3 if failed else 0)


if __name__ == "__main__":
    main()
