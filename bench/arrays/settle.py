"""Settling time of an array's extracted netlist: signoff runs it as a [[bench]] command at each corner.

    settle.py ARRAY [--window NS]

The states come from `slicegen steps ARRAY`: every input at 0, the array's vector list, and for each
logic input the state of the others in which its rise and fall are deepest in the logic model, then
the rise and the fall. Each state is held for one window. After every timed change the bench takes
the last time that any output crosses half the supply, counted from the middle of the input edge,
and at the end of every window it checks each output against the model, within 10% of its rail.
It prints the figure settle_ns (the slowest timed change) and the step it came from, keeps each timed
step's time in settle.txt, and exits non-zero when the simulation fails, an output is wrong, or a change is still moving in
the last fifth of its window."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SLICEGEN = ROOT / "target/release/slicegen"
SPICEINIT = ROOT / "bench/spiceinit"
EDGE_NS = 0.05
LOAD_F = 2e-15
# the tolerances of slicechar's decks (crates/slicechar/src/bench.rs), whose free step came within
# 0.42 % of a step capped at 1 ps
OPTIONS = "reltol=1e-4 trtol=1"


class Failed(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failed(f"${name} is not set; signoff sets it for a [[bench]] command")
    return value


def read_steps(array):
    done = subprocess.run([str(SLICEGEN), "steps", array], capture_output=True, text=True)
    if done.returncode:
        raise Failed(f"slicegen steps {array} failed: {done.stderr.strip()}")
    steps = []
    for number, line in enumerate(done.stdout.splitlines(), 1):
        match = re.fullmatch(r"([TS]) (.*) => (.*)", line)
        if not match:
            raise Failed(f"slicegen steps, line {number}, does not read: {line!r}")
        levels = [dict(word.split("=") for word in part.split()) for part in match.group(2, 3)]
        if any(level not in ("0", "1") for part in levels for level in part.values()):
            raise Failed(f"slicegen steps, line {number}, holds a level other than 0 or 1")
        steps.append((match[1] == "T", *levels))
    if not steps or steps[0][0]:
        raise Failed("slicegen steps gave no set-up state first")
    return steps


def ports_of(netlist, array):
    match = re.search(rf"^\.subckt\s+{re.escape(array)}\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not match:
        raise Failed(f"{netlist} holds no .subckt {array}")
    return match[1].split()


def pwl(levels, window, vdd):
    """Points of one input's source: each change ramps over EDGE_NS at the start of its window."""
    points = [(0.0, levels[0])]
    for at, (before, after) in enumerate(zip(levels, levels[1:]), 1):
        if before != after:
            start = at * window
            points += [(start, before), (start + EDGE_NS, after)]
    return " ".join(f"{time:.4f}n {level * vdd:.4g}" for time, level in points)


def deck(array, ports, steps, window, vdd, header, netlist):
    inputs, outputs = list(steps[0][1]), list(steps[0][2])
    unknown = [name for name in inputs + outputs if name not in ports]
    if unknown or set(ports) - set(inputs) - set(outputs) != {"VDD", "VSS"}:
        raise Failed(f"the steps name {unknown or 'no supply'}, and {array}'s ports are {' '.join(ports)}")
    lines = [f"* settling of {array}", f".include {header}", f".include {netlist}",
             f"xdut {' '.join(port.lower() for port in ports)} {array}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for name in inputs:
        levels = [int(step[1][name]) for step in steps]
        lines.append(f"v{name.lower()} {name.lower()} 0 pwl({pwl(levels, window, vdd)})")
    lines += [f"cload_{name.lower()} {name.lower()} 0 {LOAD_F}" for name in outputs]
    probes = " ".join(f"v({name.lower()})" for name in outputs)
    # tight tolerances instead of a capped step: the crossings are read from ngspice's own time points
    lines.append(f".options {OPTIONS}")
    # the print step is the window, so that ngspice's step is not capped between edges
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {window}n {len(steps) * window}n",
              f"wrdata outputs.txt {probes}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_waves(path, outputs):
    rows = path.read_text().split("\n")
    names = rows[0].split()
    wanted = ["time"] + [f"v({name.lower()})" for name in outputs]
    if names != wanted:
        raise Failed(f"{path} has columns {names}, not {wanted}")
    data = [list(map(float, row.split())) for row in rows[1:] if row.strip()]
    if len(data) < 10:
        raise Failed(f"{path} holds {len(data)} time points")
    return data


def judge(steps, data, window, vdd):
    """(the slowest settling in ns, its step from 1, a line for each timed step)."""
    outputs = list(steps[0][2])
    window_s, half = window * 1e-9, vdd / 2
    slowest, worst, lines = 0.0, 0, []
    for at, (timed, _, expected) in enumerate(steps):
        start, end = at * window_s, (at + 1) * window_s
        inside = [row for row in data if start <= row[0] <= end]
        last = inside[-1]
        for k, name in enumerate(outputs, 1):
            level = last[k]
            wanted = int(expected[name])
            if (wanted and level < 0.9 * vdd) or (not wanted and level > 0.1 * vdd):
                raise Failed(f"step {at + 1}: {name} is at {level:.3f} V at {end * 1e9:.1f} ns, and the model gives {wanted}")
        if not timed:
            continue
        middle = start + EDGE_NS * 0.5e-9
        crossed = middle
        for before, after in zip(inside, inside[1:]):
            for k in range(1, len(outputs) + 1):
                if (before[k] - half) * (after[k] - half) < 0:
                    crossed = max(crossed, before[0] + (after[0] - before[0]) * (half - before[k]) / (after[k] - before[k]))
        settled = (crossed - middle) * 1e9
        if settled > 0.8 * window:
            raise Failed(f"step {at + 1}: an output still crosses {settled:.2f} ns into its {window} ns window; give a longer window")
        lines.append(f"step {at + 1}: {settled:.3f} ns")
        if settled > slowest:
            slowest, worst = settled, at + 1
    if not lines:
        raise Failed("no step is timed")
    return slowest, worst, lines


def main():
    arguments = sys.argv[1:]
    window = 10.0
    if len(arguments) == 3 and arguments[1] == "--window":
        window = float(arguments[2])
    elif len(arguments) != 1:
        raise Failed("usage: settle.py ARRAY [--window NS]")
    array = arguments[0]
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder, vdd = Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD"))
    steps = read_steps(array)
    (folder / "deck.sp").write_text(deck(array, ports_of(netlist, array), steps, window, vdd, header, netlist))
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    # ngspice reads the .spiceinit of its folder only where SPICE_USERINIT_DIR does not point elsewhere
    plain = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder, env=plain, capture_output=True, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    trouble = re.search(r"(?im)^.*\b(error|fatal|singular|timestep too small)\b.*$", log + done.stdout + done.stderr)
    if done.returncode or trouble or not (folder / "outputs.txt").exists():
        raise Failed(f"ngspice failed ({done.returncode}): {trouble[0].strip() if trouble else 'no outputs.txt'}; see {folder / 'run.log'}")
    slowest, worst, lines = judge(steps, read_waves(folder / "outputs.txt", list(steps[0][2])), window, vdd)
    (folder / "settle.txt").write_text("\n".join(lines) + "\n")
    print(f"settle_ns = {slowest:.4f}")
    print(f"the slowest change is step {worst} of slicegen steps {array}")


if __name__ == "__main__":
    try:
        main()
    except Failed as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
