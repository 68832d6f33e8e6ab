#!/usr/bin/env python3
import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import ROOT, TYPICAL, Failure, commit_name, microns, read_corners, relative, replace_value  # noqa: E402

BUILD = ROOT / "build" / "ama2_sweep"
SLICEGEN = ROOT / "target" / "release" / "slicegen"
SIZES = ROOT / "spec" / "sizes.toml"
TEMPLATE = ROOT / "spec" / "template.toml"
SCHEMATIC = ROOT / "cells" / "FA_AMA2.cdl"
CELL = "FA_AMA2"
PORTS = "A X Y CI S CO VDD VSS"
WRITER = "bench/sizing/ama2_sweep.py"

# the deck's timing: straight input ramps, 0 to 100 %, and the time from one X edge to the next
RAMP_PS = 40
STEP_PS = 2000
OPTIONS = "reltol=1e-4 trtol=1"
LEVEL_TOLERANCE = 0.1

# the group of spec/sizes.toml that sizes each device of the schematic, by the name after MN_ or MP_
DEVICE_GROUPS = {
    "XI": "x_inverter", "CO": "co_inverter",
    "SUM_CI": "sum_ci", "SUM_CON": "sum_con_y", "SUM_Y": "sum_con_y",
    "S": "s_inverter",
}

# the figures that each deck prints, and the nodes whose levels it reads before each X edge
MEASURES = ["t_co_rise", "t_co_fall", "t_s_rise", "t_s_fall", "t_below_rise", "t_below_fall",
            "q_supply", "q_x_start", "q_x_end"]
NODES = ["c1", "s2", "s3"]


# the sum stage's widths in nm: the unit rule (the CI PMOS widened to hold a contact), and every
# device 1.5 times as wide, the widest NMOS that one finger holds
SUM_STAGES = {
    "unit": {"sum_ci": (300, 300), "sum_con_y": (300, 420)},
    "wide": {"sum_ci": (450, 450), "sum_con_y": (450, 630)},
}


@dataclass(frozen=True)
class Variant:
    name: str
    co_fingers: int
    x_fingers: int
    sum_stage: str = "unit"


# one or two fingers of the X inverter and of the CO inverter, with the sum stage at the unit rule
# and 1.5 times as wide; every inverter finger has the committed widths
VARIANTS = [Variant(f"co{co}_x{x}_sum_{stage}", co, x, stage) for stage in SUM_STAGES for x in (1, 2) for co in (1, 2)]


def sizes_text(committed, variant):
    if variant.sum_stage not in SUM_STAGES:
        raise Failure(f"{variant.name}: no sum stage {variant.sum_stage}")
    text = replace_value(committed, f"{CELL}.co_inverter", "fingers", str(variant.co_fingers))
    text = replace_value(text, f"{CELL}.x_inverter", "fingers", str(variant.x_fingers))
    for group, (nmos, pmos) in SUM_STAGES[variant.sum_stage].items():
        text = replace_value(text, f"{CELL}.{group}", "nmos", microns(nmos))
        text = replace_value(text, f"{CELL}.{group}", "pmos", microns(pmos))
    return text


def device_group(name):
    """The size group and finger key of a device, by its name after MN_ or MP_."""
    return DEVICE_GROUPS.get(name), "fingers"


def schematic_text(committed, sizes, source):
    """The schematic with the widths and finger counts of a sizes file, for the layout match."""
    return common.schematic_text(committed, sizes, source, CELL, SCHEMATIC, WRITER, device_group)


