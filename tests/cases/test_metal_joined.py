"""Cases of decks/metal_joined.lvs, made from the drawn FA_MIRROR at test time.

    test_metal_joined.py FA_MIRROR.gds FOLDER"""

import os
import shutil
import subprocess
import sys
import tomllib
import unittest
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "decks/metal_joined.lvs"
TEMPLATE = ROOT / "spec/template.toml"
CELL = "FA_MIRROR"
METAL_LAYERS = [8, 10, 30, 50, 67, 126, 134]
METALS = [(layer, 0) for layer in METAL_LAYERS]
TEXTS = [(layer, 25) for layer in METAL_LAYERS]
METAL1, METAL2 = METALS[:2]
VIAS = [(layer, 0) for layer in (19, 29, 49, 66, 125, 133)]
VIA1, VIA3 = VIAS[0], VIAS[2]
CONT, ACTIV, GATPOLY = (6, 0), (1, 0), (5, 0)
METAL2_PIN, BOUNDARY, NWELL_TEXT = (10, 2), (189, 4), (31, 25)
SUPPLIES = {"VDD", "VSS"}


def deck(gds, cell=CELL, report=None):
    command = ["klayout", "-b", "-r", str(DECK)]
    for name, value in (("input", gds), ("cell", cell), ("report", report)):
        if value is not None:
            command += ["-rd", f"{name}={value}"]
    return command


def report(name):
    return FOLDER / f"{name}.lyrdb"


def execute(commands):
    """Runs the commands in order; each result notes whether the run's report exists afterwards."""
    if isinstance(commands, Exception):
        return commands
    results = []
    for command in commands:
        try:
            result = subprocess.run(command, capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired as error:
            result = subprocess.CompletedProcess(command, None, "", f"timed out after {error.timeout} s")
        reports = [part.removeprefix("report=") for part in command if part.startswith("report=")]
        result.report_exists = bool(reports) and Path(reports[0]).is_file()
        results.append(result)
    return results


def edited(name, change):
    """A copy of the slice with one change, written under the case folder."""
    layout = db.Layout()
    layout.read(str(SLICE))
    change(layout, layout.cell(CELL))
    path = FOLDER / f"{name}.gds"
    layout.write(str(path))
    return path


def arrayed(name, columns, rows, top_labels, change=None, top_name=None):
    """The slice as an array instance in a new top cell, pitched at its outline. With top_labels, each
    slice label within the pin depth of the array's outline is copied to the top. A supply keeps its
    name, a label on the bottom or top edge takes the number of its column and one on the left or right
    edge the number of its row, as the bits of a bus would."""
    layout = db.Layout()
    layout.read(str(SLICE))
    cell = layout.cell(CELL)
    if change:
        change(layout, cell)
    box = one([shape.bbox() for shape in cell.shapes(layout.layer(*BOUNDARY)).each()], "boundary")
    top = layout.create_cell(top_name or name)
    across, up = db.Vector(box.width(), 0), db.Vector(0, box.height())
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(), across, up, columns, rows))
    if top_labels:
        depth = round(TRACKS["pin_depth"] / layout.dbu)
        outline = db.Box(box.left, box.bottom, box.left + columns * box.width(), box.bottom + rows * box.height())
        for column, row in product(range(columns), range(rows)):
            shift = across * column + up * row
            for layer in TEXTS:
                for shape in cell.shapes(layout.layer(*layer)).each():
                    point = shape.text.position() + shift
                    if outline.enlarged(-depth, -depth).contains(point):
                        continue
                    text = shape.text.string
                    on_rows = min(point.y - outline.bottom, outline.top - point.y) < depth
                    label = text if text in SUPPLIES else f"{text}{column if on_rows else row}"
                    top.shapes(layout.layer(*layer)).insert(db.Text(label, point.x, point.y))
    path = FOLDER / f"{name}.gds"
    layout.write(str(path))
    return path


def one(found, what):
    if len(found) != 1:
        raise AssertionError(f"the case expects one {what}, and {len(found)} match")
    return found[0]


