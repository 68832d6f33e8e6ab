#!/usr/bin/env python3
"""PP_NAND_FA's NAND2 drawn at each candidate size, extracted, and timed from A through PP to CO and SO."""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "pp_nand"
CELL = "PP_NAND_FA"
PORTS = "A B CI SI SD CO SO VDD VSS"
SIZES = ROOT / "spec" / "sizes.toml"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
LIMITS = ROOT / "signoff" / "tunedslice.limits.toml"
KIT = "/opt/pdk/ihp-sg13g2"
# NMOS and PMOS widths in nm: the NMOS stack at the least contacted width and at the widest single
# finger, the PMOS from a contact's width to three units
VARIANTS = [(300, 300), (450, 315), (450, 420), (450, 525), (450, 630)]
MEASURES = ("co_fall", "co_rise", "so_rise", "so_fall", "q_vdd")
LOAD_FF = 5


class Failure(Exception):
    pass


def sizes_text(committed, nmos, pmos):
    """The sizes file with PP_NAND_FA's NAND2 at these widths."""
    match = re.search(r"^(\[PP_NAND_FA\.nand\][^\n]*)\nnmos = [\d.]+\npmos = [\d.]+$", committed, re.M)
    if not match:
        raise Failure("spec/sizes.toml has no [PP_NAND_FA.nand] table of nmos and pmos")
    table = f"{match.group(1)}\nnmos = {nmos / 1000}\npmos = {pmos / 1000}"
    return committed[:match.start()] + table + committed[match.end():]


def schematic_text(committed, nmos, pmos):
    """The schematic with the NAND2's devices at these widths."""
    text, count = committed, {}
    for prefix, width in (("MN_NAND_", nmos), ("MP_NAND_", pmos)):
        text, count[prefix] = re.subn(rf"^({prefix}[AB] .*? )w=\d+n", rf"\g<1>w={width}n", text, flags=re.M)
    if count != {"MN_NAND_": 2, "MP_NAND_": 2}:
        raise Failure(f"{SCHEMATIC.name} must hold MN_NAND_A, MN_NAND_B, MP_NAND_A and MP_NAND_B, found {count}")
    return text


def deck_text(netlist, corner):
    """A rises at 1 ns and falls at 3 ns with B and CI high and SI low, so CO follows PP and SO opposes it."""
    vdd = corner["vdd"]
    half = vdd / 2
    return f"""* {CELL} NAND2 sizing at {corner['name']}, written by bench/sizing/pp_nand.py
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}
.temp {corner['temp']}
.include {netlist}
VDD VDD 0 {vdd}
VSS VSS 0 0
VA A 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)
VB B 0 {vdd}
VCI CI 0 {vdd}
VSI SI 0 0
VSD SD 0 0
X1 {PORTS} {CELL}
CCO CO 0 {LOAD_FF}f
CSO SO 0 {LOAD_FF}f
.control
tran 1p 5n
meas tran co_fall trig v(A) val={half} rise=1 targ v(CO) val={half} fall=1
meas tran co_rise trig v(A) val={half} fall=1 targ v(CO) val={half} rise=1
meas tran so_rise trig v(A) val={half} rise=1 targ v(SO) val={half} rise=1
meas tran so_fall trig v(A) val={half} fall=1 targ v(SO) val={half} fall=1
meas tran q_vdd integ i(VDD) from=0.5n to=5n
.endc
.end
"""


def parse_measures(text, source):
    """Every measure of the deck, once each; a failed or missing one fails."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in MEASURES:
            continue
        name = match.group(1)
        if name in values:
            raise Failure(f"{source}: {name} is given twice")
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise Failure(f"{source}: {name} is {match.group(2)!r}, not a number") from None
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise Failure(f"{source}: no {', '.join(missing)}")
    return values


def figures(values):
    """Mean delay of the four edges in ps, and the charge from VDD over both edges in fC."""
    delays = [values[name] * 1e12 for name in MEASURES[:4]]
    if any(delay <= 0 for delay in delays):
        raise Failure(f"a delay is not positive: {delays}")
    charge = -values["q_vdd"] * 1e15
    if charge <= 0:
        raise Failure(f"VDD gives no charge: {charge} fC")
    return sum(delays) / len(delays), charge


def least(rows):
    """The variant with the least product of mean delay and charge; the first of equal ones."""
    if not rows:
        raise Failure("no variant was measured")
    return min(rows, key=lambda row: row[1] * row[2])[0]


def run(command, what, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise Failure(f"{what} failed with status {result.returncode}; see {log}")
    return result.stdout


def corners():
    found = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not found:
        raise Failure(f"{LIMITS} has no [[corner]]")
    return found


def config_text(folder, every_corner):
    lines = ['kind = "cells"', 'kit = "ihp-sg13g2"', ""]
    for corner in every_corner:
        lines += ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
                  f'vdd = {corner["vdd"]}', f'temp = {corner["temp"]}', ""]
    return "\n".join(lines + ["[library]",
                      f'layout = "{folder}/gds/{{cell}}.gds"', f'schematic = "{folder}/{{cell}}.cdl"',
                      "row = false", "", "[[cell]]", f'name = "{CELL}"', f'ports = "{PORTS}"']) + "\n"


def measure(nmos, pmos, every_corner):
    folder = BUILD / f"nand{nmos}_{pmos}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "sizes.toml").write_text(sizes_text(SIZES.read_text(), nmos, pmos))
    (folder / f"{CELL}.cdl").write_text(schematic_text(SCHEMATIC.read_text(), nmos, pmos))
    (folder / "signoff.toml").write_text(config_text(folder, every_corner))
    run([str(ROOT / "target/release/slicegen"), "views", "--sizes", str(folder / "sizes.toml"), "--out", str(folder),
         "--cell", CELL], f"slicegen for {nmos}/{pmos}", folder / "slicegen.log")
    run(["signoff", "extract", str(folder / "signoff.toml"), CELL, "--to", str(folder / "netlist"),
         "--out", str(folder / "extract")], f"signoff extract for {nmos}/{pmos}", folder / "extract.log")
    netlist = folder / "netlist" / f"{CELL}.spice"
    if not netlist.is_file():
        raise Failure(f"signoff extract wrote no {netlist}")
    results = {}
    for corner in every_corner:
        run_folder = folder / corner["name"]
        run_folder.mkdir()
        shutil.copy(ROOT / "bench" / "spiceinit", run_folder / ".spiceinit")
        (run_folder / "deck.sp").write_text(deck_text(netlist, corner))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, capture_output=True, text=True)
        (run_folder / "ngspice.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise Failure(f"ngspice for {nmos}/{pmos} at {corner['name']} failed; see {run_folder / 'ngspice.log'}")
        results[corner["name"]] = figures(parse_measures(result.stdout, run_folder / "ngspice.log"))
    return results


def main():
    try:
        every_corner = corners()
        lines = [f"{CELL} NAND2 sizes, A to CO and SO with {LOAD_FF} fF on each, mean of four edges in ps, "
                 "VDD charge over both A edges in fC"]
        picks = [(corner["name"], []) for corner in every_corner]
        for nmos, pmos in VARIANTS:
            results = measure(nmos, pmos, every_corner)
            for name, rows in picks:
                delay, charge = results[name]
                rows.append((f"{nmos}/{pmos}", delay, charge))
                lines.append(f"{name} {nmos}/{pmos} delay {delay:.1f} charge {charge:.2f} product {delay * charge:.0f}")
        for name, rows in picks:
            lines.append(f"{name} least product: {least(rows)}")
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        print(f"pp_nand: FAIL: {error}", file=sys.stderr)
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
