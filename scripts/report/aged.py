#!/usr/bin/env python3
"""Fresh and aged timing of one cell side by side, in Markdown, from two characterisation runs."""

import argparse
import json
import statistics
import sys

import liberty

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

ARCS = [("Q", "CLK", "rising_edge", "cell_rise"), ("Q", "CLK", "rising_edge", "cell_fall"),
        ("Q", "RESET_B", "clear", "cell_fall")]

KIT_SLEWS = [0.01, 0.5, 1.5]

EPILOG = """\
Each constraint row is a grid point at the kit's slews of 0.01, 0.5 and 1.5 ns, and each delay
row an index value of the fresh table that the aged and unshifted tables hold as well. A search
off its table's grid, a kit slew that a grid lacks, or an index value that another library's
table lacks is a row that cannot be placed. The script then writes no report, names every such
row on standard error and exits 1, since a report without the row would read as complete.

A table that a report lists as left out of its library is named in place of its comparison.
Where the fresh or aged library leaves out every constraint table of the cell, as the kit-median
rule does, the Constraints section says so and compares none. The script exits 0 in both cases.

A file that cannot be read, a Liberty that does not parse, a report that neither holds a table
nor lists it as left out, and a library that holds a table its report lists as left out, or
lacks one its report gives as written, each exit 1 with a message naming the file.
"""


def fail(message):
    sys.exit(f"aged.py: {message}")


def load(path):
    try:
        with open(path) as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")


def describe(point, pulse):
    return f"related slew {point[0]:g} ns" if pulse else \
        f"related slew {point[0]:g} ns and constrained slew {point[1]:g} ns"


class Run:
    """The report and library of one corner, and what its report lists as left out."""

    def __init__(self, name, path, library_path):
        self.name = name
        self.path = path
        self.library_path = library_path
        self.report = load(path)
        self.left_out = {}
        self.every_constraint = None
        try:
            self.cell = self.report["cell"]
            self.corner = self.report["corner"]
            self.tables = self.report.get("constraints", {})
            for item in self.report["missing"]:
                if item.get("constraints") == "all":
                    self.every_constraint = item["error"]
                for key in ("constraint", "arc"):
                    if key in item:
                        self.left_out[item[key]] = item["error"]
        except (KeyError, TypeError, AttributeError) as error:
            fail(f"{path}: no readable cell, corner or missing list ({error!r})")

    def read_library(self):
        try:
            library = liberty.read(self.library_path)
        except OSError as error:
            fail(f"{self.library_path}: {error.strerror}")
        except liberty.LibertyError as error:
            fail(str(error))
        cells = library.subgroups("cell", self.cell)
        if len(cells) != 1:
            fail(f"{self.library_path}: holds {len(cells)} cell groups of {self.cell}, not one")
        self.delays = {}
        self.constraint_groups = set()
        try:
            for pin in cells[0].subgroups("pin"):
                for timing in pin.subgroups("timing"):
                    related = timing.attribute("related_pin")
                    kind = timing.attribute("timing_type")
                    if related is None or kind is None:
                        fail(f"{self.library_path}:{timing.line}: a timing group has no related_pin or timing_type")
                    for group in timing.groups:
                        if group.kind not in ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint"):
                            continue
                        values = liberty.table(group, library, self.library_path)
                        for name in pin.arguments:
                            key = (name, related, kind, group.kind)
                            if key in self.delays or " ".join(key[:1] + key[2:]) in self.constraint_groups:
                                fail(f"{self.library_path}:{group.line}: a second {group.kind} table of {name} "
                                     f"from {related} ({kind})")
                            if group.kind.startswith("cell_"):
                                self.delays[key] = values
                            else:
                                self.constraint_groups.add(" ".join(key[:1] + key[2:]))
        except liberty.LibertyError as error:
            fail(str(error))

    def check_constraint(self, table):
        """Fail where the report and the library disagree about a table."""
        left_out = table in self.left_out or self.every_constraint is not None
        if not left_out and table not in self.tables:
            fail(f"{self.path}: holds no table `{table}` and does not list it as left out")
        in_library = table in self.constraint_groups
        if in_library == left_out:
            fail(f"{self.library_path}: " + (f"holds `{table}`, which {self.path} lists as left out" if in_library
                                             else f"has no table `{table}`, which {self.path} gives as written"))

    def check_arc(self, key):
        pin, related, kind, name = key
        arc = f"{related}->{pin} {kind}"
        left_out = arc in self.left_out
        if left_out == (key in self.delays):
            fail(f"{self.library_path}: " + (f"holds the {name} table of {pin} from {related} ({kind}), "
                                             f"which {self.path} lists as left out with its arc" if left_out
                                             else f"has no {name} table of {pin} from {related} ({kind}), and "
                                             f"{self.path} does not list the arc {arc} as left out"))
        return None if left_out else self.delays[key]

    def grid_values(self, table, unplaced):
        """Written value and both criteria at each grid point, from the side that sets the value."""
        try:
            found = self.tables[table]
            pulse = found["index2"] == [0.0]
            index1 = [x * 1e9 for x in found["index1"]]
            index2 = [0.0] if pulse else [x * 1e9 for x in found["index2"]]
            sides = {}
            for search in found["searches"]:
                if search["check"]:
                    continue
                slews = (search["related_slew_ns"], 0.0 if pulse else search["constrained_slew_ns"])
                at = tuple(on_grid(slew, index) for slew, index in zip(slews, (index1, index2)))
                if None in at:
                    unplaced.append(f"{self.path}: `{table}` has a search at {describe(slews, pulse)}, off its grid")
                    continue
                sides.setdefault(at, []).append(search)
            # ties between sides go to the later side name, so that the order of the searches never matters
            return {at: max(found, key=lambda search: (search["value_ns"], search["side"]))
                    for at, found in sides.items()}
        except (KeyError, TypeError) as error:
            fail(f"{self.path}: `{table}` does not read ({error!r})")


