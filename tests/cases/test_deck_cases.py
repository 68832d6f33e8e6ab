import contextlib
import io
import sys
import tempfile
import time
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import deck_cases
from deck_cases import Case, GenerationError, InputCase, ManifestError, Run, Sources

METAL2, METAL2_TEXT, METAL1 = (10, 0), (10, 25), (8, 0)

# a stand-in for a project deck: metal2 fails on any shape of 10/0 and labels on a label BAD on 10/25
STAND_IN = r'''
def stop(message)
  $stderr.puts("slice_qa: #{message}")
  exit(2)
end

[$input, $cdl].each { |path| File.file?(path.to_s) || stop("no file #{path}") }
unless $template.to_s.empty?
  File.file?($template) || stop("no file #{$template}")
  File.read($template) =~ /^pitch/ || stop("the template gives no pitch")
end
drawn = RBA::Layout::new
begin
  drawn.read($input)
rescue
  stop("#{$input} does not read as a layout")
end
drawn.has_cell?($cell) || stop("#{$input} holds no cell #{$cell}")
top = drawn.cell($cell)
metal = drawn.find_layer(10, 0)
texts = drawn.find_layer(10, 25)
found = { "metal2" => [], "labels" => [] }
top.begin_shapes_rec(metal).each { |shape| found["metal2"] << "a shape on 10/0" } if metal
top.begin_shapes_rec(texts).each do |shape|
  found["labels"] << "a label BAD" if shape.shape.is_text? && shape.shape.text_string == "BAD"
end if texts
File.write($report, "stand-in report\n") unless $report.to_s.empty?
found.each do |rule, violations|
  puts("slice_qa #{$cell} #{rule}: #{violations.empty? ? 'PASS' : 'FAIL'} (#{violations.size})")
  violations.each { |text| puts("  #{text}") }
end
failed = found.values.count { |violations| !violations.empty? }
if failed == 0
  puts("slice_qa #{$cell}: PASS (#{found.size} rules)")
else
  puts("slice_qa #{$cell}: FAIL (#{failed} of #{found.size} rules)")
  exit(3)
end
'''


def case_text(name="a", base="TOP", fails="[]", edits="[]", more=""):
    """One [[case]] table; fails and edits are TOML values, and more holds further lines."""
    return f'[[case]]\nname = "{name}"\nbase = "{base}"\nabout = "a case"\nfails = {fails}\n{more}edits = {edits}\n'


def input_text(name="b", base="TOP", more=""):
    return f'[[input]]\nname = "{name}"\nbase = "{base}"\nabout = "an input case"\n{more}'


def draw_layouts(folder):
    """TOP: two Metal2 wires, an L-shaped Metal2 polygon, a label and a Metal1 rail. ARRAY: SLICE as a
    2x2 array reference and END as a 1x2 array reference. CLEAN: a label and a Metal2 pin."""
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    metal2 = top.shapes(layout.layer(*METAL2))
    metal2.insert(db.Box(0, 0, 200, 1000))
    metal2.insert(db.Box(1000, 0, 1200, 1000))
    metal2.insert(db.Polygon([db.Point(3000, 0), db.Point(3000, 1000), db.Point(3200, 1000), db.Point(3200, 200),
                              db.Point(4000, 200), db.Point(4000, 0)]))
    top.shapes(layout.layer(*METAL2_TEXT)).insert(db.Text("A", db.Trans(100, 500)))
    top.shapes(layout.layer(*METAL1)).insert(db.Box(0, -100, 5000, 100))
    layout.write(str(folder / "TOP.gds"))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ARRAY")
    piece = layout.create_cell("SLICE")
    end = layout.create_cell("END")
    piece.shapes(layout.layer(*METAL2)).insert(db.Box(0, 0, 1000, 2000))
    end.shapes(layout.layer(*METAL2)).insert(db.Box(0, 0, 100, 2000))
    top.insert(db.CellInstArray(piece.cell_index(), db.Trans(), db.Vector(1000, 0), db.Vector(0, 2000), 2, 2))
    top.insert(db.CellInstArray(end.cell_index(), db.Trans(2000, 0), db.Vector(100, 0), db.Vector(0, 2000), 1, 2))
    layout.write(str(folder / "ARRAY.gds"))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("CLEAN")
    top.shapes(layout.layer(10, 2)).insert(db.Box(0, 0, 200, 500))
    top.shapes(layout.layer(*METAL2_TEXT)).insert(db.Text("A", db.Trans(100, 250)))
    layout.write(str(folder / "CLEAN.gds"))


def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.bbox().left, shape.bbox().bottom, shape.bbox().right, shape.bbox().top)
                  for shape in layout.cell(cell).shapes(index).each() if not shape.is_text())


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted((shape.text_string, shape.text_pos.x, shape.text_pos.y)
                  for shape in layout.cell(cell).shapes(index).each() if shape.is_text())


def origins(layout, cell, of):
    wanted = layout.cell(of).cell_index()
    return sorted((instance.trans.disp.x, instance.trans.disp.y)
                  for instance in layout.cell(cell).each_inst() if instance.cell_index == wanted)


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        self.gds = self.root / "gds"
        self.out = self.root / "out"
        self.out.mkdir()
        draw_layouts(self.gds)

    def tearDown(self):
        self.folder.cleanup()

    def manifest(self, text, deck="slice_qa"):
        path = self.root / "manifest.toml"
        path.write_text(text)
        return deck_cases.read_manifest(path, deck)

    def one_case(self, edits, base="TOP"):
        listed = "[\n" + "".join(f"  {edit},\n" for edit in edits) + "]"
        return self.manifest(case_text("edited", base, edits=listed))[0][0]

    def edited(self, *edits, base="TOP"):
        path = deck_cases.make_case(self.one_case(edits, base), self.gds, self.out)
        layout = db.Layout()
        layout.read(str(path))
        return layout

    def assert_refused(self, *edits, says, base="TOP"):
        with self.assertRaisesRegex(GenerationError, says) as caught:
            self.edited(*edits, base=base)
        self.assertIn("case edited, edit", str(caught.exception))


