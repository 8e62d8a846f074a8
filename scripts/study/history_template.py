#!/usr/bin/env python3
"""Writes the history study template of a cell from its cell template."""

import sys
import tomllib
from pathlib import Path

HISTORIES = [("layout", {}), ("quiet 45 ns", {"quiet_ns": "45"}), ("quiet 200 ns", {"quiet_ns": "200"}),
             ("settled", {"history": '"settled"'})]

# Recovery and removal have no steps before their measured edges in the template, so their
# histories are what RESET_B and CLK did before: how long ago RESET_B fell, the level of Q before
# it, and whether the clock ran while it was low.
RESET_HISTORIES = [
    ("RESET_B low from the operating point, Q low", {"CLK": 0, "D": 1, "RESET_B": 0}, [], {}),
    ("RESET_B fell one gap before, from Q high", {"CLK": 0, "D": 1, "RESET_B": 1},
     ["CLK rise", "CLK fall", "RESET_B fall"], {}),
    ("RESET_B fell 3 ns and one gap before, from Q high", {"CLK": 0, "D": 1, "RESET_B": 1},
     ["CLK rise", "CLK fall", "RESET_B fall"], {"quiet_ns": "3"}),
    ("RESET_B fell one gap before, from Q low", {"CLK": 0, "D": 0, "RESET_B": 1},
     ["CLK rise", "CLK fall", "D rise", "RESET_B fall"], {}),
    ("RESET_B fell with CLK high", {"CLK": 0, "D": 1, "RESET_B": 1}, ["CLK rise", "RESET_B fall", "CLK fall"], {}),
    ("RESET_B fell with CLK high, then one clock pulse", {"CLK": 0, "D": 1, "RESET_B": 1},
     ["CLK rise", "RESET_B fall", "CLK fall", "CLK rise", "CLK fall"], {}),
    ("RESET_B fell with CLK low, then one clock pulse", {"CLK": 0, "D": 1, "RESET_B": 1},
     ["CLK rise", "CLK fall", "RESET_B fall", "CLK rise", "CLK fall"], {}),
    ("RESET_B low with CLK high from the operating point, then CLK fell", {"CLK": 0, "D": 1, "RESET_B": 1},
     ["CLK rise", "RESET_B fall", "CLK fall"], {"history": '"settled"', "settled_steps": "2"}),
]
MEASURED = {"recovery_rising": ["RESET_B rise~", "CLK rise*"], "removal_rising": ["CLK rise*", "RESET_B rise~"]}


def case(table, side, start, steps, expect, extra, delay_from=None):
    lines = ["[[constraint.case]]", f'table = "{table}"', f'side = "{side}"',
             "start = { " + ", ".join(f"{pin} = {level}" for pin, level in start.items()) + " }",
             "steps = [" + ", ".join(f'"{step}"' for step in steps) + "]", f'expect = "{expect}"']
    if delay_from:
        lines.append(f'delay_from = "{delay_from}"')
    lines += [f"{key} = {value}" for key, value in extra.items()]
    return "\n".join(lines) + "\n"


def preceding(steps):
    """The steps before the first measured one."""
    for index, step in enumerate(steps):
        if step.endswith("*") or step.endswith("~"):
            return steps[:index]
    return steps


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
        "# settled one starts at the operating point with the state that the steps held there leave,",
        "# all of those before the measured edges or the first few named.",
    ]
    for constraint in template["constraint"]:
        out += ["", "[[constraint]]", f'pin = "{constraint["pin"]}"', f'related_pin = "{constraint["related_pin"]}"',
                f'timing_type = "{constraint["timing_type"]}"', ""]
        kind = constraint["timing_type"]
        if kind in MEASURED:
            entry = constraint["case"][0]
            for label, start, steps, extra in RESET_HISTORIES:
                out.append(case(entry["table"], label, start, steps + MEASURED[kind], entry["expect"], extra))
            continue
        for entry in constraint["case"]:
            prefix = entry["side"] + ", " if entry.get("side") else ""
            for label, extra in HISTORIES:
                out.append(case(entry["table"], prefix + label, entry["start"], entry["steps"], entry["expect"], extra,
                                entry.get("delay_from")))
            held = preceding(entry["steps"])
            for count in range(1, len(held)):
                out.append(case(entry["table"], prefix + "settled after " + ", ".join(held[:count]), entry["start"],
                                entry["steps"], entry["expect"],
                                {"history": '"settled"', "settled_steps": str(count)}, entry.get("delay_from")))
    Path(output).write_text("\n".join(out))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: history_template.py CELL_TEMPLATE OUTPUT")
    main(sys.argv[1], sys.argv[2])
