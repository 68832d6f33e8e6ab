#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import (NUMBER, ROOT, TYPICAL, Failure, commit_name, microns, nanometres, read_corners,  # noqa: E402
                    relative, replace_value, run)

BUILD = ROOT / "build" / "pp_sweep"
SLICEGEN = ROOT / "target" / "release" / "slicegen"
SLICECHAR = ROOT / "target" / "release" / "slicechar"
TEMPLATE = ROOT / "spec" / "template.toml"
SIZES = ROOT / "spec" / "sizes.toml"
PORTS = "A B CI SI SD CO SO VDD VSS"
KIT_CELLS = ["sg13g2_xor2_1", "sg13g2_nand2_1", "sg13g2_and2_1"]
CELLS = ("PP_AND_FA", "PP_NAND_FA")
WRITER = "bench/sizing/pp_sweep.py"

# the figures of `slicechar compare` that the report holds, in its column order
FIGURES = ["slice_slowest_ps", "kit_slowest_ps", "slowest_ratio", "slice_mean_ps", "slice_supply_energy_fj",
           "slice_input_energy_fj", "slice_energy_fj", "kit_energy_fj", "energy_ratio", "delay_energy_ratio",
           "slice_area_um2"]

SLOWEST_LINE = re.compile(rf"^slicechar: slice slowest ({NUMBER}) ps at (.+?); fastest ")

# the devices of each group, by their names in the schematic
GROUP_DEVICES = {
    "nand": ["MN_NAND_A", "MN_NAND_B", "MP_NAND_A", "MP_NAND_B"],
    "inverter": ["MN_PP", "MP_PP"],
}


@dataclass(frozen=True)
class Variant:
    cell: str
    nand: tuple
    inverter: tuple = None
    # further fingers of one group, which slicegen must draw or refuse by key
    fingers: tuple = None

    @property
    def name(self):
        parts = [f"nand{self.nand[0]}_{self.nand[1]}"]
        if self.inverter:
            parts.append(f"inv{self.inverter[0]}_{self.inverter[1]}")
        if self.fingers:
            parts.append(f"{self.fingers[0]}{self.fingers[1]}f")
        return "_".join(parts)

    @property
    def folder(self):
        return f"{self.cell}/{self.name}"


# PP_AND_FA: the NAND2 from the committed 300/300 nm to 450/630 nm with the inverter at its committed
# 450/630 nm, the inverter from 300/420 nm up with the NAND2 at 300/300 nm, and one point with both
# changed; then a second finger of the inverter and of the NAND2
AND_VARIANTS = [Variant("PP_AND_FA", nand, inverter) for nand, inverter in [
    ((300, 300), (450, 630)),
    ((300, 420), (450, 630)),
    ((375, 420), (450, 630)),
    ((450, 300), (450, 630)),
    ((450, 420), (450, 630)),
    ((450, 525), (450, 630)),
    ((450, 630), (450, 630)),
    ((300, 300), (300, 420)),
    ((300, 300), (375, 525)),
    ((300, 300), (450, 450)),
    ((450, 420), (375, 525)),
]]
AND_VARIANTS += [Variant("PP_AND_FA", (300, 300), (450, 630), ("inverter", 2)),
                 Variant("PP_AND_FA", (300, 300), (450, 630), ("nand", 2))]

# PP_NAND_FA: the NAND2's NMOS at 300, 375 and 450 nm, each with PMOS from a contact's width to three
# units; then a second NAND2 finger
NAND_VARIANTS = [Variant("PP_NAND_FA", nand) for nand in [
    (300, 300), (300, 420), (300, 630),
    (375, 420), (375, 525), (375, 630),
    (450, 300), (450, 420), (450, 525), (450, 630),
]]
NAND_VARIANTS += [Variant("PP_NAND_FA", (450, 630), fingers=("nand", 2))]

VARIANTS = AND_VARIANTS + NAND_VARIANTS


def sizes_text(committed, variant):
    """The sizes file with the variant's gate; every other table keeps its committed text."""
    if variant.cell not in CELLS:
        raise Failure(f"{variant.name}: no cell {variant.cell}")
    text = committed
    groups = [("nand", variant.nand)] + ([("inverter", variant.inverter)] if variant.inverter else [])
    for group, (nmos, pmos) in groups:
        text = replace_value(text, f"{variant.cell}.{group}", "nmos", microns(nmos))
        text = replace_value(text, f"{variant.cell}.{group}", "pmos", microns(pmos))
    if variant.fingers:
        group, count = variant.fingers
        if group not in dict(groups):
            raise Failure(f"{variant.name}: {variant.cell} has no group {group}")
        text = replace_value(text, f"{variant.cell}.{group}", "fingers", str(count))
    return text


