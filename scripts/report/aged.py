#!/usr/bin/env python3
"""Fresh and aged timing of one cell side by side, in Markdown, from two characterisation runs."""

import argparse
import json
import re
import statistics
import sys

CONSTRAINTS = [
    ("RESET_B recovery_rising rise_constraint", "recovery, RESET_B rising"),
    ("RESET_B removal_rising rise_constraint", "removal, RESET_B rising"),
    ("CLK min_pulse_width rise_constraint", "pulse width, CLK high"),
    ("CLK min_pulse_width fall_constraint", "pulse width, CLK low"),
    ("RESET_B min_pulse_width fall_constraint", "pulse width, RESET_B low"),
    ("D setup_rising rise_constraint", "setup, D rising"),
    ("D setup_rising fall_constraint", "setup, D falling"),
    ("D hold_rising rise_constraint", "hold, D rising"),
    ("D hold_rising fall_constraint", "hold, D falling"),
]

ARCS = [("CLK", "rising_edge", "cell_rise"), ("CLK", "rising_edge", "cell_fall"), ("RESET_B", "clear", "cell_fall")]

KIT_SLEWS = [0.01, 0.5, 1.5]


def fail(message):
    sys.exit(f"aged.py: {message}")


def load(path):
    try:
        with open(path) as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")


def grid_values(report, table):
    """Written value and both criteria at each grid point, from the side that sets the value."""
    found = report.get("constraints", {}).get(table)
    if found is None:
        return None
    pulse = found["index2"] == [0.0]
    points = {}
    for search in found["searches"]:
        if search["check"]:
            continue
        at = (round(search["related_slew_ns"], 6), 0.0 if pulse else round(search["constrained_slew_ns"], 6))
        if at not in points or search["value_ns"] > points[at]["value_ns"]:
            points[at] = search
    return points


