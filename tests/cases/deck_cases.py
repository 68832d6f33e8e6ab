"""Runs one of the project's rule decks on the cases of a manifest and compares each verdict with the
one the manifest expects. Layout cases are made from the drawn layouts by the manifest's edits; input
cases give the deck a missing or altered input, which it must refuse.

    deck_cases.py DECK MANIFEST GDS_FOLDER OUT_FOLDER [--jobs N]

Exit status: 0 every case as expected, 1 an unexpected case or a listed miss that no longer misses,
2 a manifest or generation error."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
GRID = 5
TIME_OUT = 300
# the decks that check the layout against the cell's schematic; every deck reads the kit's rule values
SCHEMATIC_DECKS = {"slice_qa"}
KIT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
LAYER = re.compile(r"([0-9]+)/([0-9]+)\Z")
GARBLED = "This file is plain text and no layout.\n"

OPS = {
    "move": {"layers", "window", "by"},
    "stretch": {"layers", "window", "by"},
    "delete": {"layers", "window"},
    "add": {"layer"},
    "relabel": {"layer", "window", "text"},
    "move_instance": {"of", "row", "column", "by"},
    "group_rows": set(),
}
OP_OPTIONS = {"cell"}
ADD_FORMS = [{"box"}, {"text", "at"}]
CASE_KEYS = {"name", "base", "about", "fails", "edits"}
INPUT_KEYS = {"name", "base", "about", "says"}
INPUT_CHANGES = ["template", "cdl", "kit_rules"]


class ManifestError(Exception):
    pass


class GenerationError(Exception):
    pass


class EditError(Exception):
    pass


@dataclass
class Case:
    name: str
    base: str
    about: str
    fails: list
    edits: list
    miss: str = None
    cdl: dict = None


@dataclass
class InputCase:
    name: str
    base: str
    about: str
    says: str
    changes: dict
    gds: str = None
    cell: str = None
    miss: str = None


@dataclass
class Run:
    command: list
    status: int
    stdout: str
    stderr: str
    report: bool
    trouble: str = None


@dataclass
class Problem:
    text: str
    # a verdict that differs, as a listed miss may; every other problem is a run that went wrong
    verdict: bool = False


@dataclass
class Outcome:
    case: object
    run: Run
    problems: list = field(default_factory=list)

    @property
    def state(self):
        if not self.problems:
            return "lingering" if self.case.miss else "expected"
        if self.case.miss and all(problem.verdict for problem in self.problems):
            return "miss"
        return "unexpected"


# reader

def check_keys(table, required, optional, where):
    if not isinstance(table, dict):
        raise ManifestError(f"{where} is not a table")
    for key in table:
        if key not in required | optional:
            raise ManifestError(f"{where}: unknown key {key}")
    for key in sorted(required):
        if key not in table:
            raise ManifestError(f"{where}: the key {key} is missing")


def string(value, where, key):
    if not isinstance(value, str) or not value.strip():
        raise ManifestError(f"{where}: {key} takes a string that is not empty, not {value!r}")
    return value


def name(value, where, key):
    if not isinstance(value, str) or not NAME.match(value):
        raise ManifestError(f"{where}: {key} takes a letter, then letters, digits or underscores, not {value!r}")
    return value


def layer(value, where, key):
    found = LAYER.match(value) if isinstance(value, str) else None
    if not found or int(found[1]) > 65535 or int(found[2]) > 65535:
        raise ManifestError(f"{where}: {key} takes \"LAYER/DATATYPE\", not {value!r}")
    return int(found[1]), int(found[2])


def layers(value, where, key):
    if not isinstance(value, list) or not value:
        raise ManifestError(f"{where}: {key} takes a list of \"LAYER/DATATYPE\", not {value!r}")
    return [layer(item, where, key) for item in value]


def length(value, where, key):
    """A length in um as whole nm on the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ManifestError(f"{where}: {key} takes lengths in um, not {value!r}")
    exact = value * 1000
    whole = round(exact)
    # a value between two nm is off the grid too, although it rounds onto it
    if abs(exact - whole) > 1e-6 or whole % GRID:
        raise ManifestError(f"{where}: {key} {value} um is off the {GRID} nm grid")
    return whole


