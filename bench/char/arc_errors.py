#!/usr/bin/env python3
"""The deviation of the Liberty's delay and slew tables from signoff's own ngspice runs, read from the
arcs items of a sign-off report. Each item reads "the table gives T ps ...; ngspice A to B ps" (or a
single value); its deviation is the distance from T to the nearest end of A to B, as a share of that
end, and zero inside. Prints the median and the largest for delays and slews at each corner.

    python3 bench/char/arc_errors.py [build/signoff/tunedslice/report.json]"""

import json
import re
import statistics
import sys

TEXT = re.compile(r"^the table gives (?P<table>[0-9.]+) ps .*; ngspice (?P<low>[0-9.]+)(?: to (?P<high>[0-9.]+))? ps")


class ReportError(Exception):
    pass


def deviation(text):
    match = TEXT.match(text)
    if not match:
        raise ReportError(f"unread arcs item '{text}'")
    table, low = float(match["table"]), float(match["low"])
    high = float(match["high"]) if match["high"] else low
    if high < low:
        raise ReportError(f"an item whose range runs backwards: '{text}'")
    if table > high:
        return (table - high) / high
    if table < low:
        return (low - table) / low
    return 0.0


def errors(report):
    """(corner, kind) -> deviations, with the item name of the largest."""
    arcs = report.get("checks", {}).get("arcs")
    if arcs is None or not arcs.get("items"):
        raise ReportError("the report holds no arcs items")
    found = {}
    for item in arcs["items"]:
        parts = item["name"].split("/")
        if len(parts) < 3 or parts[2] not in ("delay", "slew"):
            continue
        if item["status"] != "pass":
            raise ReportError(f"the arcs item {item['name']} did not pass")
        found.setdefault((parts[1], parts[2]), []).append((deviation(item["text"]), item["name"]))
    if not found:
        raise ReportError("the report holds no delay or slew item")
    return found


def summary(found):
    lines = []
    for (corner, kind), values in sorted(found.items()):
        shares = [value for value, _ in values]
        worst = max(values, key=lambda pair: pair[0])
        lines.append(f"{corner} {kind}: {len(values)} items, median {statistics.median(shares) * 100:.2f} %, largest {worst[0] * 100:.2f} % ({worst[1]})")
    return "\n".join(lines) + "\n"


def main(arguments):
    path = arguments[0] if arguments else "build/signoff/tunedslice/report.json"
    try:
        with open(path) as handle:
            report = json.load(handle)
        print(summary(errors(report)), end="")
    except (ReportError, OSError, ValueError, KeyError) as error:
        print(f"arc_errors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