def labels(layout, cell, text):
    return [shape.text.position() for layer in TEXTS for shape in cell.shapes(layout.layer(*layer)).each()
            if shape.is_text() and shape.text.string == text]


def rails(layout, cell, name):
    """The Metal1 shapes that hold a label of the net."""
    points = labels(layout, cell, name)
    return [shape for shape in cell.shapes(layout.layer(*METAL1)).each()
            if any(shape.bbox().contains(point) for point in points)]


def strap(layout, cell):
    """The Metal2 shape from one VSS rail to the other that is on neither the tA nor the tC track."""
    found = rails(layout, cell, "VSS")
    if len(found) != 2:
        raise AssertionError(f"the case expects two VSS rails, and {len(found)} match")
    bottom, top = sorted((shape.bbox() for shape in found), key=lambda box: box.bottom)
    edge = one([shape.bbox().left for shape in cell.shapes(layout.layer(*BOUNDARY)).each()], "boundary")
    tracks = {edge + round(TRACKS[name] / layout.dbu) for name in ("tA", "tC")}
    return one([shape for shape in cell.shapes(layout.layer(*METAL2)).each()
                if shape.bbox().bottom <= bottom.top and shape.bbox().top >= top.bottom
                and shape.bbox().center().x not in tracks], "VSS strap")


def cut(layout, cell, shape, box):
    """Replaces the shape by what is left of it outside the box."""
    layer = shape.layer
    rest = db.Region(shape.polygon) - db.Region(box)
    cell.shapes(layer).erase(shape)
    cell.shapes(layer).insert(rest)


def box_at(layout, left, bottom, right, top):
    return db.DBox(left, bottom, right, top).to_itype(layout.dbu)


def items(name):
    database = rdb.ReportDatabase("")
    database.load(str(report(name)))
    category = database.category_by_path("metal_joined")
    return [item for item in database.each_item() if item.category_id() == category.rdb_id()]


# slice changes

def cut_vdd_rail(layout, cell):
    rail = one(rails(layout, cell, "VDD"), "VDD rail")
    box = rail.bbox()
    gap = box_at(layout, 3.2, 0, 3.5, 0)
    cut(layout, cell, rail, db.Box(gap.left, box.bottom, gap.right, box.top))


def cut_vdd_rail_and_tie(layout, cell):
    rail = one(rails(layout, cell, "VDD"), "VDD rail")
    point = one(labels(layout, cell, "VDD"), "VDD label")
    tie = one([shape for shape in cell.shapes(layout.layer(*ACTIV)).each()
               if shape.bbox().contains(point)], "NWell tie under the VDD label")
    gap = box_at(layout, 3.2, 0, 3.5, 0)
    for shape in (rail, tie):
        box = shape.bbox()
        cut(layout, cell, shape, db.Box(gap.left, box.bottom, gap.right, box.top))


def remove_strap(layout, cell):
    shape = strap(layout, cell)
    cell.shapes(shape.layer).erase(shape)


def remove_strap_and_one_vss_label(layout, cell):
    remove_strap(layout, cell)
    texts = cell.shapes(layout.layer(*TEXTS[0]))
    vss = [label for label in texts.each() if label.text.string == "VSS"]
    texts.erase(min(vss, key=lambda label: label.text.y))


def strap_on_pin_purpose(layout, cell):
    shape = strap(layout, cell)
    cell.shapes(layout.layer(*METAL2_PIN)).insert(shape.polygon)
    cell.shapes(shape.layer).erase(shape)


def remove_upper_strap_via(layout, cell):
    box = strap(layout, cell).bbox()
    via = one([shape for shape in cell.shapes(layout.layer(*VIA1)).each()
               if box.contains(shape.bbox().center()) and shape.bbox().center().y > box.center().y],
              "Via1 on the upper half of the strap")
    cell.shapes(via.layer).erase(via)