def lengths(count):
    def read(value, where, key):
        if not isinstance(value, list) or len(value) != count:
            raise ManifestError(f"{where}: {key} takes {count} lengths in um, not {value!r}")
        return tuple(length(item, where, key) for item in value)
    return read


def rectangle(strict):
    def read(value, where, key):
        x0, y0, x1, y1 = lengths(4)(value, where, key)
        if x0 > x1 or y0 > y1 or strict and (x0 == x1 or y0 == y1):
            raise ManifestError(f"{where}: {key} takes [x0, y0, x1, y1] with x0 < x1 and y0 < y1, not {value!r}")
        return x0, y0, x1, y1
    return read


def count(value, where, key):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ManifestError(f"{where}: {key} takes a whole number from 0, not {value!r}")
    return value


EDIT_VALUES = {
    "layers": layers, "layer": layer, "window": rectangle(False), "box": rectangle(True),
    "by": lengths(2), "at": lengths(2), "text": string, "of": string, "cell": string,
    "row": count, "column": count,
}


def read_edit(table, where):
    if not isinstance(table, dict):
        raise ManifestError(f"{where} is not a table")
    if "op" not in table:
        raise ManifestError(f"{where}: the key op is missing")
    op = table["op"]
    if not isinstance(op, str) or op not in OPS:
        raise ManifestError(f"{where}: unknown op {op!r}; the ops are {', '.join(OPS)}")
    where = f"{where} ({op})"
    if op == "add":
        forms = [form for form in ADD_FORMS if form & set(table)]
        if len(forms) != 1:
            raise ManifestError(f"{where}: add takes either box, or text and at")
        check_keys(table, {"op", "layer"} | forms[0], OP_OPTIONS, where)
    else:
        check_keys(table, {"op"} | OPS[op], OP_OPTIONS, where)
    edit = {"op": op, "cell": None}
    for key, value in table.items():
        if key != "op":
            edit[key] = EDIT_VALUES[key](value, where, key)
    return edit


def read_change(value, where, key):
    if value == "missing":
        return value
    if isinstance(value, dict) and len(value) == 1:
        (form, argument), = value.items()
        if form in ("drop", "text") and isinstance(argument, str) and (argument.strip() or form == "text"):
            return {form: argument}
        if form == "replace" and isinstance(argument, list) and len(argument) == 2 \
                and all(isinstance(item, str) for item in argument) and argument[0]:
            return {form: argument}
    raise ManifestError(f"{where}: {key} takes \"missing\", {{ drop = TEXT }}, {{ replace = [OLD, NEW] }} "
                        f"or {{ text = TEXT }}, not {value!r}")


def read_case(table, where, deck):
    check_keys(table, CASE_KEYS, {"miss", "cdl"} if deck in SCHEMATIC_DECKS else {"miss"}, where)
    where = f"case {name(table['name'], where, 'name')}"
    fails = table["fails"]
    if not isinstance(fails, list) or not all(isinstance(rule, str) and NAME.match(rule) for rule in fails):
        raise ManifestError(f"{where}: fails takes a list of rule names, not {fails!r}")
    if len(set(fails)) != len(fails):
        raise ManifestError(f"{where}: fails names a rule twice")
    if not isinstance(table["edits"], list):
        raise ManifestError(f"{where}: edits takes a list of tables, not {table['edits']!r}")
    edits = [read_edit(edit, f"{where}, edit {number}") for number, edit in enumerate(table["edits"], 1)]
    miss = string(table["miss"], where, "miss") if "miss" in table else None
    cdl = read_change(table["cdl"], where, "cdl") if "cdl" in table else None
    if cdl == "missing":
        raise ManifestError(f"{where}: a layout case alters the CDL; a missing one is an [[input]]")
    return Case(table["name"], name(table["base"], where, "base"), string(table["about"], where, "about"),
                fails, edits, miss, cdl)


def read_input(table, where, deck):
    changes = INPUT_CHANGES if deck in SCHEMATIC_DECKS else [key for key in INPUT_CHANGES if key != "cdl"]
    check_keys(table, INPUT_KEYS, set(changes) | {"gds", "cell", "miss"}, where)
    where = f"input {name(table['name'], where, 'name')}"
    altered = {key: read_change(table[key], where, key) for key in changes if key in table}
    gds = table.get("gds")
    if gds not in (None, "missing", "garbled"):
        raise ManifestError(f"{where}: gds takes \"missing\" or \"garbled\", not {gds!r}")
    cell = string(table["cell"], where, "cell") if "cell" in table else None
    miss = string(table["miss"], where, "miss") if "miss" in table else None
    return InputCase(table["name"], name(table["base"], where, "base"), string(table["about"], where, "about"),
                     string(table["says"], where, "says"), altered, gds, cell, miss)


