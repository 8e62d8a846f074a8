#!/usr/bin/env python3
"""Fail where a pulse-width table gained a grid line between two of its starting slews that are
both ramp-limited, since the table is exact there."""

import json
import sys
import tomllib
from pathlib import Path


def fail(message):
    print(f"pulse_lines: {message}", file=sys.stderr)
    sys.exit(1)


def ramp_limited_points(table, name):
    """Grid slews, in ns, at which every side state of the table is ramp-limited."""
    index = [x * 1e9 for x in table["index1"]]
    sides = {x: [] for x in index}
    for search in table["searches"]:
        if search["check"]:
            continue
        # slews pass through the report in seconds and in ns, so they match to a femtosecond
        at = [x for x in index if abs(x - search["related_slew_ns"]) < 1e-6]
        if not at:
            fail(f"{name} has a search off its grid at {search['related_slew_ns']} ns")
        sides[at[0]].append(bool(search["ramp_limited"]))
    missing = [x for x, found in sides.items() if not found]
    if missing:
        fail(f"{name} has no search at grid slews {missing}")
    return {x for x, limited in sides.items() if all(limited)}, index


def main(paths):
    if not paths:
        fail("no report given")
    offending = []
    for path in paths:
        try:
            report = json.loads(Path(path).read_text())
            cell = report["cell"]
            template = tomllib.loads(Path("cells", cell + ".toml").read_text())
            starting = template["grid"]["constraint_slews"]
            # a report holds no tables where its constraint tables were left out as a class, or
            # where every pulse-width table of its template was left out by name
            named = {item.get("constraint") for item in report["missing"]}
            pulses = {f"{constraint['pin']} min_pulse_width {case['table']}"
                      for constraint in template.get("constraint", [])
                      if constraint["timing_type"] == "min_pulse_width" for case in constraint["case"]}
            left_out = any(item.get("constraints") == "all" for item in report["missing"]) or pulses <= named
            tables = report["constraints"] if not left_out or "constraints" in report else {}
        except (OSError, ValueError, KeyError, TypeError) as error:
            fail(f"{path}: {error!r}")
        for name, table in tables.items():
            try:
                if table["index2"] != [0.0]:
                    continue
                limited, index = ramp_limited_points(table, f"{path}: {name}")
            except (KeyError, TypeError) as error:
                fail(f"{path}: {name}: {error!r}")
            def is_limited(slew):
                return any(abs(slew - x) < 1e-6 for x in limited)

            for low, high in zip(starting, starting[1:]):
                if is_limited(low) and is_limited(high):
                    inside = [x for x in index if low + 1e-6 < x < high - 1e-6]
                    if inside:
                        offending.append(f"{path}: {name} gained {inside} between ramp-limited {low} and {high} ns")
    for line in offending:
        print(line)
    return 1 if offending else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
