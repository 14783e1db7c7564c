#!/usr/bin/env python3
"""Writes the energy split of one energy_split run as a section of doc/energy_by_block.md."""

import argparse
import pathlib
import re
import sys

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
VDD = re.compile(r"^\.param vdd=(\S+)", re.M)

# Lines of the plan's energy budget, with the supplies of the split that each takes
BUDGET = [
    ("Bitlines and precharge", ("precharge",), 0.17),
    ("Replica core with RWL and the SAE buffer", ("replica", "replica_row"), 0.36),
    ("Sense amplifiers", ("sense",), 0.38),
    ("Timing control", ("timing",), 0.20),
    ("Output latches and DOUT", ("output",), 0.17),
    ("Input latches", ("latches",), 0.08),
    ("Dummy wordline", ("dummy",), 0.02),
    ("Decoders, row wordlines, test column, write drivers and array", ("predecoders", "rows", "test", "write", "array"), 0.22),
]
# The split must account for the whole supply current within this fraction.
TOLERANCE = 0.005


class SplitError(Exception):
    pass


def read_run(log, deck):
    """Charge drawn from VDD by each supply and in all, in pC, and the supply in V."""
    found = {}
    for line in log.read_text().splitlines():
        match = MEASURE.match(line.strip())
        if match and (match.group(1).startswith("charge") or match.group(1) == "read_energy_pj"):
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SplitError(f"{log}: unreadable figure in {line!r}") from error
    vdd = VDD.search(deck.read_text())
    if not vdd:
        raise SplitError(f"{deck}: no .param vdd")
    if "charge" not in found:
        raise SplitError(f"{log}: no total charge")
    supplies = {name[len("charge_"):]: value * 1e12 for name, value in found.items() if name.startswith("charge_")}
    expected = {key for _, keys, _ in BUDGET for key in keys}
    if set(supplies) != expected:
        raise SplitError(f"{log}: supplies {sorted(supplies)} are not the budget's {sorted(expected)}")
    total = -found["charge"] * 1e12
    if abs(sum(supplies.values()) - total) > TOLERANCE * abs(total):
        raise SplitError(f"{log}: the supplies add up to {sum(supplies.values()):.4f} pC against {total:.4f} pC in all")
    return supplies, total, float(vdd.group(1))


def table(supplies, total, vdd):
    rows = ["| Block | Charge (pC) | Energy (pJ) | Budget (pC) |", "|---|---|---|---|"]
    for name, keys, budget in BUDGET:
        charge = sum(supplies[key] for key in keys)
        rows.append(f"| {name} | {charge:.3f} | {charge * vdd:.3f} | {budget:.2f} |")
    budget = sum(line[2] for line in BUDGET)
    rows.append(f"| Total | {total:.3f} | {total * vdd:.3f} | {budget:.2f} |")
    rows += ["", "| Supply | Charge (pC) |", "|---|---|"]
    rows += [f"| {key} | {charge:.4f} |" for key, charge in supplies.items()]
    return rows


def replace_section(text, title, body):
    """The document with the section of that title holding body, added at the end if new."""
    lines = text.splitlines()
    heading = f"## {title}"
    if heading not in lines:
        return "\n".join(lines + ["", heading, "", *body]) + "\n"
    start = lines.index(heading) + 1
    end = next((n for n in range(start, len(lines)) if lines[n].startswith("## ")), len(lines))
    return "\n".join(lines[:start] + ["", *body, ""] + lines[end:]).rstrip("\n") + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--section", required=True, help="title of the section to write")
    parser.add_argument("--command", required=True, help="the command that made the run, for the record")
    parser.add_argument("--note", default="", help="a sentence on the tree that was run")
    parser.add_argument("run", type=pathlib.Path, help="signoff sim's folder of the energy_split run at one corner")
    parser.add_argument("document", type=pathlib.Path)
    args = parser.parse_args()

    try:
        supplies, total, vdd = read_run(args.run / "run.log", args.run / "run.sp")
    except (SplitError, OSError) as error:
        sys.exit(str(error))
    intro = f"{args.note} " if args.note else ""
    body = [f"{intro}Written by benches/energy_table.py from the run of `{args.command}`, "
            f"{total * vdd:.3f} pJ in all at {vdd:g} V.", "", *table(supplies, total, vdd)]
    text = args.document.read_text() if args.document.exists() else "# Read energy by block\n"
    args.document.write_text(replace_section(text, args.section, body))
    return 0


if __name__ == "__main__":
    sys.exit(main())