def read_manifest(path, deck):
    """The layout cases and input cases of the manifest, every key checked."""
    try:
        with open(path, "rb") as file:
            manifest = tomllib.load(file)
    except OSError as error:
        raise ManifestError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise ManifestError(f"{path} does not parse: {error}")
    for key in manifest:
        if key not in ("case", "input"):
            raise ManifestError(f"{path}: unknown key {key}; a manifest holds [[case]] and [[input]] tables")
    for key in ("case", "input"):
        if not isinstance(manifest.get(key, []), list):
            raise ManifestError(f"{path}: {key} must be an array of tables, [[{key}]]")
    cases = [read_case(table, f"[[case]] number {number}", deck) for number, table in enumerate(manifest.get("case", []), 1)]
    inputs = [read_input(table, f"[[input]] number {number}", deck)
              for number, table in enumerate(manifest.get("input", []), 1)]
    if not cases:
        raise ManifestError(f"{path} holds no [[case]], so no rule of the deck is tried")
    names = set()
    for case in cases + inputs:
        if case.name in names:
            raise ManifestError(f"{path}: the name {case.name} is given to two cases")
        names.add(case.name)
    return cases, inputs


# edits

def microns(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; {box.right / 1000:.3f}, {box.top / 1000:.3f}) um"


def shapes_on(layout, cell, wanted):
    """Every shape of the cell on the layers, as a list, so that the caller may change them."""
    found = []
    for pair in wanted:
        index = layout.find_layer(*pair)
        if index is not None:
            found += [(pair, shape) for shape in cell.shapes(index).each()]
    return found


def inside(window, shape):
    if shape.is_text():
        return window.contains(shape.text_pos)
    box = shape.bbox()
    return window.contains(box.p1) and window.contains(box.p2)


def move(layout, cell, edit):
    window, shift = db.Box(*edit["window"]), db.Trans(*edit["by"])
    chosen = [shape for _, shape in shapes_on(layout, cell, edit["layers"]) if inside(window, shape)]
    for shape in chosen:
        shape.transform(shift)
    return len(chosen)


def stretch(layout, cell, edit):
    window = db.Box(*edit["window"])
    dx, dy = edit["by"]
    moved = 0
    for (number, datatype), shape in shapes_on(layout, cell, edit["layers"]):
        if shape.is_text():
            if window.contains(shape.text_pos):
                shape.transform(db.Trans(dx, dy))
                moved += 1
            continue
        if not shape.bbox().touches(window):
            continue
        if not shape.is_box():
            raise EditError(f"a shape that is no box on {number}/{datatype} at {microns(shape.bbox())} touches the "
                            "window; only boxes are stretched")
        box = shape.box
        left, bottom, right, top = box.left, box.bottom, box.right, box.top
        # a side edge lies in the window when its whole span does, and likewise the bottom and top edges
        sides = window.bottom <= bottom and top <= window.top
        ends = window.left <= left and right <= window.right
        edges = [sides and window.left <= left <= window.right, ends and window.bottom <= bottom <= window.top,
                 sides and window.left <= right <= window.right, ends and window.bottom <= top <= window.top]
        if not any(edges):
            continue
        left, bottom, right, top = (value + step * moving for value, step, moving in
                                    zip((left, bottom, right, top), (dx, dy, dx, dy), edges))
        if left >= right or bottom >= top:
            raise EditError(f"the box on {number}/{datatype} at {microns(box)} would turn inside out")
        shape.box = db.Box(left, bottom, right, top)
        moved += sum(edges)
    return moved


def delete(layout, cell, edit):
    window = db.Box(*edit["window"])
    chosen = [shape for _, shape in shapes_on(layout, cell, edit["layers"]) if inside(window, shape)]
    for shape in chosen:
        shape.delete()
    return len(chosen)


def add(layout, cell, edit):
    shapes = cell.shapes(layout.layer(*edit["layer"]))
    if "box" in edit:
        shapes.insert(db.Box(*edit["box"]))
    else:
        shapes.insert(db.Text(edit["text"], db.Trans(*edit["at"])))
    return 1