class Edits(Folder):
    def test_move_takes_every_shape_wholly_inside_the_window(self):
        layout = self.edited('{ op = "move", layers = ["10/0", "10/25"], window = [0, 0, 0.2, 1.0], '
                             'by = [0.005, -0.01] }')
        self.assertEqual(boxes(layout, "TOP", METAL2)[:2], [(5, -10, 205, 990), (1000, 0, 1200, 1000)])
        self.assertEqual(texts(layout, "TOP", METAL2_TEXT), [("A", 105, 490)])
        self.assertEqual(boxes(layout, "TOP", METAL1), [(0, -100, 5000, 100)])

    def test_move_leaves_a_shape_one_grid_step_past_the_window(self):
        layout = self.edited('{ op = "move", layers = ["10/0"], window = [0, 0, 1.195, 1.0], by = [0.005, 0] }')
        self.assertEqual(boxes(layout, "TOP", METAL2)[:2], [(5, 0, 205, 1000), (1000, 0, 1200, 1000)])

    def test_move_takes_a_polygon_inside_the_window(self):
        layout = self.edited('{ op = "move", layers = ["10/0"], window = [3.0, 0, 4.0, 1.0], by = [0, 0.1] }')
        self.assertEqual(boxes(layout, "TOP", METAL2)[2], (3000, 100, 4000, 1100))

    def test_stretch_moves_the_edges_inside_the_window(self):
        # only the right edge of the left wire lies wholly inside, so dy moves nothing
        layout = self.edited('{ op = "stretch", layers = ["10/0"], window = [0.15, -0.05, 0.25, 1.05], '
                             'by = [0.05, 0.1] }')
        self.assertEqual(boxes(layout, "TOP", METAL2)[:2], [(0, 0, 250, 1000), (1000, 0, 1200, 1000)])

    def test_stretch_moves_the_top_edge_on_the_window_boundary(self):
        layout = self.edited('{ op = "stretch", layers = ["10/0"], window = [0, 1.0, 0.2, 1.1], by = [0.05, -0.1] }')
        self.assertEqual(boxes(layout, "TOP", METAL2)[0], (0, 0, 200, 900))

    def test_stretch_moves_a_box_wholly_inside_and_its_label(self):
        layout = self.edited('{ op = "stretch", layers = ["10/0", "10/25"], window = [-0.1, -0.1, 0.3, 1.1], '
                             'by = [0.02, 0.03] }')
        self.assertEqual(boxes(layout, "TOP", METAL2)[0], (20, 30, 220, 1030))
        self.assertEqual(texts(layout, "TOP", METAL2_TEXT), [("A", 120, 530)])

    def test_stretch_across_a_box_moves_none_of_its_edges(self):
        self.assert_refused('{ op = "stretch", layers = ["10/0"], window = [0.05, 0.2, 0.15, 0.3], by = [0.05, 0] }',
                            says="selects nothing")

    def test_stretch_that_touches_a_polygon_is_refused(self):
        self.assert_refused('{ op = "stretch", layers = ["10/0"], window = [3.9, 0, 4.1, 0.2], by = [0.05, 0] }',
                            says="no box on 10/0")

    def test_stretch_that_turns_a_box_inside_out_is_refused(self):
        self.assert_refused('{ op = "stretch", layers = ["10/0"], window = [0.15, -0.05, 0.25, 1.05], by = [-0.2, 0] }',
                            says="inside out")

    def test_delete_removes_the_shapes_inside_the_window(self):
        layout = self.edited('{ op = "delete", layers = ["10/0", "10/25"], window = [0, 0, 0.2, 1.0] }')
        self.assertEqual(boxes(layout, "TOP", METAL2)[:1], [(1000, 0, 1200, 1000)])
        self.assertEqual(len(boxes(layout, "TOP", METAL2)), 2)
        self.assertEqual(texts(layout, "TOP", METAL2_TEXT), [])

    def test_add_places_a_box_and_a_text(self):
        layout = self.edited('{ op = "add", layer = "30/0", box = [0, 0, 0.5, 0.25] }',
                             '{ op = "add", layer = "30/25", text = "CO", at = [0.25, 0.13] }')
        self.assertEqual(boxes(layout, "TOP", (30, 0)), [(0, 0, 500, 250)])
        self.assertEqual(texts(layout, "TOP", (30, 25)), [("CO", 250, 130)])

    def test_relabel_renames_the_texts_inside_the_window(self):
        layout = self.edited('{ op = "relabel", layer = "10/25", window = [0, 0, 0.2, 1.0], text = "B" }')
        self.assertEqual(texts(layout, "TOP", METAL2_TEXT), [("B", 100, 500)])

    def test_an_edit_of_a_subcell_changes_that_cell(self):
        layout = self.edited('{ op = "move", cell = "SLICE", layers = ["10/0"], window = [0, 0, 1.0, 2.0], '
                             'by = [0.005, 0] }', base="ARRAY")
        self.assertEqual(boxes(layout, "SLICE", METAL2), [(5, 0, 1005, 2000)])

    def test_move_instance_counts_rows_from_the_top_and_columns_from_the_left(self):
        for row, column, moved in [(0, 1, (1000, 2000)), (1, 0, (0, 0)), (0, 0, (0, 2000)), (1, 1, (1000, 0))]:
            with self.subTest(row=row, column=column):
                layout = self.edited(f'{{ op = "move_instance", of = "SLICE", row = {row}, column = {column}, '
                                     'by = [0, 0.005] }', base="ARRAY")
                expected = {(0, 0), (1000, 0), (0, 2000), (1000, 2000)} - {moved} | {(moved[0], moved[1] + 5)}
                self.assertEqual(origins(layout, "ARRAY", "SLICE"), sorted(expected))
                self.assertEqual(origins(layout, "ARRAY", "END"), [(2000, 0), (2000, 2000)])

    def test_move_instance_may_repeat(self):
        layout = self.edited('{ op = "move_instance", of = "SLICE", row = 0, column = 0, by = [-0.005, 0] }',
                             '{ op = "move_instance", of = "END", row = 1, column = 0, by = [0.005, 0] }', base="ARRAY")
        self.assertEqual(origins(layout, "ARRAY", "SLICE"), [(-5, 2000), (0, 0), (1000, 0), (1000, 2000)])
        self.assertEqual(origins(layout, "ARRAY", "END"), [(2000, 2000), (2005, 0)])

    def draw_outlined(self):
        """OUTLINED: SLICE as a 2x2 array reference and END as a 1x2 one, each cell with a prBoundary."""
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("OUTLINED")
        for name, width, x, columns in (("SLICE", 1000, 0, 2), ("END", 100, 2000, 1)):
            cell = layout.create_cell(name)
            cell.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, width, 2000))
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0), db.Vector(width, 0), db.Vector(0, 2000), columns, 2))
        layout.write(str(self.gds / "OUTLINED.gds"))

    def test_group_rows_puts_each_row_in_a_cell_with_its_outline(self):
        self.draw_outlined()
        layout = self.edited('{ op = "group_rows" }', base="OUTLINED")
        self.assertEqual(sorted(instance.cell.name for instance in layout.cell("OUTLINED").each_inst()), ["ROW0", "ROW1"])
        self.assertEqual(origins(layout, "ROW0", "SLICE"), [(0, 2000), (1000, 2000)])
        self.assertEqual(origins(layout, "ROW1", "END"), [(2000, 0)])
        self.assertEqual(boxes(layout, "ROW0", (189, 4)), [(0, 2000, 2100, 4000)])
        self.assertEqual(boxes(layout, "ROW1", (189, 4)), [(0, 0, 2100, 2000)])

    def test_group_rows_without_outlines_or_instances_is_refused(self):
        self.assert_refused('{ op = "group_rows" }', says="no prBoundary layer", base="ARRAY")
        self.draw_outlined()
        self.assert_refused('{ op = "group_rows" }', '{ op = "group_rows", cell = "SLICE" }', says="selects nothing",
                            base="OUTLINED")

    def test_move_instance_past_the_last_row_or_column_is_refused(self):
        for row, column in [(2, 0), (0, 2)]:
            with self.subTest(row=row, column=column):
                self.assert_refused(f'{{ op = "move_instance", of = "SLICE", row = {row}, column = {column}, '
                                    'by = [0, 0.005] }', says="2 rows and 2 columns", base="ARRAY")
        self.assert_refused('{ op = "move_instance", of = "NONE", row = 0, column = 0, by = [0, 0.005] }',
                            says="no cell NONE", base="ARRAY")

    def test_an_edit_that_selects_nothing_is_refused(self):
        for edit in ['{ op = "move", layers = ["10/0"], window = [5.0, 5.0, 6.0, 6.0], by = [0.005, 0] }',
                     '{ op = "move", layers = ["99/0"], window = [0, 0, 5.0, 5.0], by = [0.005, 0] }',
                     '{ op = "delete", layers = ["10/0"], window = [0, 0, 0.195, 1.0] }',
                     '{ op = "stretch", layers = ["10/0"], window = [0.205, 0, 0.995, 1.0], by = [0.005, 0] }',
                     '{ op = "relabel", layer = "10/25", window = [0.105, 0, 0.2, 1.0], text = "B" }']:
            with self.subTest(edit=edit):
                self.assert_refused(edit, says="selects nothing")

    def test_an_edit_of_an_unknown_cell_is_refused(self):
        self.assert_refused('{ op = "delete", cell = "NONE", layers = ["10/0"], window = [0, 0, 1, 1] }',
                            says="no cell NONE")

    def test_a_missing_base_or_one_without_its_top_cell_is_refused(self):
        with self.assertRaisesRegex(GenerationError, "case edited: base NONE has no layout"):
            self.edited(base="NONE")
        (self.gds / "TOP.gds").rename(self.gds / "OTHER.gds")
        with self.assertRaisesRegex(GenerationError, "has no top cell OTHER"):
            self.edited(base="OTHER")
        (self.gds / "GARBLED.gds").write_text("plain text\n")
        with self.assertRaisesRegex(GenerationError, "does not read as a layout"):
            self.edited(base="GARBLED")

    def test_lengths_off_the_grid_are_refused(self):
        for value in ["0.0025", "0.004", "0.0053", "0.8601", "nan", "inf"]:
            with self.subTest(value=value):
                with self.assertRaisesRegex(ManifestError, "case edited, edit 1 \\(move\\): by"):
                    self.one_case([f'{{ op = "move", layers = ["10/0"], window = [0, 0, 1, 1], by = [{value}, 0] }}'])
        case = self.one_case(['{ op = "move", layers = ["10/0"], window = [0.86, 0, 1.06, 7.56], by = [-0.005, 0] }'])
        self.assertEqual(case.edits[0]["window"], (860, 0, 1060, 7560))
        self.assertEqual(case.edits[0]["by"], (-5, 0))


