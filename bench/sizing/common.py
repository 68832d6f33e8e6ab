import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "tunedslice.limits.toml"
PROJECT_CONFIG = ROOT / "signoff" / "tunedslice.toml"
SPICEINIT = ROOT / "bench" / "spiceinit"
TYPICAL = "typ_1p20V_25C"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a line of `slicechar compare` on stdout, and a measure as ngspice prints it in batch mode
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
MEASURE_LINE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)", re.I)


class Failure(Exception):
    pass


def relative(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def fresh(folder):
    """The folder, emptied of an earlier run."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def check_tools(tools, names, kit_folder):
    """Each named tool of the project built, and the kit's ngspice models there."""
    for name in names:
        if not tools[name].is_file():
            raise Failure(f"{relative(tools[name])} is not built")
    if not (kit_folder / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise Failure(f"no ngspice models under {kit_folder}")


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


def nanometres(value, key):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise Failure(f"{key} is not a number")
    return round(value * 1000)


def schematic_text(committed, sizes, source, cell, schematic, writer, group_of):
    """The cell's schematic with the widths and finger counts of a sizes file, for the layout match.
    group_of gives the size group and its finger key of a device, by the name after MN_ or MP_, or
    no group."""
    groups = sizes.get(cell)
    if not isinstance(groups, dict):
        raise Failure(f"{source} has no [{cell}] tables")
    used = set()
    lines = [f"* written by {writer} from {relative(schematic)} with the widths of {source}"]
    for number, line in enumerate(committed.splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("M"):
            lines.append(line)
            continue
        match = re.fullmatch(r"M([NP])_(\w+)", words[0].upper())
        group, fingers = group_of(match.group(2)) if match else (None, None)
        if group is None or not isinstance(groups.get(group), dict):
            raise Failure(f"{relative(schematic)}:{number}: no size group for device {words[0]}")
        used.add(group)
        kind = "nmos" if match.group(1) == "N" else "pmos"
        width = nanometres(groups[group].get(kind), f"{cell}.{group}.{kind}")
        count = groups[group].get(fingers, 1)
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise Failure(f"{cell}.{group}.{fingers} = {count} is no count of fingers")
        rewritten = []
        for word in words:
            key = word.split("=", 1)[0].lower()
            if key == "w":
                word = f"w={width}n"
            elif key == "m":
                word = f"m={count}"
            rewritten.append(word)
        if not any(word.startswith("w=") for word in rewritten) or not any(word.startswith("m=") for word in rewritten):
            raise Failure(f"{relative(schematic)}:{number}: device {words[0]} has no w= or m=")
        lines.append(" ".join(rewritten))
    unused = sorted(set(groups) - used)
    if unused:
        raise Failure(f"{source}: no device of {relative(schematic)} is sized by {', '.join(unused)}")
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


def config_text(folder, cell, ports, corners):
    """A sign-off configuration of the one cell drawn in folder, for `signoff extract`."""
    lines = ['kind = "cells"', 'kit = "ihp-sg13g2"', ""]
    for corner in corners:
        lines += ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
                  f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}', ""]
    lines += ["[library]", f'layout = "{relative(folder)}/gds/{{cell}}.gds"',
              f'schematic = "{relative(folder)}/{{cell}}.cdl"', "row = false", "",
              "[[cell]]", f'name = "{cell}"', f'ports = "{ports}"']
    return "\n".join(lines) + "\n"


def header_text(corner, kit_folder, writer):
    """The header of `slicechar compare` at one corner."""
    return (f"* {corner['name']}, written by {writer}\n"
            f".lib {kit_folder}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}\n"
            f".option seed=1\n"
            f".temp {corner['temp']}\n"
            f".param vdd={corner['vdd']}\n")


def run(command, what, log):
    """stdout and stderr of a command that must succeed; its log holds both. A failure carries the
    command's stderr."""
    try:
        done = subprocess.run([str(word) for word in command], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise Failure(f"{what}: cannot run {command[0]}: {error}") from error
    log.write_text(f"$ {' '.join(str(word) for word in command)}\n{done.stdout}\n{done.stderr}")
    if done.returncode != 0:
        lines = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()
        failure = Failure(f"{what} exited with {done.returncode}: {lines[-1]} (see {relative(log)})")
        failure.stderr = done.stderr
        raise failure
    return done.stdout, done.stderr


def draw(slicegen, template, sizes, folder, cell, what, every_cell=False):
    """The layout and LEF of a variant that slicegen draws into folder; every_cell draws every view,
    not the cell alone."""
    only = [] if every_cell else ["--cell", cell]
    run([slicegen, "views", "--template", relative(template), "--sizes", relative(sizes),
         "--out", relative(folder), *only], f"{what}: slicegen", folder / "slicegen.log")
    gds, lef = folder / "gds" / f"{cell}.gds", folder / "lef" / f"{cell}.lef"
    for path in (gds, lef):
        if not path.is_file():
            raise Failure(f"{what}: slicegen wrote no {relative(path)}")
    return gds, lef


def extract(folder, cell, ports, corners, signoff, what):
    """The netlist that `signoff extract` writes of the cell drawn in folder, against the schematic
    there."""
    config = folder / "signoff.toml"
    config.write_text(config_text(folder, cell, ports, corners))
    run([signoff, "extract", relative(config), cell, "--to", relative(folder / "netlist"),
         "--out", relative(folder / "extract")], f"{what}: signoff extract", folder / "extract.log")
    netlist = folder / "netlist" / f"{cell}.spice"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise Failure(f"{what}: signoff extract wrote no {relative(netlist)}")
    return netlist


def extract_kit(build, signoff, cells):
    folder = fresh(build / "kit")
    run([signoff, "extract", relative(PROJECT_CONFIG), *cells, "--to", relative(folder),
         "--out", relative(build / "kit_extract")], "kit extraction", build / "kit.log")
    for cell in cells:
        netlist = folder / f"{cell}.spice"
        if not netlist.is_file() or netlist.stat().st_size == 0:
            raise Failure(f"kit extraction wrote no {relative(netlist)}")
    return folder


def add(values, name, value, source, positive=False):
    """Adds a figure to values; a name given twice, a figure that is not finite, or with positive one
    of zero or less, fails."""
    if name in values:
        raise Failure(f"{source}: {name} is given twice")
    if not math.isfinite(value) or (positive and value <= 0):
        raise Failure(f"{source}: {name} = {value} is not a {'positive' if positive else 'finite'} number")
    values[name] = value


def complete(values, wanted, source):
    missing = [name for name in wanted if name not in values]
    if missing:
        raise Failure(f"{source}: no {', '.join(missing)}")
    return values


def parse_figures(text, source, wanted, positive=False):
    """The figures of a compare run: stdout holds `name = number` lines and nothing else, and every
    wanted figure once; positive refuses a figure of zero or less."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise Failure(f"{source}: cannot parse {line.strip()!r}")
        add(values, match.group(1), float(match.group(2)), source, positive)
    return complete(values, wanted, source)


def ngspice(folder, deck, text, what):
    """stdout of one ngspice run of a deck in its own folder, with the project's .spiceinit; the
    folder's ngspice.log holds stdout and stderr."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / deck).write_text(text)
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise Failure(f"{what}: cannot run ngspice: {error}") from error
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise Failure(f"{what}: ngspice exited with {done.returncode} (see {relative(log)})")
    return done.stdout


def parse_measures(text, source, wanted, prefix=""):
    """The measures of an ngspice log whose names begin with prefix; an error line, a failed or
    missing measure, or a name given twice fails."""
    if not text.strip():
        raise Failure(f"{source}: the log is empty")
    values = {}
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or "failed" in lower:
            raise Failure(f"{source}: {line.strip()}")
        match = MEASURE_LINE.match(line)
        if not match or not match.group(1).lower().startswith(prefix):
            continue
        add(values, match.group(1).lower(), float(match.group(2)), source)
    return complete(values, wanted, source)


def least(rows, product, what):
    """The row whose product is least; a tie keeps the first. No row fails, naming what was sought."""
    if not rows:
        raise Failure(f"no {what}")
    best = rows[0]
    for row in rows[1:]:
        if product(row) < product(best):
            best = row
    return best


def table_lines(table):
    """The rows of a table in columns two spaces apart, each as wide as its widest entry."""
    widths = [max(len(line[index]) for line in table) for index in range(len(table[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table]


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise Failure(f"cannot name the commit: {error}") from error
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")