def liberty_tables(path):
    """Every delay table of a Liberty file, by (related pin, timing type, table)."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"{path}: {error}")
    tables = {}
    for timing in re.finditer(r"timing \(\) \{(.*?)\n            \}", text, re.S):
        body = timing.group(1)
        related = re.search(r'related_pin : "([^"]+)"', body)
        kind = re.search(r'timing_type : "?([a-z_]+)"?', body)
        if not related or not kind:
            fail(f"{path}: a timing group has no related_pin or timing_type")
        for table in re.finditer(r'(cell_rise|cell_fall) \("[^"]*"\) \{(.*?)\}', body, re.S):
            numbers = [re.findall(r"[-0-9.eE+]+", group) for group in re.findall(r'\("([^)]*)"\)', table.group(2))]
            values = [float(x) for row in re.findall(r'"([^"]*)"', table.group(2).split("values")[1]) for x in row.split(",")]
            index1 = [float(x) for x in numbers[0]]
            index2 = [float(x) for x in numbers[1]]
            if len(values) != len(index1) * len(index2):
                fail(f"{path}: {table.group(1)} of {related.group(1)} has {len(values)} values")
            tables[(related.group(1), kind.group(1), table.group(1))] = (index1, index2, values)
    return tables


def at(table, slew, load):
    index1, index2, values = table
    if slew not in index1 or load not in index2:
        return None
    return values[index1.index(slew) * len(index2) + index2.index(load)]


def picks(index):
    return sorted({index[0], index[len(index) // 2], index[-1]})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fresh", required=True, help="report JSON of the fresh corner")
    parser.add_argument("--aged", required=True, help="report JSON of the aged corner")
    parser.add_argument("--fresh-lib", required=True)
    parser.add_argument("--aged-lib", required=True)
    parser.add_argument("--shifts", required=True, help="shift table written by the aged run")
    parser.add_argument("--unshifted", help="report JSON of the final state without shifts")
    parser.add_argument("--unshifted-lib")
    parser.add_argument("--run", required=True, help="text of the Run section, in Markdown")
    arguments = parser.parse_args()

    fresh = load(arguments.fresh)
    aged = load(arguments.aged)
    unshifted = load(arguments.unshifted) if arguments.unshifted else None
    if unshifted is not None and not arguments.unshifted_lib:
        fail("--unshifted needs --unshifted-lib")
    scenario = aged.get("scenario")
    if scenario is None:
        fail(f"{arguments.aged} is not the report of an aged corner")

    out = [f"# {aged['cell']}, fresh {fresh['corner']} and aged {aged['corner']}", ""]
    out += ["## Run", "", arguments.run.strip(), ""]

    out += ["## Mission", ""]
    out += [f"The aged corner is the final state of the mission scenario `{scenario['file']}`. "
            f"Its shifts are the {scenario['source']}.", ""]
    out += ["| phase | hours | temperature (C) | supply (V) | state |", "|---|---|---|---|---|"]
    for number, phase in enumerate(scenario["phases"], 1):
        name = "final" if number == len(scenario["phases"]) else str(number)
        out.append(f"| {name} | {phase['hours']:g} | {phase['temp_c']:g} | {phase['vdd']:g} | {phase['state']} |")
    out.append("")
    if scenario["extrapolated"]:
        out += ["These temperatures lie outside the models' range of -40 to 125 C and are extrapolated:", ""]
        out += [f"- {line}" for line in scenario["extrapolated"]] + [""]
    else:
        out += ["No phase and not the final state lies outside the models' range of -40 to 125 C.", ""]

    out += ["## Shifts", ""]
    try:
        shifts = open(arguments.shifts).read().strip().splitlines()
    except OSError as error:
        fail(f"{arguments.shifts}: {error}")
    out += shifts[2:] + [""]

    out += ["## Constraints", ""]
    out += ["Each row is a grid point at the kit's slews, with the side state that sets the written value. "
            "Values are in ps. The written value is the larger of the pass-fail value and the second "
            "criterion (push-out of the output edge, or a glitch bound where the output is held). The "
            f"change from the fresh corner {fresh['corner']} holds the move to the final state's operating "
            "point as well as the ageing."
            + (" The unshifted column is the final state characterised without shifts, and the ageing "
               "column gives the aged value less that." if unshifted else ""), ""]
    summary = ["| table | grid points | least change (ps) | median change (ps) | largest change (ps) |"
               + (" median ageing (ps) | largest ageing (ps) |" if unshifted else ""),
               "|---|---|---|---|---|" + ("---|---|" if unshifted else "")]
    for table, title in CONSTRAINTS:
        old = grid_values(fresh, table)
        new = grid_values(aged, table)
        if old is None or new is None:
            missing = "fresh" if old is None else "aged"
            out += [f"### {title}", "", f"The {missing} report has no table `{table}`.", ""]
            summary.append(f"| {title} | left out of the {missing} library | | | |")
            continue
        base = grid_values(unshifted, table) if unshifted else None
        common = sorted(set(old) & set(new))
        changes = [(new[p]["value_ns"] - old[p]["value_ns"]) * 1e3 for p in common]
        row = f"| {title} | {len(common)} | {min(changes):.2f} | {statistics.median(changes):.2f} | {max(changes):.2f} |"
        if unshifted:
            ageing = [(new[p]["value_ns"] - base[p]["value_ns"]) * 1e3 for p in common if base and p in base]
            row += (f" {statistics.median(ageing):.2f} | {max(ageing, key=abs):.2f} |" if ageing
                    else " not in the unshifted library | |")
        summary.append(row)
        criterion = old[common[0]]["second_criterion"]
        out += [f"### {title}", "", f"Second criterion: {criterion}.", ""]
        pulse = table.split()[1] == "min_pulse_width"
        head = "| related slew (ns) |" if pulse else "| related slew (ns) | constrained slew (ns) |"
        extra = " unshifted |" if unshifted else ""
        out += [head + " fresh pass-fail | fresh second | fresh |" + extra + " aged pass-fail | aged second | aged | change |"
                + (" ageing |" if unshifted else ""),
                "|---" * ((8 if pulse else 9) + (2 if unshifted else 0)) + "|"]
        for point in common:
            if point[0] not in KIT_SLEWS or (not pulse and point[1] not in KIT_SLEWS):
                continue
            a, b = old[point], new[point]

            def ps(value):
                return "n/a" if value is None else f"{value * 1e3:.2f}"

            cells = f"| {point[0]:g} |" if pulse else f"| {point[0]:g} | {point[1]:g} |"
            reference = base.get(point) if base else None
            middle = (f" {ps(reference['value_ns']) if reference else 'n/a'} |" if unshifted else "")
            tail = ""
            if unshifted:
                tail = f" {(b['value_ns'] - reference['value_ns']) * 1e3:+.2f} |" if reference else " n/a |"
            out.append(cells + f" {ps(a['pass_fail_ns'])} | {ps(a['second_ns'])} | {ps(a['value_ns'])} |" + middle
                       + f" {ps(b['pass_fail_ns'])} | {ps(b['second_ns'])} | {ps(b['value_ns'])} | "
                       f"{(b['value_ns'] - a['value_ns']) * 1e3:+.2f} |" + tail)
        out.append("")

    out += ["## Delays", "", "Values are in ps, at the first, middle and last index values of the fresh tables.", ""]
    old_tables = liberty_tables(arguments.fresh_lib)
    new_tables = liberty_tables(arguments.aged_lib)
    base_tables = liberty_tables(arguments.unshifted_lib) if unshifted else {}
    for related, kind, name in ARCS:
        key = (related, kind, name)
        if key not in old_tables or key not in new_tables:
            out += [f"The {name} table of {related} {kind} is missing from a library.", ""]
            continue
        out += [f"### {name} of Q from {related} ({kind})", "",
                "| input slew (ns) | load (pF) | fresh |" + (" unshifted |" if unshifted else "") + " aged | change |"
                + (" ageing |" if unshifted else ""),
                "|---|---|---|---|---|" + ("---|---|" if unshifted else "")]
        index1, index2, _ = old_tables[key]
        for slew in picks(index1):
            for load_pf in picks(index2):
                a = at(old_tables[key], slew, load_pf)
                b = at(new_tables[key], slew, load_pf)
                if a is None or b is None:
                    continue
                if unshifted:
                    c = at(base_tables[key], slew, load_pf) if key in base_tables else None
                    middle = f" {c * 1e3:.2f} |" if c is not None else " n/a |"
                    tail = f" {(b / c - 1) * 100:+.1f} % |" if c is not None else " n/a |"
                else:
                    middle = tail = ""
                out.append(f"| {slew:g} | {load_pf:g} | {a * 1e3:.2f} |" + middle + f" {b * 1e3:.2f} | "
                           f"{(b / a - 1) * 100:+.1f} % |" + tail)
        out.append("")

    out += ["## Summary", "", "Changes of the written value, aged less fresh, over every grid point that both "
            "tables hold." + (" The ageing is the aged value less the unshifted one." if unshifted else ""), ""]
    out += summary + [""]

    out += ["## Left out", ""]
    runs = [("fresh", fresh), ("aged", aged)] + ([("unshifted", unshifted)] if unshifted else [])
    rows = [f"| {name} | {item.get('constraint') or item.get('arc') or item.get('constraints')} | {item['error']} |"
            for name, report in runs for item in report["missing"]]
    if rows:
        out += ["These tables miss a bound and are left out of their libraries, as `signoff/pending` lists them "
                "for the libraries that CI writes.", "", "| library | table | error |", "|---|---|---|"] + rows + [""]
    else:
        out += ["No table is left out of any of the libraries.", ""]
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main()