class Manifest(Folder):
    def assert_error(self, text, says, deck="slice_qa"):
        with self.assertRaises(ManifestError) as caught:
            self.manifest(text, deck)
        self.assertIn(says, str(caught.exception))

    def test_a_manifest_reads_both_kinds_of_case(self):
        cases, inputs = self.manifest(case_text("drawn") + input_text("no_pitch", more='template = { drop = "pitch" }\n'
                                                                                      'says = "pitch"\n'))
        self.assertEqual([case.name for case in cases], ["drawn"])
        self.assertEqual(inputs[0].changes, {"template": {"drop": "pitch"}})

    def test_an_unknown_key_is_refused(self):
        self.assert_error(case_text(more="colour = 1\n"), "[[case]] number 1: unknown key colour")
        self.assert_error(case_text(edits='[{ op = "delete", layers = ["10/0"], window = [0, 0, 1, 1], by = [0, 0] }]'),
                          "case a, edit 1 (delete): unknown key by")
        self.assert_error(case_text() + "[other]\n", "unknown key other")

    def test_an_unknown_op_is_refused(self):
        self.assert_error(case_text(edits='[{ op = "rotate", layers = ["10/0"], window = [0, 0, 1, 1] }]'),
                          "case a, edit 1: unknown op 'rotate'")
        self.assert_error(case_text(edits='[{ layers = ["10/0"] }]'), "case a, edit 1: the key op is missing")

    def test_a_duplicate_name_is_refused(self):
        self.assert_error(case_text() + case_text(), "the name a is given to two cases")
        self.assert_error(case_text() + input_text("a", more='gds = "missing"\nsays = "no file"\n'),
                          "the name a is given to two cases")

    def test_a_missing_key_is_refused(self):
        self.assert_error(case_text().replace("fails = []\n", ""), "[[case]] number 1: the key fails is missing")
        self.assert_error(case_text(edits='[{ op = "move", layers = ["10/0"], window = [0, 0, 1, 1] }]'),
                          "case a, edit 1 (move): the key by is missing")
        self.assert_error(case_text(edits='[{ op = "add", layer = "10/0", text = "A" }]'), "the key at is missing")
        both = '[{ op = "add", layer = "10/0", text = "A", at = [0, 0], box = [0, 0, 1, 1] }]'
        self.assert_error(case_text(edits=both),
                          "add takes either box, or text and at")

    def test_a_bad_layer_string_is_refused(self):
        for layer in ['"10-0"', '"10"', '"10/0/1"', '"70000/0"', "10"]:
            with self.subTest(layer=layer):
                self.assert_error(case_text(edits=f'[{{ op = "delete", layers = [{layer}], window = [0, 0, 1, 1] }}]'),
                                  "case a, edit 1 (delete): layers takes \"LAYER/DATATYPE\"")

    def test_a_value_of_the_wrong_type_is_refused(self):
        for op, key, value, rest in [("delete", "window", '"0 0 1 1"', ', layers = ["10/0"]'),
                                     ("delete", "window", "[0, 0, 1]", ', layers = ["10/0"]'),
                                     ("delete", "window", "[1, 0, 0, 1]", ', layers = ["10/0"]'),
                                     ("delete", "layers", '"10/0"', ", window = [0, 0, 1, 1]"),
                                     ("move_instance", "row", "1.0", ', of = "S", column = 0, by = [0, 0]'),
                                     ("move_instance", "row", "-1", ', of = "S", column = 0, by = [0, 0]'),
                                     ("move_instance", "row", "true", ', of = "S", column = 0, by = [0, 0]'),
                                     ("add", "box", "[0, 0, 0, 1]", ', layer = "10/0"'),
                                     ("relabel", "text", "3", ', layer = "10/25", window = [0, 0, 1, 1]')]:
            with self.subTest(key=key, value=value):
                self.assert_error(case_text(edits=f'[{{ op = "{op}", {key} = {value}{rest} }}]'),
                                  f"case a, edit 1 ({op}): {key} takes")
        self.assert_error(case_text(fails='"pins"'), "case a: fails takes a list")
        self.assert_error(case_text(fails='["pins", "pins"]'), "case a: fails names a rule twice")
        self.assert_error(case_text("1a"), "[[case]] number 1: name takes a letter")
        self.assert_error(case_text(base="../TOP"), "case a: base takes a letter")
        self.assert_error(case_text(edits="{}"), "case a: edits takes a list")
        self.assert_error(case_text(more='miss = ""\n'), "case a: miss takes a string")
        self.assert_error("case = 3\n", "case must be an array of tables")

    def test_input_cases_are_read_strictly(self):
        head = case_text("drawn") + input_text(more='says = "x"\n')
        self.assert_error(head + 'template = "absent"\n', "input b: template takes \"missing\"")
        self.assert_error(head + 'template = { drop = "a", text = "b" }\n', "input b: template takes")
        self.assert_error(head + 'template = { replace = ["a"] }\n', "input b: template takes")
        self.assert_error(head + 'gds = "empty"\n', "input b: gds takes")
        self.assertEqual(self.manifest(head)[1][0].changes, {})
        self.assert_error(head + 'cdl = "missing"\n', "[[input]] number 1: unknown key cdl", deck="array")
        self.assertEqual(self.manifest(head + 'kit_rules = "missing"\n', "array")[1][0].changes, {"kit_rules": "missing"})
        self.assertEqual(self.manifest(head + 'cdl = "missing"\n', "slice_qa")[1][0].changes, {"cdl": "missing"})

    def test_a_layout_case_may_alter_the_schematic_of_the_slice_deck_only(self):
        text = case_text(more='cdl = { replace = ["A VDD", "B VDD"] }\n')
        self.assertEqual(self.manifest(text)[0][0].cdl, {"replace": ["A VDD", "B VDD"]})
        self.assert_error(text, "[[case]] number 1: unknown key cdl", deck="array")
        self.assert_error(case_text(more='cdl = "missing"\n'), "case a: a layout case alters the CDL")

    def test_a_garbled_empty_or_missing_manifest_is_refused(self):
        self.assert_error("[[case]\n", "does not parse")
        self.assert_error("", "holds no [[case]]")
        with self.assertRaisesRegex(ManifestError, "cannot read"):
            deck_cases.read_manifest(self.root / "absent.toml", "slice_qa")


