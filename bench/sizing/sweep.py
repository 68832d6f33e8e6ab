#!/usr/bin/env python3
import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import (ROOT, TYPICAL, Failure, commit_name, microns, nanometres, read_corners, relative,  # noqa: E402
                    replace_value, run)

BUILD = ROOT / "build" / "sweep"
SLICEGEN = ROOT / "target" / "release" / "slicegen"
SLICECHAR = ROOT / "target" / "release" / "slicechar"
TEMPLATE = ROOT / "spec" / "template.toml"
SIZES = ROOT / "spec" / "sizes.toml"
SCHEMATIC = ROOT / "cells" / "FA_MIRROR.cdl"
CELL = "FA_MIRROR"
PORTS = "A X Y CI S CO VDD VSS"
KIT_CELLS = ["sg13g2_xor2_1", "sg13g2_nand2_1"]
WRITER = "bench/sizing/sweep.py"

# the figures of `slicechar compare` that the report holds, in its column order
FIGURES = ["slice_ripple_rise_ps", "slice_ripple_fall_ps", "slice_ripple_energy_fj", "slice_slowest_ps",
           "slice_energy_fj", "ripple_rise_ratio", "ripple_fall_ratio", "slowest_ratio", "energy_ratio",
           "delay_energy_ratio", "slice_area_um2"]

# the group of spec/sizes.toml that sizes each device of the schematic, by the name after MN_ or MP_
DEVICE_GROUPS = {
    "SUM_X": "sum_parallel", "SUM_Y": "sum_parallel", "SUM_CI": "sum_parallel",
    "SUM_CON": "sum_con",
    "SUM_CIS": "sum_series", "SUM_XS": "sum_series", "SUM_YS": "sum_series",
    "CO": "co_inverter",
    "S": "s_inverter",
}
# the carry devices that FA_MIRROR.carry.ci_fingers repeats
CI_STACK = ("CARRY_CI", "CARRY_X", "CARRY_Y")


@dataclass(frozen=True)
class Variant:
    name: str
    carry_nmos: int
    carry_pmos: int
    co_fingers: int
    co_bottom: int = 1
    ci_fingers: int = 1


def carry_pmos(nmos):
    # 1.4 times the NMOS, down to the 5 nm grid as slicegen's unit rule rounds
    pmos = round(nmos * 1.4)
    return pmos - pmos % 5


# the CO inverter's first finger in the bottom half and the others in the top half, then both
# fingers in the bottom half, then two fingers of the CI stack; the last two move the carry stage
# right of tS, which slicegen does by itself
VARIANTS = [Variant(f"carry{nmos}_co{fingers}", nmos, carry_pmos(nmos), fingers)
            for nmos in (300, 375, 450) for fingers in (1, 2, 3)]
VARIANTS += [Variant(f"carry{nmos}_co2_bottom", nmos, carry_pmos(nmos), 2, co_bottom=2) for nmos in (300, 375, 450)]
VARIANTS += [Variant(f"carry{nmos}_ci2_co1", nmos, carry_pmos(nmos), 1, ci_fingers=2) for nmos in (300, 375, 450)]


def sizes_text(committed, variant):
    text = replace_value(committed, "FA_MIRROR.carry", "nmos", microns(variant.carry_nmos))
    text = replace_value(text, "FA_MIRROR.carry", "pmos", microns(variant.carry_pmos))
    text = replace_value(text, "FA_MIRROR.carry", "ci_fingers", str(variant.ci_fingers))
    text = replace_value(text, "FA_MIRROR.co_inverter", "fingers", str(variant.co_fingers))
    return replace_value(text, "FA_MIRROR.co_inverter", "bottom_fingers", str(variant.co_bottom))


def template_text(committed, width_nm):
    pitch = nanometres(tomllib.loads(committed).get("pitch"), "pitch")
    if width_nm <= 0 or width_nm % pitch:
        raise Failure(f"a width of {microns(width_nm)} um is not a whole number of pitches ({microns(pitch)} um)")
    return replace_value(committed, "widths", "arithmetic", microns(width_nm))


def device_group(name):
    """The size group and finger key of a device, by its name after MN_ or MP_."""
    group = "carry" if name.startswith("CARRY_") else DEVICE_GROUPS.get(name)
    return group, "ci_fingers" if name in CI_STACK else "fingers"


def schematic_text(committed, sizes, source):
    """The schematic with the widths and finger count of a sizes file, for the layout match."""
    return common.schematic_text(committed, sizes, source, CELL, SCHEMATIC, WRITER, device_group)


def parse_figures(text, source):
    """The figures of a compare run: stdout holds `name = number` lines and nothing else."""
    return common.parse_figures(text, source, FIGURES)


def product(values):
    """The ripple delay-energy product in ps fJ: the mean of rise and fall delay times the energy per
    edge."""
    return (values["slice_ripple_rise_ps"] + values["slice_ripple_fall_ps"]) / 2 * values["slice_ripple_energy_fj"]


def least(rows, corner=TYPICAL):
    """The variant whose product is least at the corner; a tie keeps the first in sweep order."""
    return common.least([row for row in rows if row["corner"] == corner], lambda row: row["product"], f"row at {corner}")


