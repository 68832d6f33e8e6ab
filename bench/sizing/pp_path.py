#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import ROOT, Failure  # noqa: E402

PORTS = "A B CI SI SD CO SO VDD VSS"
CORNERS = {
    "typ_1p20V_25C": ("tt", 1.2, 25),
    "slow_1p08V_125C": ("ss", 1.08, 125),
}
# the walk's input ramp, output loads and step, so that B's rising edge here is its step 41
RAMP_PS = 40
STEP_PS = 2000
LOAD_FF = 5
OPTIONS = "reltol=1e-4 trtol=1"

# the nodes that B's edges pass through, in order, with their sense on B's rising edge
PATHS = {
    "PP_AND_FA": [("ppn", "fall"), ("pp", "rise"), ("SO", "fall")],
    "PP_NAND_FA": [("pp", "fall"), ("SO", "rise")],
}


def opposite(sense):
    return "fall" if sense == "rise" else "rise"


def measures(cell):
    """The names of the deck's crossing measures: each node on B's rising edge, then on its falling one."""
    return [f"t_{node.lower()}_{edge}" for edge in ("up", "down") for node, _ in PATHS[cell]]


def deck_text(cell, corner, kit, netlist):
    """B rises and falls once with A and CI high and SI low, as in step 41 of the walk and its return;
    every crossing is read at mid-supply."""
    process, vdd, temp = CORNERS[corner]
    half = vdd / 2
    rise_at, fall_at, stop = STEP_PS, 2 * STEP_PS, 3 * STEP_PS
    lines = [
        f"* {cell}: B through the partial product to SO at {corner}, written by bench/sizing/pp_path.py",
        f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f'.include "{netlist}"',
        f".options {OPTIONS}",
        f"vdd vdd 0 {vdd}",
        f"va a 0 {vdd}",
        f"vci ci 0 {vdd}",
        "vsi si 0 0",
        "vsd sd 0 0",
        f"vb b 0 pwl(0 0 {rise_at}p 0 {rise_at + RAMP_PS}p {vdd} {fall_at}p {vdd} {fall_at + RAMP_PS}p 0)",
        f"x1 a b ci si sd co so vdd 0 {cell}",
        f"cco co 0 {LOAD_FF}f",
        f"cso so 0 {LOAD_FF}f",
        ".control",
        f"tran 10p {stop}p 0 {STEP_PS}p",
    ]
    for edge, start, end, first in (("up", rise_at, fall_at, "rise"), ("down", fall_at, stop, "fall")):
        for node, sense in PATHS[cell]:
            crossing = sense if first == "rise" else opposite(sense)
            lines.append(f"meas tran t_{node.lower()}_{edge} when v(x1.{node})={half} {crossing}=1 from={start}p to={end}p"
                         if node != "SO" else
                         f"meas tran t_so_{edge} when v(so)={half} {crossing}=1 from={start}p to={end}p")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_log(text, cell, source):
    """Every crossing of the deck once; a failed, missing or repeated measure fails."""
    return common.parse_measures(text, source, measures(cell), prefix="t_")


def stages(values, cell):
    """The delay in ps of each stage along the path, from the middle of B's ramp, for both B edges; a
    crossing before the one it follows fails."""
    result = {}
    for edge, start in (("up", STEP_PS), ("down", 2 * STEP_PS)):
        previous, name = (start + RAMP_PS / 2) * 1e-12, "b"
        for node, _ in PATHS[cell]:
            at = values[f"t_{node.lower()}_{edge}"]
            if at <= previous:
                raise Failure(f"{cell}: {node} crosses {(previous - at) * 1e12:.1f} ps before {name} on B {edge}")
            result[f"{name}_to_{node.lower()}_{edge}_ps"] = (at - previous) * 1e12
            previous, name = at, node.lower()
        result[f"b_to_so_{edge}_ps"] = (values[f"t_so_{edge}"] - (start + RAMP_PS / 2) * 1e-12) * 1e12
    return result


def main(arguments):
    parser = argparse.ArgumentParser(description="Times B through the partial-product gate to SO on an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", choices=sorted(PATHS), required=True)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typ_1p20V_25C")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pp_path")
    options = parser.parse_args(arguments)
    kit = common.kit()
    try:
        if not options.netlist.is_file():
            raise Failure(f"no netlist {options.netlist}")
        deck = deck_text(options.cell, options.corner, kit, options.netlist.resolve())
        stdout = common.ngspice(options.out, "path.sp", deck, f"{options.cell} at {options.corner}")
        result = stages(parse_log(stdout, options.cell, "ngspice"), options.cell)
    except (Failure, OSError) as error:
        print(f"pp_path: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
