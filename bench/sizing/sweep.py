#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "sweep"
SLICEGEN = ROOT / "target" / "release" / "slicegen"
SLICECHAR = ROOT / "target" / "release" / "slicechar"
TEMPLATE = ROOT / "spec" / "template.toml"
SIZES = ROOT / "spec" / "sizes.toml"
SCHEMATIC = ROOT / "cells" / "FA_MIRROR.cdl"
LIMITS = ROOT / "signoff" / "tunedslice.limits.toml"
PROJECT_CONFIG = ROOT / "signoff" / "tunedslice.toml"
CELL = "FA_MIRROR"
PORTS = "A X Y CI S CO VDD VSS"
KIT_CELLS = ["sg13g2_xor2_1", "sg13g2_nand2_1"]
TYPICAL = "typ_1p20V_25C"

# the figures of `slicechar compare` that the report holds, in its column order
FIGURES = ["slice_ripple_rise_ps", "slice_ripple_fall_ps", "slice_ripple_energy_fj", "slice_slowest_ps",
           "slice_energy_fj", "ripple_rise_ratio", "ripple_fall_ratio", "slowest_ratio", "energy_ratio",
           "delay_energy_ratio", "slice_area_um2"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")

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


class Failure(Exception):
    pass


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


def relative(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def replace_value(text, table, key, value):
    """The TOML text with one key of one table set to value; the key must be there exactly once."""
    header = re.search(rf"^\[{re.escape(table)}\][^\n]*$", text, re.M)
    if not header:
        raise Failure(f"no table [{table}]")
    end = re.search(r"^\[", text[header.end():], re.M)
    body_end = header.end() + end.start() if end else len(text)
    body = text[header.end():body_end]
    pattern = re.compile(rf"^({re.escape(key)}\s*=\s*)[^#\n]*?(\s*(?:#.*)?)$", re.M)
    if len(pattern.findall(body)) != 1:
        raise Failure(f"[{table}] has no single key {key}")
    body = pattern.sub(lambda match: f"{match.group(1)}{value}{match.group(2)}", body)
    return text[:header.end()] + body + text[body_end:]


def microns(nanometres):
    text = f"{nanometres / 1000:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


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


def nanometres(value, key):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise Failure(f"{key} is not a number")
    return round(value * 1000)


def schematic_text(committed, sizes, source):
    """The schematic with the widths and finger count of a sizes file, for the layout match."""
    groups = sizes.get("FA_MIRROR")
    if not isinstance(groups, dict):
        raise Failure(f"{source} has no [FA_MIRROR] tables")
    used = set()
    lines = [f"* written by bench/sizing/sweep.py from {relative(SCHEMATIC)} with the widths of {source}"]
    for number, line in enumerate(committed.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            lines.append(line)
            continue
        name = words[0].upper()
        match = re.fullmatch(r"M([NP])_(CARRY_\w+|\w+)", name)
        if not match:
            raise Failure(f"{relative(SCHEMATIC)}:{number}: no size group for device {words[0]}")
        kind = "nmos" if match.group(1) == "N" else "pmos"
        group = "carry" if match.group(2).startswith("CARRY_") else DEVICE_GROUPS.get(match.group(2))
        if group is None or not isinstance(groups.get(group), dict):
            raise Failure(f"{relative(SCHEMATIC)}:{number}: no size group for device {words[0]}")
        used.add(group)
        width = nanometres(groups[group].get(kind), f"FA_MIRROR.{group}.{kind}")
        key = "ci_fingers" if match.group(2) in CI_STACK else "fingers"
        count = groups[group].get(key, 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise Failure(f"FA_MIRROR.{group}.{key} = {count} is no count of fingers")
        rewritten = []
        for word in words:
            key = word.split("=", 1)[0].lower()
            if key == "w":
                word = f"w={width}n"
            elif key == "m":
                word = f"m={count}"
            rewritten.append(word)
        if not any(word.startswith("w=") for word in rewritten) or not any(word.startswith("m=") for word in rewritten):
            raise Failure(f"{relative(SCHEMATIC)}:{number}: device {words[0]} has no w= or m=")
        lines.append(" ".join(rewritten))
    unused = sorted(set(groups) - used)
    if unused:
        raise Failure(f"{source}: no device of {relative(SCHEMATIC)} is sized by {', '.join(unused)}")
    return "\n".join(lines) + "\n"


def read_corners(limits=LIMITS):
    if not limits.is_file():
        raise Failure(f"{limits} is missing")
    corners = tomllib.loads(limits.read_text()).get("corner", [])
    for corner in corners:
        if not all(key in corner for key in ("name", "process", "vdd", "temp")):
            raise Failure(f"{relative(limits)}: a corner lacks its name, process, vdd or temp")
    names = [corner["name"] for corner in corners]
    if TYPICAL not in names or len(corners) < 2:
        raise Failure(f"{relative(limits)} does not hold {TYPICAL} and a second corner")
    return corners


def config_text(folder, corners):
    lines = ['kind = "cells"', 'kit = "ihp-sg13g2"', ""]
    for corner in corners:
        lines += ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
                  f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}', ""]
    lines += ["[library]", f'layout = "{relative(folder)}/gds/{{cell}}.gds"',
              f'schematic = "{relative(folder)}/{{cell}}.cdl"', "row = false", "",
              "[[cell]]", f'name = "{CELL}"', f'ports = "{PORTS}"']
    return "\n".join(lines) + "\n"


def header_text(corner, kit):
    return (f"* {corner['name']}, written by bench/sizing/sweep.py\n"
            f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}\n"
            f".option seed=1\n"
            f".temp {corner['temp']}\n"
            f".param vdd={corner['vdd']}\n")


def parse_figures(text, source):
    """The figures of a compare run: stdout holds `name = number` lines and nothing else."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise Failure(f"{source}: cannot parse {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise Failure(f"{source}: {name} is given twice")
        if not math.isfinite(value):
            raise Failure(f"{source}: {name} = {value} is not a finite number")
        values[name] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise Failure(f"{source}: no {', '.join(missing)}")
    return values


def product(values):
    """The ripple delay-energy product in ps fJ: the mean of rise and fall delay times the energy per
    edge."""
    return (values["slice_ripple_rise_ps"] + values["slice_ripple_fall_ps"]) / 2 * values["slice_ripple_energy_fj"]


def least(rows, corner=TYPICAL):
    """The variant whose product is least at the corner; a tie keeps the first in sweep order."""
    candidates = [row for row in rows if row["corner"] == corner]
    if not candidates:
        raise Failure(f"no row at {corner}")
    best = candidates[0]
    for row in candidates[1:]:
        if row["product"] < best["product"]:
            best = row
    return best


def run(command, what, log):
    try:
        done = subprocess.run([str(word) for word in command], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"{what}: cannot run {command[0]}: {error}") from error
    log.write_text(f"$ {' '.join(str(word) for word in command)}\n{done.stdout}\n{done.stderr}")
    if done.returncode != 0:
        lines = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()
        raise Failure(f"{what} exited with {done.returncode}: {lines[-1]} (see {relative(log)})")
    return done.stdout


def extract_kit(build, signoff):
    folder = build / "kit"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    run([signoff, "extract", relative(PROJECT_CONFIG), *KIT_CELLS, "--to", relative(folder),
         "--out", relative(build / "kit_extract")], "kit extraction", build / "kit.log")
    for cell in KIT_CELLS:
        netlist = folder / f"{cell}.spice"
        if not netlist.is_file() or netlist.stat().st_size == 0:
            raise Failure(f"kit extraction wrote no {relative(netlist)}")
    return folder


def prepare(variant, width_nm, build, tools, corners):
    """Sizes, template, layout, schematic and extracted netlist of one variant."""
    folder = build / variant.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    what = variant.name

    sizes = folder / "sizes.toml"
    template = folder / "template.toml"
    try:
        sizes.write_text(sizes_text(SIZES.read_text(), variant))
        template.write_text(template_text(TEMPLATE.read_text(), width_nm))
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{what}: {error}") from error

    # draw
    run([tools["slicegen"], "views", "--template", relative(template), "--sizes", relative(sizes),
         "--out", relative(folder), "--cell", CELL], f"{what}: slicegen", folder / "slicegen.log")
    gds, lef = folder / "gds" / f"{CELL}.gds", folder / "lef" / f"{CELL}.lef"
    for path in (gds, lef):
        if not path.is_file():
            raise Failure(f"{what}: slicegen wrote no {relative(path)}")

    # schematic and extraction, which matches the layout against it
    try:
        (folder / f"{CELL}.cdl").write_text(schematic_text(SCHEMATIC.read_text(), tomllib.loads(sizes.read_text()),
                                                          relative(sizes)))
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{what}: {error}") from error
    config = folder / "signoff.toml"
    config.write_text(config_text(folder, corners))
    run([tools["signoff"], "extract", relative(config), CELL, "--to", relative(folder / "netlist"),
         "--out", relative(folder / "extract")], f"{what}: signoff extract", folder / "extract.log")
    netlist = folder / "netlist" / f"{CELL}.spice"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise Failure(f"{what}: signoff extract wrote no {relative(netlist)}")
    return netlist, lef


def compare(variant, corner, netlist, lef, build, tools, kit):
    folder = build / variant.name
    header = folder / f"{corner['name']}.header.spice"
    header.write_text(header_text(corner, tools["kit"]))
    out = folder / corner["name"]
    stdout = run([tools["slicechar"], "compare", "--cell", CELL, "--netlist", relative(netlist),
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
    widths = [max(len(line[index]) for line in table) for index in range(len(columns))]
    lines = [f"FA_MIRROR sizing sweep: {command}",
             f"commit {commit}, family width {microns(width_nm)} um",
             "ripple_product_ps_fj is the mean of slice_ripple_rise_ps and slice_ripple_fall_ps times "
             "slice_ripple_energy_fj", ""]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]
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
    kit = extract_kit(build, tools["signoff"]) if until == "compare" else None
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


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failure(f"cannot name the commit: {error}") from error
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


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
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        tools = {"slicegen": SLICEGEN, "slicechar": SLICECHAR, "signoff": "signoff", "kit": kit}
        for name in ("slicegen", "slicechar") if options.until == "compare" else ("slicegen",):
            if not tools[name].is_file():
                raise Failure(f"{relative(tools[name])} is not built")
        if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
            raise Failure(f"no ngspice models under {kit}")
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