class Inputs(Folder):
    def setUp(self):
        super().setUp()
        (self.root / "spec").mkdir()
        (self.root / "cells").mkdir()
        (self.root / "spec/template.toml").write_text("pitch = 0.48\n  pitch_note = 1\nrow_height = 3.78\n")
        (self.root / "cells/TOP.cdl").write_text(".subckt TOP A VDD VSS\n.ends\n")
        (self.root / "kit.json").write_text('{"drc_rules": {"M1_b": 0.18}}\n')
        self.sources = Sources(self.root, self.root / "kit.json")

    def made(self, deck="slice_qa", name="altered", **keys):
        case = InputCase(name, "TOP", "a case", "x", keys.pop("changes", {}), **keys)
        return deck_cases.make_input(case, deck, self.sources, self.gds, self.out)

    def test_drop_removes_every_line_that_starts_with_the_text(self):
        gds, cell, options = self.made(changes={"template": {"drop": "pitch"}})
        template = self.out / "altered/template.toml"
        self.assertEqual(template.read_text(), "row_height = 3.78\n")
        self.assertEqual((gds, cell), (self.gds / "TOP.gds", "TOP"))
        self.assertEqual(options, [("template", template), ("cdl", self.root / "cells/TOP.cdl")])

    def test_replace_text_and_missing_forms(self):
        _, _, options = self.made(changes={"cdl": {"replace": ["A VDD", "B VDD"]}, "kit_rules": {"text": "{}"},
                                           "template": "missing"})
        folder = self.out / "altered"
        self.assertEqual(options, [("template", folder / "template.toml"), ("cdl", folder / "TOP.cdl"),
                                   ("kit_rules", folder / "kit.json")])
        self.assertFalse((folder / "template.toml").exists())
        self.assertEqual((folder / "TOP.cdl").read_text(), ".subckt TOP B VDD VSS\n.ends\n")
        self.assertEqual((folder / "kit.json").read_text(), "{}")

    def test_a_layout_case_gets_its_altered_schematic(self):
        case = Case("edited", "TOP", "a case", [], [], cdl={"replace": ["A VDD", "B VDD"]})
        (command, _), = deck_cases.commands("slice_qa", [case], [], self.sources, self.gds, self.out)
        self.assertIn(f"cdl={self.out / 'edited.cdl'}", command)
        self.assertEqual((self.out / "edited.cdl").read_text(), ".subckt TOP B VDD VSS\n.ends\n")
        plain = Case("plain", "TOP", "a case", [], [])
        (command, _), = deck_cases.commands("slice_qa", [plain], [], self.sources, self.gds, self.out)
        self.assertIn(f"cdl={self.root / 'cells/TOP.cdl'}", command)

    def test_the_array_deck_gets_no_schematic(self):
        self.assertEqual(self.made(deck="array"), (self.gds / "TOP.gds", "TOP", []))

    def test_a_garbled_or_missing_layout_and_another_cell(self):
        gds, cell, _ = self.made(gds="garbled", cell="OTHER")
        self.assertEqual((gds, cell), (self.out / "altered/TOP.gds", "OTHER"))
        self.assertEqual(gds.read_text(), deck_cases.GARBLED)
        gds, _, _ = self.made(name="absent", gds="missing")
        self.assertEqual(gds, self.out / "absent/TOP.gds")
        self.assertFalse(gds.exists())

    def test_a_drop_or_replace_that_finds_nothing_is_refused(self):
        with self.assertRaisesRegex(GenerationError, "input altered, template: no line of .* starts with 'width'"):
            self.made(changes={"template": {"drop": "width"}})
        with self.assertRaisesRegex(GenerationError, "input other, cdl: .* does not hold 'Q VDD'"):
            self.made(name="other", changes={"cdl": {"replace": ["Q VDD", "B VDD"]}})

    def test_a_missing_committed_file_is_refused(self):
        (self.root / "kit.json").unlink()
        with self.assertRaisesRegex(GenerationError, "input altered, kit_rules: cannot read"):
            self.made(changes={"kit_rules": {"drop": "x"}})


