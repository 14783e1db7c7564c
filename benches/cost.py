#!/usr/bin/env python3
"""Simulation time by bench, from ngspice's accounting in the logs of a signoff run folder."""

import argparse
import pathlib
import re
import sys

ELAPSED = re.compile(r"(?m)^Total elapsed time \(seconds\) = (\S+)")
TIMEPOINTS = re.compile(r"(?m)^Transient timepoints = (\d+)")
# Lines that show a log is ngspice's own, so a log without accounting is caught
NGSPICE = re.compile(r"(?m)^Circuit: ")


class CostError(ValueError):
    pass


def log_cost(text, name):
    """(seconds, timepoints) of one ngspice log, or None for a log that is not ngspice's."""
    if not NGSPICE.search(text):
        return None
    elapsed = ELAPSED.findall(text)
    if len(elapsed) != 1:
        raise CostError(f"{name}: {len(elapsed)} accounting lines, expected 1; set acct and end the control block with rusage")
    points = TIMEPOINTS.findall(text)
    try:
        return float(elapsed[0]), sum(map(int, points))
    except ValueError:
        raise CostError(f"{name}: unreadable accounting line {elapsed[0]!r}") from None


def bench_costs(spec_folder):
    """{bench: [(run folder, seconds, timepoints)]} over the runs under spec_folder."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise CostError(f"{spec_folder}: no such folder")
    costs = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = points = 0
            simulations = 0
            for log in sorted(run.glob("*.log")):
                found = log_cost(log.read_text(errors="replace"), log)
                if found is not None:
                    seconds, points, simulations = seconds + found[0], points + found[1], simulations + 1
            if simulations:
                costs.setdefault(bench.name, []).append((run.name, seconds, points))
    if not costs:
        raise CostError(f"{spec_folder}: no ngspice log in any run")
    return costs


def table(costs):
    lines = ["| Bench | Runs | Simulation (CPU-minutes) | Longest run (s) | Timepoints a run |", "|---|---|---|---|---|"]
    total = 0.0
    for bench, runs in sorted(costs.items(), key=lambda item: -sum(run[1] for run in item[1])):
        seconds = sum(run[1] for run in runs)
        total += seconds
        lines.append(f"| {bench} | {len(runs)} | {seconds / 60:.1f} | {max(run[1] for run in runs):.0f} | "
                     f"{sum(run[2] for run in runs) / len(runs):.0f} |")
    lines.append(f"| Total | {sum(map(len, costs.values()))} | {total / 60:.1f} | | |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="the spec folder of a signoff run, such as build/signoff/sram16x8/spec")
    args = parser.parse_args()
    try:
        print(table(bench_costs(args.spec_folder)), end="")
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
