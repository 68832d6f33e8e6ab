"""Cases of compare_flat.py, made from the written array and its flat rectangles at test time.

    test_compare_flat.py CELL.gds CELL RECTS.txt FOLDER"""

import subprocess
import sys
import unittest
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent / "compare_flat.py"


def run(gds, cell, rects):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), cell, str(rects)], capture_output=True, text=True, timeout=300)


def written(name, lines):
    path = FOLDER / name
    path.write_text("".join(line + "\n" for line in lines))
    return path


class CompareFlat(unittest.TestCase):
    def assert_status(self, result, status, text):
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        self.assertIn(text, result.stdout + result.stderr)

    def test_the_written_array_equals_its_flat_rectangles(self):
        self.assert_status(run(GDS, CELL, RECTS), 0, f"flat {CELL}: PASS")

    def test_one_rectangle_less_fails(self):
        # the largest piece of Metal2, a through wire that nothing else covers
        lines = RECTS.read_text().splitlines()

        def area(line):
            _, _, x0, y0, x1, y1 = map(int, line.split())
            return (x1 - x0) * (y1 - y0)

        metal2 = max((at for at, line in enumerate(lines) if line.startswith("10 0 ")), key=lambda at: area(lines[at]))
        self.assert_status(run(GDS, CELL, written("one_less.txt", lines[:metal2] + lines[metal2 + 1:])), 3, f"flat {CELL} 10/0: FAIL")

    def test_a_moved_slice_instance_fails(self):
        layout = db.Layout()
        layout.read(str(GDS))
        top = layout.cell(CELL)
        array = next(instance for instance in top.each_inst() if instance.is_regular_array())
        array.explode()
        one = next(instance for instance in top.each_inst() if instance.cell_index == array.cell_index)
        one.transform(db.Trans(0, 5))
        moved = FOLDER / "moved.gds"
        layout.write(str(moved))
        self.assert_status(run(moved, CELL, RECTS), 3, "FAIL")

    def test_a_cell_without_instances_cannot_run(self):
        layout = db.Layout()
        layout.read(str(GDS))
        layout.cell(CELL).flatten(True)
        flat = FOLDER / "flattened.gds"
        layout.write(str(flat))
        self.assert_status(run(flat, CELL, RECTS), 2, "places no instance")

    def test_a_garbled_line_cannot_run(self):
        lines = RECTS.read_text().splitlines()
        self.assert_status(run(GDS, CELL, written("garbled.txt", lines[:3] + ["10 0 100 200 300"] + lines[3:])), 2, "is not six whole numbers")
        self.assert_status(run(GDS, CELL, written("empty_rect.txt", lines[:3] + ["10 0 100 200 100 400"])), 2, "empty rectangle")
        self.assert_status(run(GDS, CELL, written("nothing.txt", [])), 2, "holds no rectangle")

    def test_a_missing_file_cannot_run(self):
        self.assert_status(run(GDS, CELL, FOLDER / "absent.txt"), 2, "cannot read")
        self.assert_status(run(FOLDER / "absent.gds", CELL, RECTS), 2, "does not read as a layout")

    def test_an_unknown_cell_cannot_run(self):
        self.assert_status(run(GDS, "NO_SUCH_CELL", RECTS), 2, "holds no cell NO_SUCH_CELL")


if __name__ == "__main__":
    GDS, CELL, RECTS, FOLDER = Path(sys.argv[1]).resolve(), sys.argv[2], Path(sys.argv[3]).resolve(), Path(sys.argv[4]).resolve()
    FOLDER.mkdir(parents=True, exist_ok=True)
    unittest.main(argv=sys.argv[:1], verbosity=1)