def output(fails=(), rules=("outline", "pins", "rails"), cell="TOP", summary=None):
    lines = []
    for rule in rules:
        if rule in fails:
            lines += [f"slice_qa {cell} {rule}: FAIL (1)", "  one violation"]
        else:
            lines.append(f"slice_qa {cell} {rule}: PASS (0)")
    failed = len([rule for rule in rules if rule in fails])
    if summary is None:
        summary = f"FAIL ({failed} of {len(rules)} rules)" if failed else f"PASS ({len(rules)} rules)"
    return "\n".join(lines + [f"slice_qa {cell}: {summary}"]) + "\n"


def ran(stdout, status=None, report=True, stderr="", trouble=None):
    if status is None and trouble is None:
        status = 3 if "FAIL" in stdout else 0
    return Run(["klayout", "-b"], status, stdout, stderr, report, trouble)


def case(name="a", fails=(), miss=None):
    return Case(name, "TOP", "a case", list(fails), [], miss)


def input_case(name="i", says="no pitch", miss=None):
    return InputCase(name, "TOP", "an input case", says, {"template": "missing"}, miss=miss)


class Judge(unittest.TestCase):
    def outcome(self, expected, result, others=()):
        """The outcome of the first case, judged together with the runs of plain cases in others."""
        cases = [expected] + [case(f"other{number}") for number, _ in enumerate(others)]
        return deck_cases.judge("slice_qa", cases, [], [result] + list(others))[0][0]

    def assert_unexpected(self, expected, result, says, others=()):
        outcome = self.outcome(expected, result, others)
        self.assertEqual(outcome.state, "unexpected")
        self.assertIn(says, " | ".join(problem.text for problem in outcome.problems))

    def printed(self, outcomes, errors=()):
        text = io.StringIO()
        with contextlib.redirect_stderr(io.StringIO()):
            status = deck_cases.report("slice_qa", outcomes, list(errors), out=text)
        return status, text.getvalue()

    def test_the_expected_verdict(self):
        for fails in [(), ("pins",), ("pins", "outline")]:
            with self.subTest(fails=fails):
                outcomes, errors = deck_cases.judge("slice_qa", [case(fails=fails)], [], [ran(output(fails))])
                self.assertEqual((outcomes[0].state, outcomes[0].problems, errors), ("expected", [], []))

    def test_a_missing_rule(self):
        short = ran(output(rules=("outline", "pins")))
        self.assert_unexpected(case(), short, "no line for the rule rails, which case other0 prints", [ran(output())])
        short = ran(output(rules=("outline", "pins"), summary="PASS (3 rules)"))
        self.assert_unexpected(case(), short, "disagrees")

    def test_a_rule_line_twice(self):
        line = "slice_qa TOP pins: PASS (0)\n"
        self.assert_unexpected(case(), ran(output().replace(line, line + line)), "the rule pins is printed twice")

    def test_an_unparsed_line(self):
        for line in ["slice_qa TOP pins: MAYBE (0)", "slice_qa TOP pins: PASS (2)", "slice_qa TOP pins: FAIL (0)",
                     "slice_qa TOP pins: PASS", "slice_qa OTHER pins: PASS (0)", "slice_qa TOP: FINE"]:
            with self.subTest(line=line):
                self.assert_unexpected(case(), ran(line + "\n" + output()), "does not parse")

    def test_other_lines_are_left_alone(self):
        self.assertEqual(self.outcome(case(), ran("Warning: something\n" + output())).problems, [])

    def test_a_fail_line_with_the_wrong_number_of_descriptions(self):
        stdout = output(("pins",)).replace("  one violation\n", "")
        self.assert_unexpected(case(fails=["pins"]), ran(stdout), "the rule pins fails 1 times and describes 0")
        stdout = output(("rails",)).replace("  one violation\n", "  one violation\n  another\n")
        self.assert_unexpected(case(fails=["rails"]), ran(stdout), "the rule rails fails 1 times and describes 2")

    def test_status_0_with_a_fail_line(self):
        self.assert_unexpected(case(fails=["pins"]), ran(output(("pins",)), status=0), "status 0 with a FAIL line")

    def test_status_3_with_no_fail_line(self):
        self.assert_unexpected(case(), ran(output(), status=3), "status 3 with no FAIL line")

    def test_status_2_a_crash_and_a_time_out(self):
        self.assert_unexpected(case(), ran("", status=2, stderr="slice_qa: no file x\n"),
                               "the deck could not run (status 2: slice_qa: no file x)")
        self.assert_unexpected(case(), ran(output(), status=1), "the deck ended with status 1")
        self.assert_unexpected(case(), ran(output(), status=-9), "the deck ended with status -9")
        self.assert_unexpected(case(), ran(output(), trouble="timed out after 300 s"), "timed out after 300 s")

    def test_a_missing_report(self):
        self.assert_unexpected(case(), ran(output(), report=False), "no report")

    def test_fail_where_pass_was_expected_and_the_reverse(self):
        self.assert_unexpected(case(), ran(output(("pins",))), "pins FAIL where PASS was expected")
        self.assert_unexpected(case(fails=["pins"]), ran(output()), "pins PASS where FAIL was expected")
        self.assert_unexpected(case(fails=["pins"]), ran(output(("rails",))),
                               "pins PASS where FAIL was expected | rails FAIL where PASS was expected")

    def test_a_summary_that_disagrees(self):
        for fails, summary in [((), "FAIL (1 of 3 rules)"), (("pins",), "PASS (3 rules)"), ((), "PASS (2 rules)"),
                               (("pins",), "FAIL (2 of 3 rules)"), (("pins",), "FAIL (1 of 4 rules)")]:
            with self.subTest(summary=summary):
                self.assert_unexpected(case(fails=fails), ran(output(fails, summary=summary)), "disagrees")
        self.assert_unexpected(case(), ran(output().rsplit("slice_qa TOP:", 1)[0]), "no summary line")
        self.assert_unexpected(case(), ran(output() + "slice_qa TOP: PASS (3 rules)\n"), "2 summary lines")
        self.assert_unexpected(case(), ran(output() + "slice_qa TOP rails: PASS (0)\n"),
                               "the summary is not the last line")

    def test_two_cases_whose_rule_sets_differ(self):
        full, short = ran(output()), ran(output(rules=("outline", "pins")))
        for runs, unexpected in [([full, short], 1), ([short, full], 0)]:
            with self.subTest(unexpected=unexpected):
                outcomes, errors = deck_cases.judge("slice_qa", [case("a"), case("b")], [], runs)
                self.assertEqual([outcome.state for outcome in outcomes],
                                 ["unexpected" if number == unexpected else "expected" for number in range(2)])
                self.assertIn("no line for the rule rails", outcomes[unexpected].problems[0].text)

    def test_a_fails_name_that_is_no_rule_is_a_manifest_error(self):
        outcomes, errors = deck_cases.judge("slice_qa", [case(fails=["pinz"])], [], [ran(output())])
        self.assertEqual(errors, ["case a: fails names pinz, which is no rule of the slice_qa deck "
                                  "(its rules: outline, pins, rails)"])
        self.assertEqual(self.printed(outcomes, errors)[0], 2)
        outcomes, errors = deck_cases.judge("slice_qa", [case()], [], [ran("", status=2)])
        self.assertEqual(errors, ["no case printed a rule line, so the rule names in fails cannot be checked"])

    def test_input_cases(self):
        refused = "slice_qa: the template has no pitch\n"
        for result, state, says in [(ran("", 2, False, refused), "expected", ""),
                                    (ran("", 2, False, "slice_qa: no file x\n"), "unexpected", "does not say 'no pitch'"),
                                    (ran("", 2, True, refused), "unexpected", "the deck wrote a report"),
                                    (ran(output(), report=False), "unexpected", "ran through with status 0"),
                                    (ran(output(("pins",)), report=False), "unexpected", "ran through with status 3"),
                                    (ran("", 1, False), "unexpected", "ended with status 1"),
                                    (ran("", report=False, trouble="timed out after 300 s"), "unexpected", "timed out")]:
            with self.subTest(says=says):
                outcomes, _ = deck_cases.judge("slice_qa", [case()], [input_case()], [ran(output()), result])
                self.assertEqual(outcomes[1].state, state)
                self.assertIn(says, " | ".join(problem.text for problem in outcomes[1].problems))

    def test_the_report_lines_and_status(self):
        outcomes, errors = deck_cases.judge("slice_qa", [case("a", ["pins"]), case("b")], [input_case()],
                                            [ran(output(("pins",))), ran(output()), ran("", 2, False, "no pitch")])
        self.assertEqual(self.printed(outcomes, errors), (0, "case a: as expected (fails: pins)\n"
                                                             "case b: as expected (fails: none)\n"
                                                             "case i: as expected (status 2, says 'no pitch')\n"
                                                             "slice_qa cases: 3 as expected, 0 unexpected, 0 listed misses\n"))
        outcomes, errors = deck_cases.judge("slice_qa", [case("a", ["pins"])], [], [ran(output(), stderr="a warning\n")])
        status, text = self.printed(outcomes, errors)
        self.assertEqual(status, 1)
        self.assertIn("case a: UNEXPECTED (pins PASS where FAIL was expected)\n    about: a case\n"
                      "    command: klayout -b\n    standard output:\n      slice_qa TOP outline: PASS (0)\n", text)
        self.assertIn("    standard error:\n      a warning\n"
                      "slice_qa cases: 0 as expected, 1 unexpected, 0 listed misses\n", text)

    def test_a_listed_miss_that_misses_does_not_fail_the_run(self):
        missing = case("a", ["pins"], miss="the deck reads no B track")
        outcomes, errors = deck_cases.judge("slice_qa", [missing, case("b")], [], [ran(output()), ran(output())])
        status, text = self.printed(outcomes, errors)
        self.assertEqual(status, 0)
        self.assertIn("case a: listed miss (the deck reads no B track): pins PASS where FAIL was expected\n", text)
        self.assertIn("slice_qa cases: 1 as expected, 0 unexpected, 1 listed misses", text)

    def test_a_listed_miss_that_gives_its_verdict_is_an_error(self):
        missing = case("a", ["pins"], miss="the deck reads no B track")
        outcomes, errors = deck_cases.judge("slice_qa", [missing], [], [ran(output(("pins",)))])
        status, text = self.printed(outcomes, errors)
        self.assertEqual(status, 1)
        self.assertIn("case a: as expected (fails: pins), though it lists a miss (the deck reads no B track); "
                      "remove its miss key and its pending row", text)

    def test_a_listed_miss_that_cannot_run_is_unexpected(self):
        for result in [ran("", status=2), ran(output(), report=False), ran(output(), trouble="timed out after 300 s")]:
            with self.subTest(result=result):
                outcomes, errors = deck_cases.judge("slice_qa", [case("a", ["pins"], miss="a reason"), case("b")], [],
                                                    [result, ran(output())])
                self.assertEqual(outcomes[0].state, "unexpected")
                self.assertEqual(self.printed(outcomes, errors)[0], 1)
        outcomes, _ = deck_cases.judge("slice_qa", [case()], [input_case(miss="a reason")],
                                       [ran(output()), ran(output(), report=False)])
        self.assertEqual(outcomes[1].state, "miss")