def cut_a_wire(layout, cell):
    points = labels(layout, cell, "A")
    wire = one([shape for shape in cell.shapes(layout.layer(*METAL2)).each()
                if all(shape.bbox().contains(point) for point in points)], "Metal2 wire under both A labels")
    box = wire.bbox()
    half = round(0.1 / layout.dbu)
    cut(layout, cell, wire, db.Box(box.left, box.center().y - half, box.right, box.center().y + half))


def add_unlabelled_nmos(layout, cell):
    # an NMOS outside the outline with two Metal1 pads on one source
    cell.shapes(layout.layer(*ACTIV)).insert(box_at(layout, 10.0, 1.0, 11.0, 1.6))
    cell.shapes(layout.layer(*GATPOLY)).insert(box_at(layout, 10.5, 0.8, 10.63, 1.8))
    for bottom in (1.05, 1.35):
        cell.shapes(layout.layer(*CONT)).insert(box_at(layout, 10.1, bottom, 10.26, bottom + 0.16))
        cell.shapes(layout.layer(*METAL1)).insert(box_at(layout, 10.05, bottom - 0.03, 10.31, bottom + 0.19))


def add_poly_joined_pads(layout, cell):
    # two Metal1 pads labelled Q outside the outline, away from Activ, on the ends of one GatPoly line
    cell.shapes(layout.layer(*GATPOLY)).insert(box_at(layout, 10.0, 3.0, 14.0, 3.3))
    for left in (10.07, 13.77):
        cell.shapes(layout.layer(*CONT)).insert(box_at(layout, left, 3.07, left + 0.16, 3.23))
        cell.shapes(layout.layer(*METAL1)).insert(box_at(layout, left - 0.05, 3.02, left + 0.21, 3.28))
        centre = box_at(layout, left + 0.08, 3.15, left + 0.08, 3.15).center()
        cell.shapes(layout.layer(*TEXTS[0])).insert(db.Text("Q", centre.x, centre.y))


def strap_on(level, missing_upper=None):
    """Moves the strap from Metal2 to the metal of the level (from 1), on a stack of vias over each of
    its Via1; missing_upper names a via layer left out of the upper stack."""
    def change(layout, cell):
        shape = strap(layout, cell)
        box = shape.bbox()
        cell.shapes(shape.layer).erase(shape)
        vias = [via.bbox() for via in cell.shapes(layout.layer(*VIA1)).each() if box.contains(via.bbox().center())]
        if len(vias) != 2:
            raise AssertionError(f"the case expects two Via1 on the strap, and {len(vias)} match")
        margin = round(0.05 / layout.dbu)
        for via in vias:
            upper = via.center().y > box.center().y
            for metal in METALS[1:level - 1]:
                cell.shapes(layout.layer(*metal)).insert(via.enlarged(margin, margin) & box)
            for layer in VIAS[1:level - 1]:
                if not (upper and layer == missing_upper):
                    cell.shapes(layout.layer(*layer)).insert(via)
        cell.shapes(layout.layer(*METALS[level - 1])).insert(box)
    return change


def add_topmetal2_pads(layout, cell):
    # two TopMetal2 pads outside the outline, both labelled T and joined by nothing else
    for left in (10.0, 14.0):
        cell.shapes(layout.layer(*METALS[-1])).insert(box_at(layout, left, 1.0, left + 2.0, 3.0))
        centre = box_at(layout, left + 1.0, 2.0, left + 1.0, 2.0).center()
        cell.shapes(layout.layer(*TEXTS[-1])).insert(db.Text("T", centre.x, centre.y))


def add_pads_of_two_names(layout, cell):
    # a pad labelled P and R, and a pad labelled R alone, joined by nothing
    for left, names in ((10.0, ("P", "R")), (14.0, ("R",))):
        cell.shapes(layout.layer(*METALS[0])).insert(box_at(layout, left, 1.0, left + 1.0, 2.0))
        for offset, name in enumerate(names):
            spot = box_at(layout, left + 0.3 + 0.4 * offset, 1.5, left + 0.3 + 0.4 * offset, 1.5).center()
            cell.shapes(layout.layer(*TEXTS[0])).insert(db.Text(name, spot.x, spot.y))