def schematic_text(committed, sizes, cell, source):
    """The cell's schematic with the gate widths of a sizes file; every device of each group must be there
    exactly once, and a device of no group keeps its line."""
    tables = sizes.get(cell)
    if not isinstance(tables, dict):
        raise Failure(f"{source} has no [{cell}] tables")
    found = {}
    lines = [f"* written by bench/sizing/pp_sweep.py from cells/{cell}.cdl with the widths of {source}"]
    for number, line in enumerate(committed.splitlines(), 1):
        words = line.split()
        group = next((name for name, devices in GROUP_DEVICES.items() if words and words[0].upper() in devices), None)
        if group is None:
            lines.append(line)
            continue
        if not isinstance(tables.get(group), dict):
            raise Failure(f"cells/{cell}.cdl:{number}: {words[0]} has no table [{cell}.{group}] in {source}")
        if words[0].upper() in found:
            raise Failure(f"cells/{cell}.cdl:{number}: {words[0]} is there twice")
        found[words[0].upper()] = number
        kind = "nmos" if words[0].upper().startswith("MN_") else "pmos"
        width = nanometres(tables[group].get(kind), f"{cell}.{group}.{kind}")
        count = tables[group].get("fingers", 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise Failure(f"{cell}.{group}.fingers = {count} is no count of fingers")
        widths = [word for word in words if word.lower().startswith("w=")]
        multipliers = [word for word in words if word.lower().startswith("m=")]
        if len(widths) != 1 or len(multipliers) != 1:
            raise Failure(f"cells/{cell}.cdl:{number}: {words[0]} has no single w= and m=")
        rewritten = [f"w={width}n" if word in widths else f"m={count}" if word in multipliers else word for word in words]
        lines.append(" ".join(rewritten))
    expected = [device for group in GROUP_DEVICES if group in tables for device in GROUP_DEVICES[group]]
    missing = [device for device in expected if device not in found]
    unsized = [device for device in found if device not in expected]
    if missing or unsized:
        raise Failure(f"cells/{cell}.cdl: {', '.join(missing + unsized)} do not match the tables of [{cell}]")
    return "\n".join(lines) + "\n"


def parse_figures(stdout, stderr, source):
    """The figures of a compare run: stdout holds `name = number` lines and nothing else, and stderr
    names the slice's slowest change."""
    values = common.parse_figures(stdout, source, FIGURES, positive=True)
    slowest = [match for match in map(SLOWEST_LINE.match, stderr.splitlines()) if match]
    if len(slowest) != 1:
        raise Failure(f"{source}: {len(slowest)} lines name the slice's slowest change, not one")
    if abs(float(slowest[0].group(1)) - values["slice_slowest_ps"]) > 0.1:
        raise Failure(f"{source}: the slowest change of {slowest[0].group(1)} ps is not slice_slowest_ps = "
                      f"{values['slice_slowest_ps']}")
    return values, slowest[0].group(2)


def product(values):
    """The delay-energy product in ps fJ: the slowest single-input change times the energy per change,
    the slice's part of delay_energy_ratio."""
    return values["slice_slowest_ps"] * values["slice_energy_fj"]


def least(rows, cell, corner=TYPICAL):
    """The measured variant of the cell whose product is least at the corner; a tie keeps the first in
    sweep order."""
    candidates = [row for row in rows if "values" in row and row["variant"].cell == cell and row["corner"] == corner]
    return common.least(candidates, lambda row: row["product"], f"measured {cell} row at {corner}")


def refusal(stderr, variant):
    """slicegen's refusal of the variant by a key of the cell's tables, or None where it failed
    otherwise."""
    lines = [line for line in stderr.splitlines() if line.strip()]
    if len(lines) != 1:
        return None
    match = re.match(rf"^slicegen: ({re.escape(variant.cell)}\.\w+\.\w+ = \S+.*)$", lines[0])
    return match.group(1) if match else None


def prepare(variant, build, tools, corners):
    """Sizes, layout, schematic and extracted netlist of one variant, or the refusal that slicegen gives."""
    folder = common.fresh(build / variant.folder)
    sizes = folder / "sizes.toml"
    try:
        sizes.write_text(sizes_text(SIZES.read_text(), variant))
    except (Failure, OSError) as error:
        raise Failure(f"{variant.name}: {error}") from error

    try:
        _, lef = common.draw(tools["slicegen"], TEMPLATE, sizes, folder, variant.cell, variant.folder)
    except Failure as error:
        refused = refusal(getattr(error, "stderr", ""), variant)
        if refused is None:
            raise
        return None, None, refused

    try:
        schematic = schematic_text((ROOT / "cells" / f"{variant.cell}.cdl").read_text(),
                                   tomllib.loads(sizes.read_text()), variant.cell, relative(sizes))
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{variant.folder}: {error}") from error
    (folder / f"{variant.cell}.cdl").write_text(schematic)
    return common.extract(folder, variant.cell, PORTS, corners, tools["signoff"], variant.folder), lef, None


def compare(variant, corner, netlist, lef, build, tools, kit):
    folder = build / variant.folder
    header = folder / f"{corner['name']}.header.spice"
    header.write_text(common.header_text(corner, tools["kit"], WRITER))
    log = folder / f"{corner['name']}.compare.log"
    what = f"{variant.folder} at {corner['name']}: slicechar compare"
    stdout, stderr = run([tools["slicechar"], "compare", "--cell", variant.cell, "--netlist", relative(netlist),
                  "--header", relative(header), "--out", relative(folder / corner["name"]), "--lef", relative(lef),
                  "--kit", relative(kit), "--jobs", "2"], what, log)
    values, slowest = parse_figures(stdout, stderr, what)
    return {"variant": variant, "corner": corner["name"], "values": values, "slowest": slowest, "product": product(values)}


def gate_text(variant):
    text = f"{variant.nand[0]}/{variant.nand[1]}"
    if variant.inverter:
        text += f" {variant.inverter[0]}/{variant.inverter[1]}"
    if variant.fingers:
        text += f" {variant.fingers[0]} x{variant.fingers[1]}"
    return text


def report_text(rows, command, commit):
    lines = ["Partial-product gate sweep: " + command, f"commit {commit}",
             "product is slice_slowest_ps times slice_energy_fj (ps fJ); gate is the NAND2's NMOS/PMOS in nm, "
             "then PP_AND_FA's inverter", ""]
    for cell in CELLS:
        columns = ["variant", "corner", "gate", *FIGURES, "product", "slowest change"]
        table = [columns]
        refused = []
        for row in rows:
            if row["variant"].cell != cell:
                continue
            if "refused" in row:
                refused.append(f"{row['variant'].name}: refused by slicegen: {row['refused']}")
                continue
            table.append([row["variant"].name, row["corner"], gate_text(row["variant"]),
                          *(f"{row['values'][name]:.6g}" for name in FIGURES), f"{row['product']:.6g}", row["slowest"]])
        lines += [cell, ""]
        lines += common.table_lines(table)
        lines += [""] + refused + ([""] if refused else [])
        corners = sorted({row["corner"] for row in rows if row["variant"].cell == cell and "values" in row},
                         key=lambda name: name != TYPICAL)
        for corner in corners:
            best = least(rows, cell, corner)
            lines.append(f"{cell} least product at {corner}: {best['variant'].name} ({best['product']:.6g} ps fJ)")
        lines.append("")
    return "\n".join(lines)


def progress(text):
    print(text, file=sys.stderr)


def sweep(variants, build, tools, command, commit, say=progress):
    report = build / "report.txt"
    if report.exists():
        report.unlink()
    build.mkdir(parents=True, exist_ok=True)
    corners = read_corners()
    kit = common.extract_kit(build, tools["signoff"], KIT_CELLS)
    rows = []
    for variant in variants:
        netlist, lef, refused = prepare(variant, build, tools, corners)
        if refused is not None:
            rows.append({"variant": variant, "refused": refused})
            say(f"{variant.folder}: refused by slicegen: {refused}")
            continue
        say(f"{variant.folder}: drawn and extracted")
        for corner in corners:
            rows.append(compare(variant, corner, netlist, lef, build, tools, kit))
            say(f"{variant.folder} at {corner['name']}: compared")
    report.write_text(report_text(rows, command, commit))
    return report


def main(arguments):
    parser = argparse.ArgumentParser(description="Draws, extracts and compares the partial-product gate variants "
                                                 "of PP_AND_FA and PP_NAND_FA.")
    parser.add_argument("--cell", choices=CELLS, help="sweep one cell alone")
    options = parser.parse_args(arguments)
    try:
        kit = common.kit()
        tools = {"slicegen": SLICEGEN, "slicechar": SLICECHAR, "signoff": "signoff", "kit": kit}
        common.check_tools(tools, ("slicegen", "slicechar"), kit)
        variants = [variant for variant in VARIANTS if options.cell in (None, variant.cell)]
        command = " ".join(["bench/sizing/pp_sweep.py", *arguments])
        report = sweep(variants, BUILD, tools, command, commit_name())
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        print(f"pp_sweep: {error}", file=sys.stderr)
        return 1
    print(report.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
