#!/usr/bin/env python3
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "bench" / "sizing"
BUILD = ROOT / "build" / "sizing"
CELL = ROOT / "cells" / "FA_MIRROR.cdl"
KIT_NGSPICE = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# the drawn unit, as in crates/slicegen/src/sizing.rs (Act.a, and 1.4 times that rounded to the grid)
UNIT = {"n": 150e-9, "p": 210e-9}
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(
    rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+(?:targ|trig|from|to|at)=\s*{NUMBER})*)\s*$")
LEADING_NAME = re.compile(r"^\s*([A-Za-z_]\w*)\s*=")

# result names written by each deck; any other line of ngspice output is not a result
DECKS = {
    "idsat": r"id[np]_\d+",
    "gatecap": r"q[np]_\d+|swing_low|swing_high",
    "pn_ratio": r"points|(?:ratio|rise|fall)_\d+",
    "effort": r"points|(?:load|inv_rise|inv_fall|carry_rise|carry_fall)_\d+",
    "ripple": r"points|(?:co|ripple_rise|ripple_fall)_\d+",
}


class Failure(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    width: float
    length: float
    multiplier: int = 1


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip().lower())
    if not match:
        raise Failure(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_cell(path=CELL):
    if not path.is_file():
        raise Failure(f"{path} is missing")
    header = None
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise Failure(f"{path}:{number}: continuation lines are not read")
        if words[0].upper() == ".SUBCKT":
            header = words[1:]
        elif words[0].upper().startswith("M"):
            if len(words) < 6 or words[5] not in MODELS:
                raise Failure(f"{path}:{number}: cannot read device line {line!r}")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params or "l" not in params:
                raise Failure(f"{path}:{number}: device without w or l")
            if params.get("ng", "1") != "1" or not re.fullmatch(r"[1-9]\d*", params.get("m", "1")):
                raise Failure(f"{path}:{number}: only devices of one gate each (ng=1) in whole copies (m) are counted")
            devices.append(Device(words[0], *words[1:5], MODELS[words[5]],
                                  spice_number(params["w"]), spice_number(params["l"]), int(params.get("m", "1"))))
    if not header or not devices:
        raise Failure(f"{path}: no subcircuit or no devices")
    return header, devices


def units(device):
    count = device.width * device.multiplier / UNIT[device.kind]
    if abs(count - round(count)) > 1e-6:
        raise Failure(f"{device.name}: width {device.width * 1e9:.0f} nm is not a whole number of units")
    return round(count)


def output_inverter(devices, pin="CO"):
    found = [d for d in devices if d.drain == pin and d.source in ("VDD", "VSS")]
    if sorted(d.kind for d in found) != ["n", "p"]:
        raise Failure(f"no single inverter drives {pin}")
    return found


def instance_line(device, width, copies=None):
    multiplier = device.multiplier if copies is None else f"{{{copies}*{device.multiplier}}}"
    return (f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
            f"{'sg13_lv_nmos' if device.kind == 'n' else 'sg13_lv_pmos'} "
            f"w={width} l={device.length * 1e9:.0f}n ng=1 m={multiplier}")


def spice_cell(header, devices):
    # FA_MIRROR with the CO inverter's size as a parameter, and its carry gate alone as FA_CARRY
    # with a number of parallel copies
    name, *ports = header
    co = output_inverter(devices)
    drawn = units(co[0])
    lines = [f"* written by bench/sizing/sizing.py from {CELL.relative_to(ROOT)}",
             f".subckt {name} {' '.join(ports)} co_units={drawn}"]
    for device in devices:
        width = f"{device.width * 1e9:.0f}n"
        if device in co:
            width = f"{{co_units*{UNIT[device.kind] * 1e9:.0f}n}}"
        lines.append(instance_line(device, width))
    lines.append(".ends")

    carry = [d for d in devices if "_CARRY_" in d.name]
    if not carry:
        raise Failure("no carry gate devices (names with _CARRY_) in the cell")
    lines.append(".subckt FA_CARRY X Y CI COn VDD VSS copies=1")
    lines += [instance_line(d, f"{d.width * 1e9:.0f}n", "copies") for d in carry]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def oxide_capacitance(kind, length=130e-9):
    # Cox times the drawn length, from the model's toxo and epsroxo at the typical corner
    models = KIT_NGSPICE / "models"
    for name in ("sg13g2_moslv_parm.lib", "cornerMOSlv.lib"):
        if not (models / name).is_file():
            raise Failure(f"{models / name} is missing")
    parameters = (models / "sg13g2_moslv_parm.lib").read_text()
    corner = (models / "cornerMOSlv.lib").read_text()
    block = re.search(rf"^\.model sg13g2_lv_{kind}mos_psp .*?(?=^\.model|\Z)", parameters, re.M | re.S)
    section = re.search(r"^\.LIB mos_tt\s*$(.*?)^\.ENDL mos_tt", corner, re.M | re.S)
    if not block or not section:
        raise Failure(f"no {kind}mos model or no mos_tt section in the kit's model files")
    toxo = re.search(rf"\btoxo\s*=\s*'({NUMBER})\*(\w+)'", block.group(0))
    epsroxo = re.search(rf"\bepsroxo\s*=\s*({NUMBER})", block.group(0))
    if not toxo or not epsroxo:
        raise Failure(f"no toxo or epsroxo in the {kind}mos model")
    factor = re.search(rf"\.param\s+{toxo.group(2)}\s*=\s*({NUMBER})", section.group(1))
    if not factor:
        raise Failure(f"no {toxo.group(2)} in the mos_tt section")
    thickness = float(toxo.group(1)) * float(factor.group(1))
    cox = 8.8541878128e-12 * float(epsroxo.group(1)) / thickness
    return cox * length * 1e9


def spiceinit():
    """The project's .spiceinit, after a check that the kit's compiled models it names are there."""
    for name in OSDI:
        path = KIT_NGSPICE / "osdi" / name
        if not path.is_file():
            raise Failure(f"{path} is missing")
    source = BENCH.parent / "spiceinit"
    if not source.is_file():
        raise Failure(f"{source} is missing")
    return source.read_text()


def run_deck(stem, build=BUILD, cell_text=None):
    deck = BENCH / f"{stem}.sp"
    if not deck.is_file():
        raise Failure(f"{deck} is missing")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise Failure("ngspice is not on PATH")

    folder = build / stem
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(deck, folder / deck.name)
    (folder / ".spiceinit").write_text(spiceinit())
    if cell_text is not None:
        (folder / "fa_mirror.sp").write_text(cell_text)

    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.out").write_text(run.stdout)
    (folder / "ngspice.err").write_text(run.stderr)
    if run.returncode != 0:
        raise Failure(f"{stem}: ngspice exited with {run.returncode}, see {folder}/ngspice.err")
    return parse_results(run.stdout + "\n" + run.stderr, DECKS[stem], stem)


def parse_results(text, names, source="ngspice"):
    # ngspice exits 0 after a failed measure or a netlist error, so its messages are read here
    pattern = re.compile(rf"(?:{names})")
    values = {}
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or re.search(r"\bfailed\b", line):
            raise Failure(f"{source}: {line.strip()}")
        leading = LEADING_NAME.match(line)
        if not leading or not pattern.fullmatch(leading.group(1)):
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise Failure(f"{source}: cannot parse {line.strip()!r}")
        name = match.group(1)
        if name in values:
            raise Failure(f"{source}: {name} is given twice")
        values[name] = float(match.group(2))
    return values


def require(values, name, source="ngspice"):
    if name not in values:
        raise Failure(f"{source}: measure {name} is missing")
    return values[name]


def sweep(values, prefixes, source):
    points = require(values, "points", source)
    if points != int(points) or points < 3:
        raise Failure(f"{source}: points = {points} is not a usable sweep")
    return {prefix: [require(values, f"{prefix}_{i}", source) for i in range(int(points))]
            for prefix in prefixes}


def least_index(values):
    return min(range(len(values)), key=lambda i: values[i])


def least_vertex(xs, ys):
    # parabola through the least sample and its neighbours, on an evenly spaced sweep
    i = least_index(ys)
    if i == 0 or i == len(ys) - 1:
        raise Failure(f"the least value lies at the end of the sweep (x = {xs[i]:g})")
    step = xs[i + 1] - xs[i]
    if abs(step - (xs[i] - xs[i - 1])) > 1e-9 * abs(step):
        raise Failure("the sweep is not evenly spaced")
    curvature = ys[i - 1] - 2 * ys[i] + ys[i + 1]
    return xs[i] + step * (ys[i - 1] - ys[i + 1]) / (2 * curvature)


def crossing(xs, first, second):
    difference = [a - b for a, b in zip(first, second)]
    for i in range(len(xs) - 1):
        if difference[i] == 0:
            return xs[i]
        if difference[i] * difference[i + 1] < 0:
            share = difference[i] / (difference[i] - difference[i + 1])
            return xs[i] + share * (xs[i + 1] - xs[i])
    if difference[-1] == 0:
        return xs[-1]
    raise Failure("the two curves do not cross within the sweep")


def fit_line(xs, ys):
    n = len(xs)
    mean_x = sum(xs) / n
    mean_y = sum(ys) / n
    sxx = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    intercept = mean_y - slope * mean_x
    residual = max(abs(y - (intercept + slope * x)) for x, y in zip(xs, ys))
    return slope, intercept, residual


def best_candidate(candidates, cost):
    costs = [cost(c) for c in candidates]
    return candidates[least_index(costs)]


def at_sweep_point(xs, ys, x, source):
    for xi, yi in zip(xs, ys):
        if abs(xi - x) < 1e-9:
            return yi
    raise Failure(f"{source}: the sweep has no point at {x:g}")


def idsat_figures(values):
    current = {(name[2], int(name[4:])): amps for name, amps in values.items()}
    per_um = {key: amps / (key[1] * 1e-3) * 1e6 for key, amps in current.items()}
    figures = []
    for (kind, nm), value in sorted(per_um.items()):
        figures.append((f"idsat_{kind}_{nm}", value, "uA/um"))

    def ratio(n_nm, p_nm):
        if ("n", n_nm) not in per_um or ("p", p_nm) not in per_um:
            raise Failure(f"idsat: no current at {n_nm} nm nmos or {p_nm} nm pmos")
        return per_um[("n", n_nm)] / per_um[("p", p_nm)]

    wide = ratio(1000, 1000)
    figures += [("idsat_ratio_1000", wide, "-"),
                ("idsat_ratio_1000_sqrt", math.sqrt(wide), "-")]
    for count in (1, 2, 3):
        n_nm = round(count * UNIT["n"] * 1e9)
        p_nm = round(count * UNIT["p"] * 1e9)
        figures.append((f"idsat_ratio_{n_nm}_{p_nm}", ratio(n_nm, p_nm), "-"))
    return figures


def gate_capacitance(values):
    swing = require(values, "swing_high", "gatecap") - require(values, "swing_low", "gatecap")
    if swing <= 0:
        raise Failure(f"gatecap: gate swing of {swing} V")
    per_um = {}
    for name, charge in values.items():
        if name[0] == "q" and name[2] == "_":
            nm = int(name[3:])
            per_um[(name[1], nm)] = charge / swing / (nm * 1e-3) * 1e15
    return per_um, swing


def device_capacitance(per_um, kind, width):
    nm = round(width * 1e9)
    if (kind, nm) not in per_um:
        raise Failure(f"gatecap: no gate charge measured for a {nm} nm {kind}mos")
    return per_um[(kind, nm)] * nm * 1e-3


def pin_capacitance(per_um, devices):
    return sum(device_capacitance(per_um, d.kind, d.width) * d.multiplier for d in devices)


def effort_figures(values):
    data = sweep(values, ["load", "inv_rise", "inv_fall", "carry_rise", "carry_fall"], "effort")
    inverter = [(r + f) / 2 * 1e12 for r, f in zip(data["inv_rise"], data["inv_fall"])]
    carry = [(r + f) / 2 * 1e12 for r, f in zip(data["carry_rise"], data["carry_fall"])]
    tau, inverter_zero, inverter_residual = fit_line(data["load"], inverter)
    carry_slope, carry_zero, carry_residual = fit_line(data["load"], carry)
    return {
        "tau": tau,
        "p_inv": inverter_zero / tau,
        "g_carry": carry_slope / tau,
        "p_carry": carry_zero / tau,
        "residual": max(inverter_residual, carry_residual),
    }


def stage_efforts(k, g, c_carry_ci, c_con_sum, c_ci_pin, c_unit):
    f1 = g * (c_con_sum + k * c_unit) / c_carry_ci
    f2 = c_ci_pin / (k * c_unit)
    return f1, f2


def least_effort_size(g, c_carry_ci, c_ci_pin, c_unit):
    # d(f1 + f2)/dk = g c_unit / c_carry_ci - c_ci_pin / (c_unit k^2)
    return math.sqrt(c_ci_pin * c_carry_ci / g) / c_unit


def measure(build=BUILD):
    header, devices = read_cell()
    cell_text = spice_cell(header, devices)
    figures = []

    figures += idsat_figures(run_deck("idsat", build))

    per_um, swing = gate_capacitance(run_deck("gatecap", build))
    figures.append(("gate_swing", swing, "V"))
    for (kind, nm), value in sorted(per_um.items()):
        figures.append((f"cg_{kind}_{nm}", value, "fF/um"))
    for kind in "np":
        figures.append((f"cox_l_{kind}", oxide_capacitance(kind), "fF/um"))
    c_unit = device_capacitance(per_um, "n", UNIT["n"]) + device_capacitance(per_um, "p", UNIT["p"])
    figures.append(("c_unit_inverter", c_unit, "fF"))

    pn = sweep(run_deck("pn_ratio", build), ["ratio", "rise", "fall"], "pn_ratio")
    mean = [(r + f) / 2 * 1e12 for r, f in zip(pn["rise"], pn["fall"])]
    least_ratio = least_vertex(pn["ratio"], mean)
    figures += [
        ("fo4_ratio_equal_delay", crossing(pn["ratio"], pn["rise"], pn["fall"]), "-"),
        ("fo4_ratio_least_mean", least_ratio, "-"),
        ("fo4_mean_least_sample", min(mean), "ps"),
        ("fo4_rise_at_1.4", at_sweep_point(pn["ratio"], pn["rise"], 1.4, "pn_ratio") * 1e12, "ps"),
        ("fo4_fall_at_1.4", at_sweep_point(pn["ratio"], pn["fall"], 1.4, "pn_ratio") * 1e12, "ps"),
        ("fo4_mean_at_1.4", at_sweep_point(pn["ratio"], mean, 1.4, "pn_ratio"), "ps"),
    ]

    effort = effort_figures(run_deck("effort", build, cell_text))
    figures += [
        ("tau_inverter", effort["tau"], "ps"),
        ("p_inverter", effort["p_inv"], "-"),
        ("p_carry_measured", effort["p_carry"], "-"),
        ("effort_fit_residual", effort["residual"], "ps"),
    ]

    # pins of the ripple path, counted from the cell
    co = output_inverter(devices)
    ci_pin = [d for d in devices if d.gate == "CI"]
    carry_ci = [d for d in ci_pin if "_CARRY_" in d.name]
    con_sum = [d for d in devices if d.gate == "COn" and d not in co and "_SUM_" in d.name]
    con_all = [d for d in devices if d.gate == "COn"]
    if len(con_all) != len(con_sum) + 2 or not carry_ci or not con_sum:
        raise Failure("COn or CI loads in the cell are not the carry gate, the sum stage and the CO inverter")
    drawn_k = units(co[0])
    if units(co[1]) != drawn_k:
        raise Failure("the CO inverter's nmos and pmos differ in units")

    for pin in (ci_pin, carry_ci, con_sum):
        if sum(units(d) for d in pin if d.kind == "n") != sum(units(d) for d in pin if d.kind == "p"):
            raise Failure(f"{', '.join(d.name for d in pin)}: nmos and pmos differ in units")

    c_ci_pin = pin_capacitance(per_um, ci_pin)
    c_carry_ci = pin_capacitance(per_um, carry_ci)
    c_con_sum = pin_capacitance(per_um, con_sum)
    figures += [
        ("units_ci_pin", sum(units(d) for d in ci_pin if d.kind == "n"), "units"),
        ("units_carry_ci", sum(units(d) for d in carry_ci if d.kind == "n"), "units"),
        ("units_con_sum", sum(units(d) for d in con_sum if d.kind == "n"), "units"),
        ("units_co_drawn", drawn_k, "units"),
        ("c_ci_pin", c_ci_pin, "fF"),
        ("c_carry_ci", c_carry_ci, "fF"),
        ("c_con_sum", c_con_sum, "fF"),
        ("c_ci_pin_in_units", c_ci_pin / c_unit, "units"),
        ("c_carry_ci_in_units", c_carry_ci / c_unit, "units"),
        ("c_con_sum_in_units", c_con_sum / c_unit, "units"),
    ]

    # k in units of the unit inverter, with the carry gate's logical effort counted and measured
    candidates = list(range(1, 9))
    for label, g in (("counted", c_carry_ci / c_unit), ("measured", effort["g_carry"])):
        def total(k):
            return sum(stage_efforts(k, g, c_carry_ci, c_con_sum, c_ci_pin, c_unit))
        f1, f2 = stage_efforts(drawn_k, g, c_carry_ci, c_con_sum, c_ci_pin, c_unit)
        k_least = least_effort_size(g, c_carry_ci, c_ci_pin, c_unit)
        f1_least, f2_least = stage_efforts(k_least, g, c_carry_ci, c_con_sum, c_ci_pin, c_unit)
        figures += [
            (f"g_carry_{label}", g, "-"),
            (f"k_least_{label}", k_least, "units"),
            (f"k_best_whole_{label}", best_candidate(candidates, total), "units"),
            (f"f1_at_least_{label}", f1_least, "-"),
            (f"f2_at_least_{label}", f2_least, "-"),
            (f"f1_drawn_{label}", f1, "-"),
            (f"f2_drawn_{label}", f2, "-"),
            (f"f_sum_drawn_{label}", f1 + f2, "-"),
            (f"f_sum_k2_{label}", total(2), "-"),
            (f"f_sum_k4_{label}", total(4), "-"),
        ]

    ripple = sweep(run_deck("ripple", build, cell_text), ["co", "ripple_rise", "ripple_fall"], "ripple")
    delay = [(r + f) / 2 * 1e12 for r, f in zip(ripple["ripple_rise"], ripple["ripple_fall"])]
    for k, mean_delay in zip(ripple["co"], delay):
        figures.append((f"ripple_delay_k{k:g}", mean_delay, "ps"))
    f1, f2 = stage_efforts(drawn_k, effort["g_carry"], c_carry_ci, c_con_sum, c_ci_pin, c_unit)
    predicted = effort["tau"] * (f1 + effort["p_carry"] + f2 + effort["p_inv"])
    figures += [
        ("ripple_k_least_sample", ripple["co"][least_index(delay)], "units"),
        ("ripple_k_least", least_vertex(ripple["co"], delay), "units"),
        ("ripple_rise_drawn", at_sweep_point(ripple["co"], ripple["ripple_rise"], drawn_k, "ripple") * 1e12, "ps"),
        ("ripple_fall_drawn", at_sweep_point(ripple["co"], ripple["ripple_fall"], drawn_k, "ripple") * 1e12, "ps"),
        ("ripple_delay_drawn_predicted", predicted, "ps"),
    ]
    return figures


def write_report(figures, path):
    lines = []
    for name, value, unit in figures:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise Failure(f"{name} has no finite value")
        text = str(value) if isinstance(value, int) else f"{value:.4g}"
        lines.append(f"{name} = {text} {unit}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        write_report(measure(), BUILD / "report.txt")
    except (Failure, OSError) as failure:
        print(f"sizing: FAIL: {failure}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {(BUILD / 'report.txt').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
