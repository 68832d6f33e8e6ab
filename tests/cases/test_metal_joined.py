"""Cases of decks/metal_joined.py, made from the drawn FA_MIRROR at test time.

    test_metal_joined.py FA_MIRROR.gds FOLDER"""

import subprocess
import sys
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "decks/metal_joined.py"
METAL2, VIA1 = (10, 0), (19, 0)


def run(gds, cell="FA_MIRROR"):
    return subprocess.run([sys.executable, str(CHECK), str(gds), cell], capture_output=True, text=True)


def edited(name, change):
    """A copy of the slice with one change, written under the case folder."""
    layout = db.Layout()
    layout.read(str(SLICE))
    cell = layout.cell("FA_MIRROR")
    change(layout, cell)
    path = FOLDER / f"{name}.gds"
    layout.write(str(path))
    return path


def erase(layout, cell, layer, chosen):
    shapes = cell.shapes(layout.layer(*layer))
    picked = [shape for shape in shapes.each() if chosen(shape.bbox())]
    if len(picked) != 1:
        raise AssertionError(f"the case expects one shape to change on {layer}, and {len(picked)} match")
    shapes.erase(picked[0])


def strap(box):
    return box.height() > 7000 and box.center().x == 5280


class MetalJoined(unittest.TestCase):
    def test_the_drawn_slice_is_joined(self):
        result = run(SLICE)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("FA_MIRROR VSS: PASS (1 net)", result.stdout)

    def test_vss_rails_joined_only_by_the_substrate_fail(self):
        result = run(edited("no_strap", lambda layout, cell: erase(layout, cell, METAL2, strap)))
        self.assertEqual(result.returncode, 3, result.stdout + result.stderr)
        self.assertIn("FA_MIRROR VSS: FAIL (2 nets)", result.stdout)

    def test_one_missing_via_on_the_strap_fails(self):
        def top_via(layout, cell):
            erase(layout, cell, VIA1, lambda box: box.center().x == 5280 and box.center().y > 7000)
        result = run(edited("no_top_via", top_via))
        self.assertEqual(result.returncode, 3, result.stdout + result.stderr)
        self.assertIn("FA_MIRROR VSS: FAIL", result.stdout)

    def test_a_through_wire_cut_fails(self):
        def cut(layout, cell):
            shapes = cell.shapes(layout.layer(*METAL2))
            wire = [shape for shape in shapes.each() if shape.bbox().center().x == 960 and shape.bbox().height() == 7560]
            self.assertEqual(len(wire), 1)
            box = wire[0].bbox()
            shapes.erase(wire[0])
            shapes.insert(db.Box(box.left, box.bottom, box.right, 3700))
            shapes.insert(db.Box(box.left, 3705, box.right, box.top))
        result = run(edited("a_cut", cut))
        self.assertEqual(result.returncode, 3, result.stdout + result.stderr)
        self.assertIn("FA_MIRROR A: FAIL (2 nets)", result.stdout)

    def test_a_missing_file_cannot_run(self):
        self.assertEqual(run(FOLDER / "absent.gds").returncode, 2)

    def test_a_garbled_file_cannot_run(self):
        garbled = FOLDER / "garbled.gds"
        garbled.write_bytes(SLICE.read_bytes()[:300])
        self.assertEqual(run(garbled).returncode, 2)

    def test_an_unknown_cell_cannot_run(self):
        self.assertEqual(run(SLICE, "NO_SUCH_CELL").returncode, 2)


if __name__ == "__main__":
    SLICE, FOLDER = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    FOLDER.mkdir(parents=True, exist_ok=True)
    unittest.main(argv=sys.argv[:1], verbosity=1)