class Runner(unittest.TestCase):
    def test_a_time_out_and_a_missing_tool_give_no_status(self):
        with tempfile.TemporaryDirectory() as folder:
            report = Path(folder) / "a.lyrdb"
            started = time.monotonic()
            result = deck_cases.run([sys.executable, "-c", "import time; print('started', flush=True); time.sleep(30)"],
                                    report, timeout=0.5)
            self.assertLess(time.monotonic() - started, 10)
            self.assertEqual((result.status, result.trouble), (None, "timed out after 0.5 s"))
            result = deck_cases.run([str(Path(folder) / "no_such_tool")], report)
            self.assertEqual(result.status, None)
            self.assertIn("could not start", result.trouble)
            self.assertEqual(deck_cases.judge_case("slice_qa", case(), result, {})[0].text, result.trouble)

    def test_the_output_folder_never_holds_the_project(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder) / "project"
            (root / "build/gds").mkdir(parents=True)
            for out in [root, Path(folder), root / "build", root / "build/gds"]:
                with self.subTest(out=out):
                    with self.assertRaisesRegex(GenerationError, "is not emptied"):
                        deck_cases.emptied(out, [root, root / "build/gds"])
            (root / "build/cases/old").mkdir(parents=True)
            out = deck_cases.emptied(root / "build/cases", [root, root / "build/gds"])
            self.assertEqual(list(out.iterdir()), [])


