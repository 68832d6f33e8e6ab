#!/usr/bin/env python3
"""The solver study behind the characterisation's tolerances (OPTIONS in
crates/slicechar/src/characterise.rs): one arc deck that `make lib` wrote, run with the comparison
benches' tolerances and with the characterisation's, each with the time step free, against the same
deck with the step capped at 1 ps. Prints, for each, the run time and the largest deviation of the
20 to 80 % output slews, of the 50 % crossings and of the supply charge of each window.

    python3 bench/char/step_study.py [DECK] [OUT]

DECK defaults to build/char/typ_1p20V_25C/FA_MIRROR/X_S_pos/deck.sp and OUT to build/step_study.
Each variant runs in its own folder with the deck folder's .spiceinit (one thread)."""

import os
import re
import shutil
import subprocess
import sys
import time

VARIANTS = [
    # name, options, time step rule: "free" keeps the deck's own maximum step, "capped" sets 1 ps
    ("comparison", "reltol=1e-4 trtol=1", "free"),
    ("characterisation", "reltol=1e-5 trtol=0.3", "free"),
    ("reference", "reltol=1e-5 trtol=0.3", "capped"),
]

FIGURE = re.compile(r"^(p\d\ds\d\d_\w+)\s*=\s*(\S+)")


class StudyError(Exception):
    pass


def variant(deck_text, options, step):
    """The deck with other options and, where capped, every transient capped at 1 ps."""
    lines = deck_text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".options ")]
    if len(found) != 1:
        raise StudyError(f"the deck has {len(found)} .options lines, not one")
    lines[found[0]] = f".options {options}"
    text = "\n".join(lines) + "\n"
    if step == "capped":
        text, count = re.subn(r"^tran \S+ (\S+) 0 \S+$", r"tran 1p \1 0 1p", text, flags=re.M)
        if count == 0:
            raise StudyError("the deck has no transient to cap")
    return text


def figures(log_text):
    """The point figures of a log; a line that names a point figure with no number is an error."""
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise StudyError(f"unparsed figure line '{line.strip()}'") from None
    if not values:
        raise StudyError("the log holds no point figure")
    return values


def deviations(values, reference):
    """The largest share by which a slew, the largest time by which a crossing (ps), and the largest
    share by which a window's supply charge differ from the reference's."""
    slew = crossing = charge = 0.0
    points = sorted({name.split("_")[0] for name in reference})
    for point in points:
        for window, (start, end) in (("r", ("q0", "q1")), ("f", ("q1", "q2"))):
            names = [f"{point}_{kind}{window}" for kind in "tab"] + [f"{point}_{start}", f"{point}_{end}"]
            for name in names:
                if name not in values or name not in reference:
                    raise StudyError(f"no figure {name}")
            width = lambda table: abs(table[f"{point}_b{window}"] - table[f"{point}_a{window}"])
            slew = max(slew, abs(width(values) / width(reference) - 1))
            crossing = max(crossing, abs(values[f"{point}_t{window}"] - reference[f"{point}_t{window}"]) * 1e12)
            given = lambda table: table[f"{point}_{end}"] - table[f"{point}_{start}"]
            charge = max(charge, abs(given(values) / given(reference) - 1))
    return slew, crossing, charge


def run(deck_path, out):
    deck_text = open(deck_path).read()
    spiceinit = os.path.join(os.path.dirname(deck_path), ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise StudyError(f"no {spiceinit}")
    results = {}
    for name, options, step in VARIANTS:
        folder = os.path.join(out, name)
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
        shutil.copy(spiceinit, folder)
        with open(os.path.join(folder, "deck.sp"), "w") as handle:
            handle.write(variant(deck_text, options, step))
        started = time.monotonic()
        done = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, env={k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"})
        seconds = time.monotonic() - started
        if done.returncode != 0:
            raise StudyError(f"ngspice failed on the {name} variant; see {folder}/run.log")
        results[name] = (figures(open(os.path.join(folder, "run.log")).read()), seconds)
    reference = results["reference"][0]
    lines = [f"deck {deck_path}"]
    for name, options, step in VARIANTS[:-1]:
        values, seconds = results[name]
        slew, crossing, charge = deviations(values, reference)
        lines.append(f"{name} ({options}, step {step}): {seconds:.1f} s; slews within {slew * 100:.2f} %, crossings within {crossing:.2f} ps, window charges within {charge * 100:.2f} % of the 1 ps run")
    lines.append(f"reference ({VARIANTS[-1][1]}, step capped at 1 ps): {results['reference'][1]:.1f} s")
    return "\n".join(lines) + "\n"


def main(arguments):
    deck = arguments[0] if arguments else "build/char/typ_1p20V_25C/FA_MIRROR/X_S_pos/deck.sp"
    out = arguments[1] if len(arguments) > 1 else "build/step_study"
    try:
        report = run(deck, out)
    except (StudyError, OSError) as error:
        print(f"step_study: {error}", file=sys.stderr)
        return 1
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "report.txt"), "w") as handle:
        handle.write(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