def on_grid(slew, index):
    """The index value, rounded to a femtosecond, that a slew in ns stands for, or None. Slews pass through
    the report in seconds and in ns, so they match to a femtosecond."""
    found = [x for x in index if abs(x - slew) < 1e-6]
    return round(found[0], 6) if found else None


def at(table, slew, load):
    index1, index2, values = table
    if slew not in index1 or load not in index2:
        return None
    return values[index1.index(slew) * len(index2) + index2.index(load)]


def picks(index):
    return sorted({index[0], index[len(index) // 2], index[-1]})


def largest_by_size(values):
    """The value farthest from zero, the positive one where two are equally far."""
    return max(values, key=lambda value: (abs(value), value))


def main():
    parser = argparse.ArgumentParser(description=__doc__, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--fresh", required=True, help="report JSON of the fresh corner")
    parser.add_argument("--aged", required=True, help="report JSON of the aged corner")
    parser.add_argument("--fresh-lib", required=True, help="Liberty of the fresh corner")
    parser.add_argument("--aged-lib", required=True, help="Liberty of the aged corner")
    parser.add_argument("--shifts", required=True, help="shift table written by the aged run")
    parser.add_argument("--unshifted", help="report JSON of the final state without shifts")
    parser.add_argument("--unshifted-lib", help="Liberty of the final state without shifts")
    parser.add_argument("--run", required=True, help="text of the Run section, in Markdown")
    arguments = parser.parse_args()

    if bool(arguments.unshifted) != bool(arguments.unshifted_lib):
        fail("--unshifted and --unshifted-lib go together")
    fresh = Run("fresh", arguments.fresh, arguments.fresh_lib)
    aged = Run("aged", arguments.aged, arguments.aged_lib)
    unshifted = Run("unshifted", arguments.unshifted, arguments.unshifted_lib) if arguments.unshifted else None
    runs = [fresh, aged] + ([unshifted] if unshifted else [])
    for run in runs[1:]:
        if run.cell != fresh.cell:
            fail(f"{run.path}: is a report of {run.cell}, not of {fresh.cell} as {fresh.path}")
    scenario = aged.report.get("scenario")
    if scenario is None:
        fail(f"{arguments.aged} is not the report of an aged corner")
    try:
        shifts = open(arguments.shifts).read().strip().splitlines()
    except OSError as error:
        fail(f"{arguments.shifts}: {error.strerror}")
    for run in runs:
        run.read_library()
        for table, _ in CONSTRAINTS:
            run.check_constraint(table)
    unplaced = []

    out = [f"# {aged.cell}, fresh {fresh.corner} and aged {aged.corner}", ""]
    out += ["## Run", "", arguments.run.strip(), ""]

    out += ["## Mission", ""]
    try:
        out += [f"The aged corner is the final state of the mission scenario `{scenario['file']}`. "
                f"Its shifts are the {scenario['source']}.", ""]
        out += ["| phase | hours | temperature (C) | supply (V) | state |", "|---|---|---|---|---|"]
        for number, phase in enumerate(scenario["phases"], 1):
            name = "final" if number == len(scenario["phases"]) else str(number)
            out.append(f"| {name} | {phase['hours']:g} | {phase['temp_c']:g} | {phase['vdd']:g} | {phase['state']} |")
        out.append("")
        extrapolated = scenario["extrapolated"]
    except (KeyError, TypeError, ValueError) as error:
        fail(f"{arguments.aged}: the scenario does not read ({error!r})")
    if extrapolated:
        out += ["These temperatures lie outside the models' range of -40 to 125 C and are extrapolated:", ""]
        out += [f"- {line}" for line in extrapolated] + [""]
    else:
        out += ["No phase and not the final state lies outside the models' range of -40 to 125 C.", ""]

    out += ["## Shifts", ""]
    out += shifts[2:] + [""]

    out += ["## Constraints", ""]
    summary = ["| table | grid points | least change (ps) | median change (ps) | largest change (ps) |"
               + (" median ageing (ps) | largest ageing (ps) |" if unshifted else ""),
               "|---|---|---|---|---|" + ("---|---|" if unshifted else "")]
    whole = [run for run in (fresh, aged) if run.every_constraint is not None]
    if whole:
        for run in whole:
            out += [f"The {run.name} library leaves out every constraint table of the cell, as the Left out "
                    "section gives, so no constraint table is compared.", ""]
        summary += [f"| {title} | left out of the {whole[0].name} library | | | |" for _, title in CONSTRAINTS]
    else:
        out += ["Each row is a grid point at the kit's slews, with the side state that sets the written value. "
                "Values are in ps. The written value is the larger of the pass-fail value and the second "
                "criterion (push-out of the output edge, or a glitch bound where the output is held). The "
                f"change from the fresh corner {fresh.corner} holds the move to the final state's operating "
                "point as well as the ageing."
                + (" The unshifted column is the final state characterised without shifts, and the ageing "
                   "column gives the aged value less that." if unshifted else ""), ""]
    for table, title in CONSTRAINTS:
        if whole:
            break
        missing = next((run for run in (fresh, aged) if table in run.left_out), None)
        if missing is not None:
            if table in missing.tables:
                out += [f"### {title}", "", f"The {missing.name} library leaves out `{table}`, as the Left out "
                        "section gives.", ""]
            else:
                out += [f"### {title}", "", f"The {missing.name} report has no table `{table}`.", ""]
            summary.append(f"| {title} | left out of the {missing.name} library | | | |")
            continue
        old = fresh.grid_values(table, unplaced)
        new = aged.grid_values(table, unplaced)
        base = None
        if unshifted and table not in unshifted.left_out and unshifted.every_constraint is None:
            base = unshifted.grid_values(table, unplaced)
        pulse = table.split()[1] == "min_pulse_width"
        rows = [(slew, 0.0) for slew in KIT_SLEWS] if pulse else [(r, c) for r in KIT_SLEWS for c in KIT_SLEWS]
        for run, values in ((fresh, old), (aged, new), (unshifted, base)):
            if values is not None:
                unplaced += [f"{run.path}: `{table}` has no grid point at {describe(point, pulse)}"
                             for point in rows if point not in values]
        common = sorted(set(old) & set(new))
        if not common:
            fail(f"{fresh.path} and {aged.path}: `{table}` has no grid point in both reports")
        changes = [(new[p]["value_ns"] - old[p]["value_ns"]) * 1e3 for p in common]
        row = f"| {title} | {len(common)} | {min(changes):.2f} | {statistics.median(changes):.2f} | {max(changes):.2f} |"
        if unshifted:
            ageing = [(new[p]["value_ns"] - base[p]["value_ns"]) * 1e3 for p in common if base and p in base]
            row += (f" {statistics.median(ageing):.2f} | {largest_by_size(ageing):.2f} |" if ageing
                    else " not in the unshifted library | |")
        summary.append(row)
        criterion = old[common[0]]["second_criterion"]
        out += [f"### {title}", "", f"Second criterion: {criterion}.", ""]
        head = "| related slew (ns) |" if pulse else "| related slew (ns) | constrained slew (ns) |"
        extra = " unshifted |" if unshifted else ""
        out += [head + " fresh pass-fail | fresh second | fresh |" + extra + " aged pass-fail | aged second | aged | change |"
                + (" ageing |" if unshifted else ""),
                "|---" * ((8 if pulse else 9) + (2 if unshifted else 0)) + "|"]
        for point in rows:
            if point not in old or point not in new:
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
    for key in ARCS:
        pin, related, kind, name = key
        tables = [run.check_arc(key) for run in runs]
        left_out = next((run for run, table in zip(runs[:2], tables) if table is None), None)
        if left_out is not None:
            out += [f"### {name} of {pin} from {related} ({kind})", "",
                    f"The {left_out.name} library leaves out the arc {related}->{pin} {kind}, as the Left out "
                    "section gives.", ""]
            continue
        old_table, new_table = tables[:2]
        base_table = tables[2] if unshifted else None
        out += [f"### {name} of {pin} from {related} ({kind})", "",
                "| input slew (ns) | load (pF) | fresh |" + (" unshifted |" if unshifted else "") + " aged | change |"
                + (" ageing |" if unshifted else ""),
                "|---|---|---|---|---|" + ("---|---|" if unshifted else "")]
        for slew in picks(old_table[0]):
            for load_pf in picks(old_table[1]):
                a = at(old_table, slew, load_pf)
                b = at(new_table, slew, load_pf)
                c = at(base_table, slew, load_pf) if base_table else None
                for run, table, value in ((aged, new_table, b), (unshifted, base_table, c)):
                    if table is not None and value is None:
                        unplaced.append(f"{run.library_path}: the {name} table of {pin} from {related} ({kind}) "
                                        f"has no entry at input slew {slew:g} ns and load {load_pf:g} pF")
                if b is None:
                    continue
                if unshifted:
                    middle = f" {c * 1e3:.2f} |" if c is not None else " n/a |"
                    tail = f" {(b / c - 1) * 100:+.1f} % |" if c is not None else " n/a |"
                else:
                    middle = tail = ""
                out.append(f"| {slew:g} | {load_pf:g} | {a * 1e3:.2f} |" + middle + f" {b * 1e3:.2f} | "
                           f"{(b / a - 1) * 100:+.1f} % |" + tail)
        out.append("")

    if unplaced:
        fail("rows that cannot be placed, so no report is written:\n" + "\n".join(unplaced))

    out += ["## Summary", "", "Changes of the written value, aged less fresh, over every grid point that both "
            "tables hold." + (" The ageing is the aged value less the unshifted one." if unshifted else ""), ""]
    out += summary + [""]

    out += ["## Left out", ""]
    rows = [f"| {run.name} | {item.get('constraint') or item.get('arc') or item.get('constraints')} | {item['error']} |"
            for run in runs for item in run.report["missing"]]
    if rows:
        out += ["These tables are left out of their libraries, as `signoff/pending` lists them for the libraries "
                "that CI writes.", "", "| library | table | error |", "|---|---|---|"] + rows + [""]
    else:
        out += ["No table is left out of any of the libraries.", ""]
    sys.stdout.write("\n".join(out))


if __name__ == "__main__":
    main()