class EndToEnd(Folder):
    """The real reader, writer, runner and judge, with a stand-in deck run by KLayout."""

    def setUp(self):
        super().setUp()
        self.project = self.root / "project"
        for folder in ("decks", "spec", "cells"):
            (self.project / folder).mkdir(parents=True)
        (self.project / "decks/slice_qa.drc").write_text(STAND_IN)
        (self.project / "spec/template.toml").write_text("pitch = 0.48\nrow_height = 3.78\n")
        (self.project / "cells/CLEAN.cdl").write_text(".subckt CLEAN A VDD VSS\n.ends\n")

    def main(self, manifest, *options):
        path = self.root / "manifest.toml"
        path.write_text(manifest)
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            status = deck_cases.main(["slice_qa", str(path), str(self.gds), str(self.out), *options], root=self.project)
        return status, stdout.getvalue(), stderr.getvalue()

    def test_cases_run_in_parallel_through_klayout(self):
        label = 'window = [0, 0, 0.2, 0.5]'
        metal2 = '[{ op = "add", layer = "10/0", box = [0, 0, 0.2, 0.5] }]'
        manifest = "".join([
            case_text("drawn", "CLEAN"),
            case_text("metal2", "CLEAN", '["metal2"]', metal2),
            case_text("bad_label", "CLEAN", '["labels"]',
                      f'[{{ op = "relabel", layer = "10/25", {label}, text = "BAD" }}]'),
            case_text("moved_label", "CLEAN", '["labels"]',
                      f'[{{ op = "move", layers = ["10/25"], {label}, by = [0.5, 0] }}]',
                      'miss = "the stand-in reads names, not places"\n'),
            case_text("wrong", "CLEAN", '["labels"]', metal2),
            input_text("no_pitch", "CLEAN", 'template = { drop = "pitch" }\nsays = "gives no pitch"\n'),
            input_text("garbled", "CLEAN", 'gds = "garbled"\nsays = "does not read as a layout"\n'),
            input_text("no_cdl", "CLEAN", 'cdl = "missing"\nsays = "no_cdl/CLEAN.cdl"\n'),
        ])
        (self.out / "stale.gds").write_text("old")
        status, stdout, stderr = self.main(manifest, "--jobs", "8")
        lines = stdout.splitlines()
        self.assertEqual(status, 1, stdout + stderr)
        self.assertEqual([line for line in lines if line.startswith("case ")], [
            "case drawn: as expected (fails: none)",
            "case metal2: as expected (fails: metal2)",
            "case bad_label: as expected (fails: labels)",
            "case moved_label: listed miss (the stand-in reads names, not places): labels PASS where FAIL was expected",
            "case wrong: UNEXPECTED (labels PASS where FAIL was expected; metal2 FAIL where PASS was expected)",
            "case no_pitch: as expected (status 2, says 'gives no pitch')",
            "case garbled: as expected (status 2, says 'does not read as a layout')",
            "case no_cdl: as expected (status 2, says 'no_cdl/CLEAN.cdl')",
        ])
        self.assertEqual(lines[-1], "slice_qa cases: 6 as expected, 1 unexpected, 1 listed misses")
        self.assertIn(f"-rd input={self.out / 'wrong.gds'} -rd cell=CLEAN -rd cdl={self.project / 'cells/CLEAN.cdl'} "
                      f"-rd report={self.out / 'wrong.lyrdb'}", stdout)
        self.assertIn("      slice_qa CLEAN metal2: FAIL (1)\n        a shape on 10/0\n", stdout)
        self.assertFalse((self.out / "stale.gds").exists())
        self.assertTrue((self.out / "drawn.lyrdb").is_file())
        self.assertEqual(sorted(path.name for path in (self.out / "no_pitch").iterdir()), ["template.toml"])

    def test_a_manifest_error_stops_before_anything_is_written_or_run(self):
        (self.out / "kept.gds").write_text("old")
        status, stdout, stderr = self.main(case_text(base="CLEAN", more="wrong = 1\n"))
        self.assertEqual((status, stdout), (2, ""))
        self.assertIn("deck_cases: [[case]] number 1: unknown key wrong", stderr)
        self.assertTrue((self.out / "kept.gds").exists())

    def test_a_generation_error_stops_before_anything_is_run(self):
        status, stdout, stderr = self.main(case_text("drawn", "CLEAN") + case_text(
            base="CLEAN", edits='[{ op = "delete", layers = ["10/0"], window = [0, 0, 1, 1] }]'))
        self.assertEqual((status, stdout), (2, ""))
        self.assertIn("deck_cases: case a, edit 1 (delete): selects nothing", stderr)
        self.assertEqual(list(self.out.glob("*.lyrdb")), [])

    def test_a_missing_deck_or_no_jobs_is_refused(self):
        manifest = case_text("drawn", "CLEAN")
        self.assertEqual(self.main(manifest, "--jobs", "0")[0], 2)
        (self.project / "decks/slice_qa.drc").unlink()
        status, _, stderr = self.main(manifest)
        self.assertEqual(status, 2)
        self.assertIn("no deck", stderr)


if __name__ == "__main__":
    unittest.main()