def prepare(variant, width_nm, build, tools, corners):
    """Sizes, template, layout, schematic and extracted netlist of one variant."""
    folder = common.fresh(build / variant.name)
    what = variant.name

    sizes = folder / "sizes.toml"
    template = folder / "template.toml"
    try:
        sizes.write_text(sizes_text(SIZES.read_text(), variant))
        template.write_text(template_text(TEMPLATE.read_text(), width_nm))
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{what}: {error}") from error

    _, lef = common.draw(tools["slicegen"], template, sizes, folder, CELL, what)

    # schematic and extraction, which matches the layout against it
    try:
        (folder / f"{CELL}.cdl").write_text(schematic_text(SCHEMATIC.read_text(), tomllib.loads(sizes.read_text()),
                                                          relative(sizes)))
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{what}: {error}") from error
    return common.extract(folder, CELL, PORTS, corners, tools["signoff"], what), lef


def compare(variant, corner, netlist, lef, build, tools, kit):
    folder = build / variant.name
    header = folder / f"{corner['name']}.header.spice"
    header.write_text(common.header_text(corner, tools["kit"], WRITER))
    out = folder / corner["name"]
    stdout, _ = run([tools["slicechar"], "compare", "--cell", CELL, "--netlist", relative(netlist),
                     "--header", relative(header), "--out", relative(out), "--lef", relative(lef),
                     "--kit", relative(kit)], f"{variant.name} at {corner['name']}: slicechar compare",
                    folder / f"{corner['name']}.compare.log")
    values = parse_figures(stdout, f"{variant.name} at {corner['name']}: slicechar compare")
    return {"variant": variant, "corner": corner["name"], "values": values, "product": product(values)}


def report_text(rows, width_nm, command, commit):
    best = least(rows)
    columns = ["variant", "corner", "carry_nmos_nm", "carry_pmos_nm", "ci_fingers", "co_fingers", "co_bottom", *FIGURES,
               "ripple_product_ps_fj"]
    table = [columns]
    for row in rows:
        variant = row["variant"]
        table.append([variant.name, row["corner"], str(variant.carry_nmos), str(variant.carry_pmos),
                      str(variant.ci_fingers), str(variant.co_fingers), str(variant.co_bottom),
                      *(f"{row['values'][name]:.6g}" for name in FIGURES),
                      f"{row['product']:.6g}"])
    lines = [f"FA_MIRROR sizing sweep: {command}",
             f"commit {commit}, family width {microns(width_nm)} um",
             "ripple_product_ps_fj is the mean of slice_ripple_rise_ps and slice_ripple_fall_ps times "
             "slice_ripple_energy_fj", ""]
    lines += common.table_lines(table)
    lines += ["", f"least ripple_product_ps_fj at {TYPICAL}: {best['variant'].name} ({best['product']:.6g} ps fJ)"]
    return "\n".join(lines) + "\n"


def progress(text):
    print(text, file=sys.stderr)


def sweep(variants, width_nm, build, tools, command, commit, until="compare", say=progress):
    report = build / "report.txt"
    if report.exists():
        report.unlink()
    build.mkdir(parents=True, exist_ok=True)
    corners = read_corners()
    kit = common.extract_kit(build, tools["signoff"], KIT_CELLS) if until == "compare" else None
    rows = []
    for variant in variants:
        netlist, lef = prepare(variant, width_nm, build, tools, corners)
        say(f"{variant.name}: drawn and extracted")
        if until != "compare":
            continue
        for corner in corners:
            rows.append(compare(variant, corner, netlist, lef, build, tools, kit))
            say(f"{variant.name} at {corner['name']}: compared")
    if until != "compare":
        return None
    report.write_text(report_text(rows, width_nm, command, commit))
    return report


def main(arguments):
    parser = argparse.ArgumentParser(description="Draws, extracts and compares FA_MIRROR's sizing variants.")
    parser.add_argument("--width", help="family width in um (default: widths.arithmetic of spec/template.toml)")
    parser.add_argument("--until", choices=["extract", "compare"], default="compare",
                        help="stop after drawing and extracting every variant; no report is written")
    options = parser.parse_args(arguments)
    try:
        if options.width is None:
            width = tomllib.loads(TEMPLATE.read_text()).get("widths", {}).get("arithmetic")
            if width is None:
                raise Failure(f"{relative(TEMPLATE)} has no widths.arithmetic")
        else:
            width = options.width
        try:
            width_nm = round(float(width) * 1000)
        except ValueError as error:
            raise Failure(f"--width {width} is not a length in um") from error
        kit = common.kit()
        tools = {"slicegen": SLICEGEN, "slicechar": SLICECHAR, "signoff": "signoff", "kit": kit}
        common.check_tools(tools, ("slicegen", "slicechar") if options.until == "compare" else ("slicegen",), kit)
        command = "bench/sizing/sweep.py " + " ".join(arguments) if arguments else "bench/sizing/sweep.py"
        report = sweep(VARIANTS, width_nm, BUILD, tools, command.strip(), commit_name(), options.until)
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    if report is None:
        print(f"sweep: every variant drawn and extracted under {relative(BUILD)}; no report written", file=sys.stderr)
    else:
        print(report.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