def relabel(layout, cell, edit):
    window = db.Box(*edit["window"])
    chosen = [shape for _, shape in shapes_on(layout, cell, [edit["layer"]])
              if shape.is_text() and window.contains(shape.text_pos)]
    for shape in chosen:
        shape.text_string = edit["text"]
    return len(chosen)


def move_instance(layout, cell, edit):
    if not layout.has_cell(edit["of"]):
        raise EditError(f"of: the layout holds no cell {edit['of']}")
    for instance in list(cell.each_inst()):
        if instance.is_regular_array():
            instance.explode()
    wanted = layout.cell(edit["of"]).cell_index()
    placed = [instance for instance in cell.each_inst() if instance.cell_index == wanted]
    rows = sorted({instance.trans.disp.y for instance in placed}, reverse=True)
    columns = sorted({instance.trans.disp.x for instance in placed})
    if edit["row"] >= len(rows) or edit["column"] >= len(columns):
        raise EditError(f"selects nothing: {cell.name} places {edit['of']} in {len(rows)} rows and "
                        f"{len(columns)} columns")
    spot = db.Vector(columns[edit["column"]], rows[edit["row"]])
    chosen = [instance for instance in placed if instance.trans.disp == spot]
    if len(chosen) != 1:
        raise EditError(f"{len(chosen)} instances of {edit['of']} stand at row {edit['row']}, "
                        f"column {edit['column']}, not one")
    chosen[0].transform(db.Trans(*edit["by"]))
    return 1


def group_rows(layout, cell, edit):
    """Every array reference of the cell exploded, then the instances of each height moved into a row
    cell of their own (ROW0 at the top), whose prBoundary spans the outlines of its instances."""
    boundary = layout.find_layer(189, 4)
    if boundary is None:
        raise EditError("the layout has no prBoundary layer, so no row can have an outline")
    for instance in list(cell.each_inst()):
        if instance.is_regular_array():
            instance.explode()
    placed = [(instance.cell_inst.dup(), instance.trans.disp.y, instance.bbox_per_layer(boundary))
              for instance in cell.each_inst()]
    heights = sorted({y for _, y, _ in placed}, reverse=True)
    cell.clear_insts()
    for number, y in enumerate(heights):
        if layout.has_cell(f"ROW{number}"):
            raise EditError(f"the layout holds a cell ROW{number} already")
        row = layout.create_cell(f"ROW{number}")
        extent = db.Box()
        for placement, _, box in [entry for entry in placed if entry[1] == y]:
            row.insert(placement)
            extent += box
        row.shapes(boundary).insert(extent)
        cell.insert(db.CellInstArray(row.cell_index(), db.Trans()))
    return len(heights)


EDITS = {"move": move, "stretch": stretch, "delete": delete, "add": add, "relabel": relabel,
         "move_instance": move_instance, "group_rows": group_rows}


def apply(layout, top, edit):
    """Applies one edit to the cell it names, or to the top cell."""
    target = edit["cell"] or top
    if not layout.has_cell(target):
        raise EditError(f"cell: the layout holds no cell {target}")
    if not EDITS[edit["op"]](layout, layout.cell(target), edit):
        raise EditError("selects nothing")


# writer

@dataclass
class Sources:
    """Where the deck and the committed inputs are."""
    root: Path
    kit_rules: Path

    def deck(self, deck):
        return self.root / "decks" / f"{deck}.drc"

    def committed(self, key, base):
        return {"template": self.root / "spec/template.toml", "cdl": self.root / "cells" / f"{base}.cdl",
                "kit_rules": self.kit_rules}[key]