def deck_text(corner, kit, netlist):
    """Three slices: X of the first rises and falls, its CO drives the second's CI, whose X is low
    so that its S follows CI, and that S drives the Y of a third below, whose X and CI are high so
    that its S follows Y. Delays run from the middle of the X ramp to each output's mid-swing."""
    vdd = float(corner["vdd"])
    half = vdd / 2
    stop = 3 * STEP_PS
    edges = [(0, 0), (STEP_PS, 0), (STEP_PS + RAMP_PS, vdd), (2 * STEP_PS, vdd), (2 * STEP_PS + RAMP_PS, 0)]
    lines = [
        f"* {CELL} carry-to-sum path at {corner['name']}, written by bench/sizing/ama2_sweep.py",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        f'.include "{netlist}"',
        f".options {OPTIONS}",
        f"vsupply vdd 0 {vdd}",
        f"vone one 0 {vdd}",
        "vx x1 0 pwl(" + " ".join(f"{time}p {level}" for time, level in edges) + ")",
        # the X source's charge, copied into a 1 fF capacitor that ngspice integrates with the pins
        "fqx 0 qx vx 1",
        "cqx qx 0 1f",
        "rqx qx 0 1e15",
        f"xu1 0 x1 0 0 s1 c1 vdd 0 {CELL}",
        f"xu2 0 0 0 c1 s2 c2 vdd 0 {CELL}",
        f"xu3 0 one s2 one s3 c3 vdd 0 {CELL}",
        ".control",
        f"tran 10p {stop}p 0 {STEP_PS}p",
    ]
    for index, at in enumerate([STEP_PS - 10, 2 * STEP_PS - 10, stop - 10]):
        lines += [f"meas tran l{index}_{node} find v({node}) at={at}p" for node in NODES]
    for name, node in [("co", "c1"), ("s", "s2"), ("below", "s3")]:
        lines.append(f"meas tran t_{name}_rise when v({node})={half} rise=last from={STEP_PS}p to={2 * STEP_PS}p")
        lines.append(f"meas tran t_{name}_fall when v({node})={half} fall=last from={2 * STEP_PS}p to={stop}p")
    lines += [
        f"meas tran q_x_start find v(qx) at={STEP_PS}p",
        f"meas tran q_x_end find v(qx) at={2 * STEP_PS}p",
        f"meas tran q_supply integ i(vsupply) from={STEP_PS}p to={stop}p",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_log(text, source):
    """Every measure of the deck, from ngspice's output; a failed or missing measure, an error
    line or a name given twice fails."""
    return common.parse_measures(text, source, MEASURES + [f"l{index}_{node}" for index in range(3) for node in NODES])


def figures(values, vdd, source):
    """Delays in ps from the middle of the X ramp, and the energy per X edge in fJ: the supply's
    charge over both edges, and the charge that the X pin takes on its rising edge, which a real
    driver pays from its own supply, times the supply, over two edges."""
    for index, level in enumerate([False, True, False]):
        for node in NODES:
            volts = values[f"l{index}_{node}"]
            distance = vdd - volts if level else volts
            if distance > LEVEL_TOLERANCE * vdd:
                raise Failure(f"{source}: {node} is at {volts:.3f} V before edge {index + 1}, not within "
                              f"{LEVEL_TOLERANCE:.0%} of {'VDD' if level else 'VSS'}")
    middle = {"rise": (STEP_PS + RAMP_PS / 2) * 1e-12, "fall": (2 * STEP_PS + RAMP_PS / 2) * 1e-12}
    result = {}
    for name in ("co", "s", "below"):
        for edge in ("rise", "fall"):
            delay = (values[f"t_{name}_{edge}"] - middle[edge]) * 1e12
            if delay <= 0:
                raise Failure(f"{source}: t_{name}_{edge} lies {-delay:.1f} ps before the X edge")
            result[f"{name}_{edge}_ps"] = delay
    supply = -values["q_supply"] * vdd * 1e15
    pin = -(values["q_x_end"] - values["q_x_start"]) * 1e-15 * vdd * 1e15
    if supply <= 0 or pin <= 0:
        raise Failure(f"{source}: the supply gave {supply:.3f} fJ and the X pin took {pin:.3f} fJ")
    result["energy_fj"] = (supply + pin) / 2
    result["path_ps"] = (result["s_rise_ps"] + result["s_fall_ps"]) / 2
    result["product"] = result["path_ps"] * result["energy_fj"]
    return result


def least(rows, corner=TYPICAL):
    """The variant whose product is least at the corner; a tie keeps the first in sweep order."""
    return common.least([row for row in rows if row["corner"] == corner], lambda row: row["figures"]["product"],
                        f"row at {corner}")


def prepare(variant, build, tools, corners):
    """Sizes, layout, schematic and extracted netlist of one variant."""
    folder = common.fresh(build / variant.name)
    sizes = folder / "sizes.toml"
    try:
        sizes.write_text(sizes_text(SIZES.read_text(), variant))
        (folder / f"{CELL}.cdl").write_text(schematic_text(SCHEMATIC.read_text(), tomllib.loads(sizes.read_text()),
                                                          relative(sizes)))
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{variant.name}: {error}") from error
    common.draw(tools["slicegen"], TEMPLATE, sizes, folder, CELL, variant.name, every_cell=True)
    return common.extract(folder, CELL, PORTS, corners, tools["signoff"], variant.name)


def simulate(name, corner, netlist, folder, kit):
    """One ngspice run of the path deck in its own folder, with the project's .spiceinit."""
    stdout = common.ngspice(folder, "path.sp", deck_text(corner, kit, netlist.resolve()), name)
    values = parse_log(stdout, name)
    return figures(values, float(corner["vdd"]), name)


COLUMNS = ["co_rise_ps", "co_fall_ps", "s_rise_ps", "s_fall_ps", "below_rise_ps", "below_fall_ps",
           "energy_fj", "path_ps", "product"]


def report_text(rows, command, commit):
    best = least(rows)
    table = [["variant", "corner", "co_fingers", "x_fingers", "sum_stage", *COLUMNS]]
    for row in rows:
        variant = row["variant"]
        table.append([variant.name, row["corner"], str(variant.co_fingers), str(variant.x_fingers), variant.sum_stage,
                      *(f"{row['figures'][name]:.6g}" for name in COLUMNS)])
    lines = [f"{CELL} sizing sweep: {command}", f"commit {commit}",
             "path_ps is the mean of the X-to-S rise and fall through CO and the next slice's CI; "
             "product is path_ps times energy_fj, the energy per X edge", ""]
    lines += common.table_lines(table)
    lines += ["", f"least product at {TYPICAL}: {best['variant'].name} ({best['figures']['product']:.6g} ps fJ)"]
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description="Draws, extracts and simulates FA_AMA2's sizing variants.")
    parser.parse_args(arguments)
    kit = common.kit()
    tools = {"slicegen": SLICEGEN, "signoff": "signoff"}
    try:
        common.check_tools(tools, ("slicegen",), kit)
        report = BUILD / "report.txt"
        if report.exists():
            report.unlink()
        BUILD.mkdir(parents=True, exist_ok=True)
        corners = read_corners()
        commit = commit_name()
        rows = []
        for variant in VARIANTS:
            netlist = prepare(variant, BUILD, tools, corners)
            for corner in corners:
                folder = BUILD / variant.name / corner["name"]
                values = simulate(f"{variant.name} at {corner['name']}", corner, netlist, folder, kit)
                rows.append({"variant": variant, "corner": corner["name"], "figures": values})
                print(f"{variant.name} at {corner['name']}: {values['product']:.6g} ps fJ", file=sys.stderr)
        report.write_text(report_text(rows, "bench/sizing/ama2_sweep.py", commit))
    except (Failure, OSError, tomllib.TOMLDecodeError) as error:
        print(f"ama2_sweep: {error}", file=sys.stderr)
        return 1
    print(report.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