def clear_labels(layout, cell):
    for layer in TEXTS:
        cell.shapes(layout.layer(*layer)).clear()


def clear_metal(layout, cell):
    for layer in METALS:
        cell.shapes(layout.layer(*layer)).clear()


def add_marker(layer):
    def change(layout, cell):
        rail = one(rails(layout, cell, "VDD"), "VDD rail")
        cell.shapes(layout.layer(*layer)).insert(rail.bbox())
    return change


def add_nwell_label(layout, cell):
    point = one(labels(layout, cell, "VDD"), "VDD label")
    cell.shapes(layout.layer(*NWELL_TEXT)).insert(db.Text("VDD", point.x, point.y))


def move_vdd_label_off(layout, cell):
    shapes = cell.shapes(layout.layer(*TEXTS[0]))
    label = one([shape for shape in shapes.each() if shape.text.string == "VDD"], "VDD label")
    text = label.text
    text.x -= round(5.0 / layout.dbu)
    shapes.replace(label, text)


def plan():
    """Writes the GDS of every case and returns its deck runs by case name. A case whose GDS cannot be
    made holds the error instead, and its test raises it."""
    def slice_case(name, change, cell=CELL):
        return [deck(edited(name, change), cell, report(name))]

    def array_case(name, columns, rows, top_labels, change=None):
        return [deck(arrayed(name, columns, rows, top_labels, change), name, report(name))]

    garbled = FOLDER / "garbled.gds"
    missing_folder = FOLDER / "missing"
    report_folder = report("report_folder")
    # the report case needs this folder absent, and on a first run it is absent already
    shutil.rmtree(missing_folder, ignore_errors=True)
    report_folder.mkdir(exist_ok=True)
    builders = {
        "drawn": lambda: [deck(SLICE, report=report("drawn"))],
        "vdd_cut": lambda: slice_case("vdd_cut", cut_vdd_rail),
        "vdd_tie_cut": lambda: slice_case("vdd_tie_cut", cut_vdd_rail_and_tie),
        "no_strap": lambda: slice_case("no_strap", remove_strap),
        "no_strap_one_label": lambda: slice_case("no_strap_one_label", remove_strap_and_one_vss_label),
        "pin_strap": lambda: slice_case("pin_strap", strap_on_pin_purpose),
        "no_via": lambda: slice_case("no_via", remove_upper_strap_via),
        "a_cut": lambda: slice_case("a_cut", cut_a_wire),
        "unlabelled": lambda: slice_case("unlabelled", add_unlabelled_nmos),
        "poly_pads": lambda: slice_case("poly_pads", add_poly_joined_pads),
        "metal4_strap": lambda: slice_case("metal4_strap", strap_on(4)),
        "metal4_strap_no_via3": lambda: slice_case("metal4_strap_no_via3", strap_on(4, VIA3)),
        "topmetal2_strap": lambda: slice_case("topmetal2_strap", strap_on(7)),
        "topmetal2_pads": lambda: slice_case("topmetal2_pads", add_topmetal2_pads),
        "ARR2X1": lambda: array_case("ARR2X1", 2, 1, False),
        "ARR2X1_LABELLED": lambda: array_case("ARR2X1_LABELLED", 2, 1, True),
        "ARR1X2": lambda: array_case("ARR1X2", 1, 2, False),
        "ARR1X2_LABELLED": lambda: array_case("ARR1X2_LABELLED", 1, 2, True),
        "ARR2X1_NO_STRAP": lambda: array_case("ARR2X1_NO_STRAP", 2, 1, True, remove_strap),
        "ARR1X2_NO_STRAP": lambda: array_case("ARR1X2_NO_STRAP", 1, 2, True, remove_strap),
        "glob_name": lambda: [deck(arrayed("glob_name", 2, 1, False, top_name="FA*"), "FA*",
                                          report("glob_name"))],
        "absent": lambda: [deck(FOLDER / "absent.gds", report=report("absent"))],
        "garbled": lambda: (garbled.write_bytes(SLICE.read_bytes()[:300]),
                            [deck(garbled, report=report("garbled"))])[1],
        "unknown_cell": lambda: [deck(SLICE, "NO_SUCH_CELL", report("unknown_cell"))],
        "no_input_variable": lambda: [deck(None, report=report("no_input_variable"))],
        "no_cell_variable": lambda: [deck(SLICE, None, report("no_cell_variable"))],
        "stale_report": lambda: [deck(SLICE, report=report("stale_report")),
                                 deck(FOLDER / "absent.gds", report=report("stale_report"))],
        "report_in_missing_folder": lambda: [deck(SLICE, report=missing_folder / "report.lyrdb")],
        "report_folder": lambda: [deck(SLICE, report=report_folder)],
        "two_names": lambda: slice_case("two_names", add_pads_of_two_names),
        "no_labels": lambda: slice_case("no_labels", clear_labels),
        "no_metal": lambda: slice_case("no_metal", clear_metal),
        "metal1_res": lambda: slice_case("metal1_res", add_marker((8, 29))),
        "metal4_res": lambda: slice_case("metal4_res", add_marker((50, 29))),
        "nwell_label": lambda: slice_case("nwell_label", add_nwell_label),
        "label_off": lambda: slice_case("label_off", move_vdd_label_off),
    }
    runs = {}
    for name, build in builders.items():
        try:
            runs[name] = build()
        except AssertionError as error:
            runs[name] = error
    return runs