def read_base(base, gds_folder, where):
    path = gds_folder / f"{base}.gds"
    if not path.is_file():
        raise GenerationError(f"{where}: base {base} has no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GenerationError(f"{where}: {path} does not read as a layout: {str(error).splitlines()[0]}")
    if not layout.has_cell(base) or not layout.cell(base).is_top():
        raise GenerationError(f"{where}: {path} has no top cell {base}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise GenerationError(f"{where}: {path} has a database unit of {layout.dbu} um, not 1 nm")
    return layout


def make_case(case, gds_folder, out):
    """Writes the edited layout of the case and returns its path."""
    layout = read_base(case.base, gds_folder, f"case {case.name}")
    for number, edit in enumerate(case.edits, 1):
        try:
            apply(layout, case.base, edit)
        except EditError as error:
            raise GenerationError(f"case {case.name}, edit {number} ({edit['op']}): {error}")
    path = out / f"{case.name}.gds"
    layout.write(str(path))
    return path


def altered(original, change, where):
    if "text" in change:
        return change["text"]
    try:
        text = original.read_text()
    except OSError as error:
        raise GenerationError(f"{where}: cannot read {original}: {error.strerror}")
    if "drop" in change:
        lines = text.splitlines(keepends=True)
        kept = [line for line in lines if not line.lstrip(" \t").startswith(change["drop"])]
        if len(kept) == len(lines):
            raise GenerationError(f"{where}: no line of {original} starts with {change['drop']!r}")
        return "".join(kept)
    old, new = change["replace"]
    if old not in text:
        raise GenerationError(f"{where}: {original} does not hold {old!r}")
    return text.replace(old, new, 1)


def make_input(case, deck, sources, gds_folder, out):
    """Writes the altered inputs of the case into its folder and returns the gds, cell and options."""
    folder = out / case.name
    folder.mkdir()
    gds = gds_folder / f"{case.base}.gds"
    if case.gds:
        gds = folder / f"{case.base}.gds"
        if case.gds == "garbled":
            gds.write_text(GARBLED)
    elif not gds.is_file():
        raise GenerationError(f"input {case.name}: base {case.base} has no layout {gds}")
    options = []
    for key in INPUT_CHANGES:
        original = sources.committed(key, case.base)
        change = case.changes.get(key)
        if change is None:
            if key == "cdl" and deck in SCHEMATIC_DECKS:
                options.append((key, original))
            continue
        path = folder / original.name
        if change != "missing":
            path.write_text(altered(original, change, f"input {case.name}, {key}"))
        options.append((key, path))
    return gds, case.cell or case.base, options


def deck_command(deck_path, gds, cell, options, report):
    command = ["klayout", "-b", "-r", str(deck_path), "-rd", f"input={gds}", "-rd", f"cell={cell}"]
    for key, value in options + [("report", report)]:
        command += ["-rd", f"{key}={value}"]
    return command


def commands(deck, cases, inputs, sources, gds_folder, out):
    """The deck's command line and report of every case, layout cases first."""
    found = []
    for case in cases:
        options = [("cdl", sources.committed("cdl", case.base))] if deck in SCHEMATIC_DECKS else []
        if case.cdl:
            path = out / f"{case.name}.cdl"
            path.write_text(altered(options[0][1], case.cdl, f"case {case.name}, cdl"))
            options = [("cdl", path)]
        report = out / f"{case.name}.lyrdb"
        found.append((deck_command(sources.deck(deck), make_case(case, gds_folder, out), case.base, options, report),
                      report))
    for case in inputs:
        gds, cell, options = make_input(case, deck, sources, gds_folder, out)
        report = out / f"{case.name}.lyrdb"
        found.append((deck_command(sources.deck(deck), gds, cell, options, report), report))
    return found


def emptied(out, kept):
    """Empties the output folder; a folder that holds the project or the drawn layouts is refused."""
    out = out.resolve()
    for path in kept:
        path = path.resolve()
        if out == path or out in path.parents:
            raise GenerationError(f"the output folder {out} holds {path}, so it is not emptied")
    shutil.rmtree(out, ignore_errors=True)
    if out.exists():
        raise GenerationError(f"the output folder {out} cannot be emptied")
    out.mkdir(parents=True)
    return out


# runner

def decoded(output):
    if isinstance(output, bytes):
        return output.decode(errors="replace")
    return output or ""


def run(command, report, timeout=TIME_OUT):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        return Run(command, None, decoded(error.stdout), decoded(error.stderr), report.exists(),
                   f"timed out after {timeout} s")
    except OSError as error:
        return Run(command, None, "", "", report.exists(), f"could not start {command[0]}: {error.strerror}")
    return Run(command, done.returncode, done.stdout, done.stderr, report.exists())


def run_all(planned, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda item: run(*item), planned))


# judge

def parse(deck, cell, stdout):
    """(rules, summary, problems): the rule lines as {rule: failed} in their order, the summary's words,
    and what did not parse."""
    rule_line = re.compile(rf"{re.escape(deck)} {re.escape(cell)} ([A-Za-z][A-Za-z0-9_]*): (PASS|FAIL) \(([0-9]+)\)\Z")
    summary_line = re.compile(rf"{re.escape(deck)} {re.escape(cell)}: "
                              rf"(?:PASS \(([0-9]+) rules\)|FAIL \(([0-9]+) of ([0-9]+) rules\))\Z")
    rules, summaries, problems = {}, [], []
    lines = stdout.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    described = None
    for number, line in enumerate(lines):
        if described and line.startswith("  "):
            described[1] += 1
            continue
        if described and described[1] != described[2]:
            problems.append(Problem(f"the rule {described[0]} fails {described[2]} times and describes "
                                    f"{described[1]} violations"))
        described = None
        if not line.startswith(f"{deck} "):
            continue
        found = rule_line.match(line)
        if found:
            rule, verdict, violations = found[1], found[2], int(found[3])
            if (verdict == "PASS") != (violations == 0):
                problems.append(Problem(f"the line {line!r} does not parse: PASS takes 0 and FAIL 1 or more"))
            elif rule in rules:
                problems.append(Problem(f"the rule {rule} is printed twice"))
            else:
                rules[rule] = verdict == "FAIL"
                if verdict == "FAIL":
                    described = [rule, 0, violations]
            continue
        found = summary_line.match(line)
        if found:
            summaries.append((number, found))
            continue
        problems.append(Problem(f"the line {line!r} does not parse"))
    if described and described[1] != described[2]:
        problems.append(Problem(f"the rule {described[0]} fails {described[2]} times and describes "
                                f"{described[1]} violations"))
    summary = None
    if not summaries:
        problems.append(Problem("no summary line"))
    elif len(summaries) > 1:
        problems.append(Problem(f"{len(summaries)} summary lines"))
    elif summaries[0][0] != len(lines) - 1:
        problems.append(Problem("the summary is not the last line"))
    else:
        summary = summaries[0][1]
    return rules, summary, problems


def summary_problems(rules, summary):
    if summary is None:
        return []
    failed = sum(rules.values())
    if summary[1] is not None:
        agrees = failed == 0 and int(summary[1]) == len(rules)
    else:
        agrees = failed > 0 and int(summary[2]) == failed and int(summary[3]) == len(rules)
    if agrees:
        return []
    return [Problem(f"the summary {summary[0]!r} disagrees with {len(rules)} rule lines of which {failed} fail")]


def run_problems(run):
    """Why the deck gave no verdict, or nothing."""
    if run.trouble:
        return [Problem(run.trouble)]
    if run.status == 2:
        reason = run.stderr.strip().splitlines()[-1:] or ["no message"]
        return [Problem(f"the deck could not run (status 2: {reason[0]})")]
    if run.status not in (0, 3):
        return [Problem(f"the deck ended with status {run.status}")]
    return []


def judge_case(deck, case, run, printed_by):
    """The problems of a layout case; printed_by holds every rule that some case of the manifest prints,
    with the first case that prints it."""
    problems = run_problems(run)
    if problems:
        return problems
    found, summary, problems = parse(deck, case.base, run.stdout)
    problems += summary_problems(found, summary)
    failed = [rule for rule, fails in found.items() if fails]
    for rule in printed_by:
        if rule not in found:
            problems.append(Problem(f"no line for the rule {rule}, which case {printed_by[rule]} prints"))
    if run.status == 0 and failed:
        problems.append(Problem("status 0 with a FAIL line"))
    if run.status == 3 and not failed:
        problems.append(Problem("status 3 with no FAIL line"))
    if not run.report:
        problems.append(Problem("no report"))
    for rule in case.fails:
        if rule in found and not found[rule]:
            problems.append(Problem(f"{rule} PASS where FAIL was expected", verdict=True))
        elif rule not in found:
            problems.append(Problem(f"{rule} is expected to FAIL and has no line"))
    for rule in failed:
        if rule not in case.fails:
            problems.append(Problem(f"{rule} FAIL where PASS was expected", verdict=True))
    return problems


def judge_input(case, run):
    if run.trouble or run.status not in (0, 2, 3):
        return run_problems(run)
    problems = []
    if run.status != 2:
        problems.append(Problem(f"the deck ran through with status {run.status}, where it must refuse", verdict=True))
    elif case.says not in run.stderr:
        problems.append(Problem(f"the deck's error does not say {case.says!r}", verdict=True))
    if run.report:
        problems.append(Problem("the deck wrote a report"))
    return problems


def judge(deck, cases, inputs, runs):
    """(outcomes, errors): one outcome for each case in the order of runs, and the manifest errors that
    only the runs show."""
    printed_by = {}
    for case, result in zip(cases, runs):
        if not result.trouble and result.status in (0, 3):
            for rule in parse(deck, case.base, result.stdout)[0]:
                printed_by.setdefault(rule, case.name)
    outcomes = [Outcome(case, result, judge_case(deck, case, result, printed_by))
                for case, result in zip(cases, runs)]
    outcomes += [Outcome(case, result, judge_input(case, result)) for case, result in zip(inputs, runs[len(cases):])]
    errors = []
    if not printed_by:
        errors.append("no case printed a rule line, so the rule names in fails cannot be checked")
    else:
        for case in cases:
            for rule in case.fails:
                if rule not in printed_by:
                    errors.append(f"case {case.name}: fails names {rule}, which is no rule of the {deck} deck "
                                  f"(its rules: {', '.join(printed_by)})")
    return outcomes, errors


def indented(text, prefix="      "):
    return [prefix + line for line in text.rstrip().splitlines()]


def report(deck, outcomes, errors, out=None):
    """Prints one line for each case and the summary, and returns the exit status."""
    lines = []
    for outcome in outcomes:
        case, what = outcome.case, "; ".join(problem.text for problem in outcome.problems)
        if isinstance(case, Case):
            verdict = f"fails: {', '.join(case.fails) or 'none'}"
        else:
            verdict = f"status 2, says {case.says!r}"
        state = outcome.state
        if state == "expected":
            lines.append(f"case {case.name}: as expected ({verdict})")
        elif state == "lingering":
            lines.append(f"case {case.name}: as expected ({verdict}), though it lists a miss ({case.miss}); "
                         "remove its miss key and its pending row")
        elif state == "miss":
            lines.append(f"case {case.name}: listed miss ({case.miss}): {what}")
        else:
            lines.append(f"case {case.name}: UNEXPECTED ({what})")
            lines.append(f"    about: {case.about}")
            lines.append(f"    command: {' '.join(outcome.run.command)}")
            lines.append("    standard output:")
            lines += indented(outcome.run.stdout)
            lines.append("    standard error:")
            lines += indented(outcome.run.stderr)
    states = [outcome.state for outcome in outcomes]
    lines.append(f"{deck} cases: {states.count('expected') + states.count('lingering')} as expected, "
                 f"{states.count('unexpected')} unexpected, {states.count('miss')} listed misses")
    print("\n".join(lines), file=out or sys.stdout)
    for error in errors:
        print(f"deck_cases: {error}", file=sys.stderr)
    if errors:
        return 2
    return 1 if "unexpected" in states or "lingering" in states else 0


def main(arguments=None, root=ROOT):
    parser = argparse.ArgumentParser(description="Runs a deck of decks/ on the cases of a manifest.")
    parser.add_argument("deck")
    parser.add_argument("manifest", type=Path)
    parser.add_argument("gds_folder", type=Path)
    parser.add_argument("out_folder", type=Path)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)
    kit_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    sources = Sources(root, kit_root / KIT_RULES)
    try:
        if options.jobs < 1:
            raise ManifestError(f"--jobs takes a whole number from 1, not {options.jobs}")
        if not NAME.match(options.deck) or not sources.deck(options.deck).is_file():
            raise ManifestError(f"no deck {sources.deck(options.deck)}")
        if shutil.which("klayout") is None:
            raise GenerationError("no klayout on the path")
        cases, inputs = read_manifest(options.manifest, options.deck)
        out = emptied(options.out_folder, [root, options.gds_folder])
        planned = commands(options.deck, cases, inputs, sources, options.gds_folder.resolve(), out)
    except (ManifestError, GenerationError) as error:
        print(f"deck_cases: {error}", file=sys.stderr)
        return 2
    runs = run_all(planned, options.jobs)
    outcomes, errors = judge(options.deck, cases, inputs, runs)
    return report(options.deck, outcomes, errors)


if __name__ == "__main__":
    sys.exit(main())
