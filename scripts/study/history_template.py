#!/usr/bin/env python3
"""Writes the history study template of a cell from its cell template."""

import sys
import tomllib
from pathlib import Path

HISTORIES = [("layout", {}), ("quiet 45 ns", {"quiet_ns": "45"}), ("quiet 200 ns", {"quiet_ns": "200"}),
             ("settled", {"history": '"settled"'})]

# Recovery and removal start with RESET_B low from the operating point, so their history is the
# time since RESET_B fell and the level of Q before it.
ASYNCHRONOUS = {
    "recovery_rising": (["RESET_B rise~", "CLK rise*"],
                        ["CLK rise", "CLK fall", "RESET_B fall", "RESET_B rise~", "CLK rise*"],
                        ["CLK rise", "CLK fall", "D rise", "RESET_B fall", "RESET_B rise~", "CLK rise*"]),
    "removal_rising": (["CLK rise*", "RESET_B rise~"],
                       ["CLK rise", "CLK fall", "RESET_B fall", "CLK rise*", "RESET_B rise~"],
                       ["CLK rise", "CLK fall", "D rise", "RESET_B fall", "CLK rise*", "RESET_B rise~"]),
}


def case(table, side, start, steps, expect, extra, delay_from=None):
    lines = ["[[constraint.case]]", f'table = "{table}"', f'side = "{side}"',
             "start = { " + ", ".join(f"{pin} = {level}" for pin, level in start.items()) + " }",
             "steps = [" + ", ".join(f'"{step}"' for step in steps) + "]", f'expect = "{expect}"']
    if delay_from:
        lines.append(f'delay_from = "{delay_from}"')
    lines += [f"{key} = {value}" for key, value in extra.items()]
    return "\n".join(lines) + "\n"


def main(cell_template, output):
    text = Path(cell_template).read_text()
    template = tomllib.loads(text)
    head = text.split("[[arc]]")[0].rstrip().split("\n")
    while head and (head[-1].startswith("#") or not head[-1]):
        head.pop()
    out = [f"# written by scripts/study/history_template.py from {cell_template}", ""] + head + [
        "",
        "# Each case names its history in side. The layout's own history runs the template's steps one",
        "# gap apart, a quiet history waits that much longer before the first measured edge, and a",
        "# settled one starts at the operating point with the state that the steps before the measured",
        "# edges leave.",
    ]
    for constraint in template["constraint"]:
        out += ["", "[[constraint]]", f'pin = "{constraint["pin"]}"', f'related_pin = "{constraint["related_pin"]}"',
                f'timing_type = "{constraint["timing_type"]}"', ""]
        kind = constraint["timing_type"]
        for entry in constraint["case"]:
            if kind in ASYNCHRONOUS:
                settled, high, low = ASYNCHRONOUS[kind]
                table, expect = entry["table"], entry["expect"]
                out.append(case(table, "RESET_B low from the operating point, Q low", {"CLK": 0, "D": 1, "RESET_B": 0},
                                settled, expect, {}))
                out.append(case(table, "RESET_B fell one gap before, from Q high", {"CLK": 0, "D": 1, "RESET_B": 1},
                                high, expect, {}))
                out.append(case(table, "RESET_B fell 3 ns and one gap before, from Q high",
                                {"CLK": 0, "D": 1, "RESET_B": 1}, high, expect, {"quiet_ns": "3"}))
                out.append(case(table, "RESET_B fell 3 ns and one gap before, from Q low",
                                {"CLK": 0, "D": 0, "RESET_B": 1}, low, expect, {"quiet_ns": "3"}))
                continue
            prefix = entry["side"] + ", " if entry.get("side") else ""
            for label, extra in HISTORIES:
                out.append(case(entry["table"], prefix + label, entry["start"], entry["steps"], entry["expect"], extra,
                                entry.get("delay_from")))
    Path(output).write_text("\n".join(out))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: history_template.py CELL_TEMPLATE OUTPUT")
    main(sys.argv[1], sys.argv[2])