class MetalJoined(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # KLayout's start-up is most of each run, so the runs go in parallel, each with its own report
        runs = plan()
        with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
            cls.results = dict(zip(runs, pool.map(execute, runs.values())))

    def run_of(self, name):
        """The results of the case's runs, in order."""
        found = self.results[name]
        if isinstance(found, Exception):
            raise found
        return found

    def result(self, name):
        return one(self.run_of(name), f"run of the case {name}")

    def assert_split(self, result, net, pieces, cell=CELL):
        self.assertEqual(result.returncode, 3, result.stdout + result.stderr)
        self.assertRegex(result.stdout, rf"(?m)^metal_joined {cell}: FAIL \(1 of \d+ nets split\)$")
        line = rf"(?m)^metal_joined {cell} {net}: FAIL \({pieces} pieces of metal\)$"
        self.assertRegex(result.stdout, line)

    def assert_pass(self, result, cell=CELL):
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertRegex(result.stdout, rf"(?m)^metal_joined {cell}: PASS \(\d+ nets\)$")

    def assert_cannot(self, result, message):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertNotIn("PASS", result.stdout)

    def test_the_drawn_slice_passes(self):
        self.assert_pass(self.result("drawn"))
        self.assertEqual(items("drawn"), [])

    def test_a_cut_vdd_rail_fails(self):
        self.assert_split(self.result("vdd_cut"), "VDD", 2)
        self.assertEqual(len(items("vdd_cut")), 2)

    def test_a_cut_vdd_rail_and_nwell_tie_fails(self):
        # only the NWell joins the two halves of the tie now
        self.assert_split(self.result("vdd_tie_cut"), "VDD", 2)

    def test_without_the_strap_vss_fails(self):
        self.assert_split(self.result("no_strap"), "VSS", 2)

    def test_without_the_strap_and_one_vss_label_vss_fails(self):
        # only the substrate ties join the rails now, and not the labels
        self.assert_split(self.result("no_strap_one_label"), "VSS", 2)

    def test_a_strap_on_the_pin_purpose_alone_fails(self):
        self.assert_split(self.result("pin_strap"), "VSS", 2)

    def test_one_missing_via_on_the_strap_fails(self):
        self.assert_split(self.result("no_via"), "VSS", 2)

    def test_a_cut_through_wire_fails(self):
        self.assert_split(self.result("a_cut"), "A", 2)

    def test_an_unlabelled_net_joined_by_its_diffusion_fails(self):
        self.assert_split(self.result("unlabelled"), r"net at \(10\.\d+, 1\.\d+\)", 2)

    def test_pads_joined_by_gatpoly_alone_fail(self):
        self.assert_split(self.result("poly_pads"), "Q", 2)

    def test_a_strap_on_metal4_passes(self):
        self.assert_pass(self.result("metal4_strap"))

    def test_a_strap_on_metal4_without_one_via3_fails(self):
        self.assert_split(self.result("metal4_strap_no_via3"), "VSS", 2)

    def test_a_strap_on_topmetal2_passes(self):
        self.assert_pass(self.result("topmetal2_strap"))

    def test_labels_on_topmetal2_join_their_pads(self):
        self.assert_split(self.result("topmetal2_pads"), "T", 2)

    def test_arrays_pass(self):
        for name in ("ARR2X1", "ARR2X1_LABELLED", "ARR1X2", "ARR1X2_LABELLED"):
            with self.subTest(name):
                self.assert_pass(self.result(name), name)

    def test_arrays_without_the_strap_fail_vss(self):
        # the rails run across a row, and stacked slices share a rail
        for name, pieces in (("ARR2X1_NO_STRAP", 2), ("ARR1X2_NO_STRAP", 3)):
            with self.subTest(name):
                self.assert_split(self.result(name), "VSS", pieces, name)

    def test_a_top_cell_named_as_a_pattern_cannot_run(self):
        self.assert_cannot(self.result("glob_name"), "labels were selected from FA* itself, which holds 0")

    def test_a_missing_file_cannot_run(self):
        self.assert_cannot(self.result("absent"), "no file")

    def test_a_garbled_file_cannot_run(self):
        self.assert_cannot(self.result("garbled"), "does not read")

    def test_an_unknown_cell_cannot_run(self):
        self.assert_cannot(self.result("unknown_cell"), "holds no cell NO_SUCH_CELL")

    def test_a_missing_input_variable_cannot_run(self):
        self.assert_cannot(self.result("no_input_variable"), "no input")

    def test_a_missing_cell_variable_cannot_run(self):
        self.assert_cannot(self.result("no_cell_variable"), "no cell")

    def test_a_run_that_cannot_start_leaves_no_report(self):
        passing, missing = self.run_of("stale_report")
        self.assert_pass(passing)
        self.assertTrue(passing.report_exists, "the passing run wrote no report")
        self.assert_cannot(missing, "no file")
        self.assertFalse(missing.report_exists, "the report of the passing run is still there")

    def test_a_report_in_a_missing_folder_cannot_run(self):
        self.assert_cannot(self.result("report_in_missing_folder"), "cannot be written")

    def test_a_report_path_that_is_a_folder_cannot_run(self):
        self.assert_cannot(self.result("report_folder"), "cannot be deleted")

    def test_a_net_of_two_names_cannot_run(self):
        self.assert_cannot(self.result("two_names"), "carries the labels P and R")

    def test_a_cell_without_labels_cannot_run(self):
        self.assert_cannot(self.result("no_labels"), "has no labels")

    def test_a_cell_without_metal_cannot_run(self):
        self.assert_cannot(self.result("no_metal"), "has no metal")

    def test_a_metal_resistor_marker_cannot_run(self):
        for name in ("metal1_res", "metal4_res"):
            with self.subTest(name):
                self.assert_cannot(self.result(name), "which this check does not model")

    def test_a_label_on_nwell_cannot_run(self):
        self.assert_cannot(self.result("nwell_label"), "a label on NWell (31/25)")

    def test_a_label_off_its_metal_cannot_run(self):
        self.assert_cannot(self.result("label_off"), "the label VDD at")


if __name__ == "__main__":
    SLICE, FOLDER = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    FOLDER.mkdir(parents=True, exist_ok=True)
    TRACKS = tomllib.loads(TEMPLATE.read_text())["metal2"]
    unittest.main(argv=sys.argv[:1], verbosity=1)
