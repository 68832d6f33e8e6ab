"""Tiles a slice (the top cell of the GDS, such as FA_MIRROR) three by two, with a row of sg13g2_inv_1 on top and a mirrored pair of rows at the right,
and runs the kit's main and maximal DRC decks on the whole. Exits non-zero on any violation, or when a deck
does not run to its end. With --gap N the kit rows stand N nm off the tiles, which must fail.
Exit status: 0 clean, 3 violations found, 2 a deck did not run, 1 a crash."""

import collections
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

KIT = Path("/opt/pdk/ihp-sg13g2")
DECKS = KIT / "libs.tech/klayout/tech/drc"
RUNS = [
    ("main", DECKS / "ihp-sg13g2.drc", "deep", "tables 'main' completed"),
    ("maximal", DECKS / "rule_decks/sg13g2_maximal.drc", "flat", "maximum ruleSet completed"),
]


def tiled(slice_gds, folder, gap):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(slice_gds))
    kit = db.Layout()
    kit.read(str(KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"))
    slice_cell = layout.top_cell()
    inverter = layout.create_cell("sg13g2_inv_1")
    inverter.copy_tree(kit.cell("sg13g2_inv_1"))
    top = layout.create_cell("ABUTTED")
    outline = db.Region(slice_cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    width, height = outline.width(), outline.height()
    for column in range(3):
        for row in range(2):
            top.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(column * width, row * height)))
    step = 1440
    for n in range(3 * width // step):
        top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(n * step, 2 * height + gap)))
    for n in range(3):
        x = 3 * width + n * step + gap
        top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(x, 0)))
        top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(db.Trans.M0, x, height)))
    path = folder / "abutted.gds"
    layout.write(str(path))
    return path


def run(deck, gds, folder, name, mode, finished, top="ABUTTED"):
    report = folder / f"{name}.lyrdb"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={top}",
               "-rd", f"report={report}", "-rd", f"run_mode={mode}"]
    text = subprocess.run(command, capture_output=True, text=True).stdout
    (folder / f"{name}.log").write_text(text)
    if finished not in text:
        print(f"{deck.name} did not run to its end; see {folder / name}.log", file=sys.stderr)
        sys.exit(2)
    root = ElementTree.parse(report).getroot()
    if root.find("items") is None:
        print(f"{report} holds no items section", file=sys.stderr)
        sys.exit(2)
    return collections.Counter(item.findtext("category", "").strip("'") for item in root.iter("item"))


def main():
    arguments = sys.argv[1:]
    gap = 0
    if len(arguments) == 4 and arguments[2] == "--gap":
        gap = int(arguments[3])
    elif len(arguments) != 2:
        print("usage: abut_kit_rows.py SLICE.gds FOLDER [--gap NM]", file=sys.stderr)
        sys.exit(2)
    folder = Path(arguments[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = tiled(Path(arguments[0]).resolve(), folder, gap)
    failed = False
    for name, deck, mode, finished in RUNS:
        found = run(deck, gds, folder, name, mode, finished)
        print(f"{name}: {sum(found.values())} violations" + "".join(f"; {rule} {count}" for rule, count in sorted(found.items())))
        failed |= bool(found)
    sys.exit(3 if failed else 0)


if __name__ == "__main__":
    main()
