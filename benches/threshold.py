"""Threshold bench: the test column's split at sense enable where TRIM_OK flips, and the reference step, in the whole macro at 1.8 V and 27 C."""

import os
import pathlib
import sys

from readcycle import (EDGE_NS, ROOT, Read, ReadFailed, cycle_test_read, cycle_trim_ok, edge_ns, grid_window_ns, header_at,
                       read_deck, read_waves, simulate)
from trim import search_reads

VDD, TEMP = 1.8, 27
ROW = 15
WARMUP = 1
# Bench current drawn from the test bitline after precharge, in uA, about 0.5 mV of split a
# microampere at tt. It spans one code's step of the test split, 40 to 60 mV, from the code
# below the one where TRIM_OK first rises.
COARSE_UA = (0, 20, 40, 60, 80, 100, 120, 140)
STEPS = 8
# The current flows from after precharge to past sense enable, so it moves the test split
# alone and neither the precharge level nor the reference step.
CURRENT_FROM_NS, CURRENT_TO_NS = 0.35, 1.2


def exported_top(folder):
    """The top level with the test bitline BLT brought out as a port, for the bench current only."""
    text = (ROOT / "netlist" / "sram16x8.spice").read_text()
    text = text.replace(".include array.spice", f'.include "{ROOT}/netlist/array.spice"')
    text = text.replace(".include column.spice", f'.include "{ROOT}/netlist/column.spice"')
    ports = "DOUT3 DOUT2 DOUT1 DOUT0 TRIM_OK VDD VSS\n"
    if text.count(ports) != 1:
        raise RuntimeError("the top level's port list has changed; update the threshold bench")
    text = text.replace(ports, "DOUT3 DOUT2 DOUT1 DOUT0 TRIM_OK BLT_PORT VDD VSS\n")
    # A zero-volt source keeps BLT an inside node of the top, so the probes stay as in every read deck.
    text = text.replace(".ends sram16x8", "Vblt_port BLT BLT_PORT 0\n.ends sram16x8")
    path = folder / "sram16x8_blt.spice"
    path.write_text(text)
    return path


def current_source(currents_ua):
    """Bench current on BLT in each cycle, on only from after precharge to past sense enable."""
    points = ["0 0"]
    for n, current in enumerate(currents_ua):
        start, stop = edge_ns(n) + CURRENT_FROM_NS, edge_ns(n) + CURRENT_TO_NS
        points += [f"{start:g}n 0", f"{start + EDGE_NS / 5:g}n {current}u", f"{stop:g}n {current}u",
                   f"{stop + EDGE_NS / 5:g}n 0"]
    return "Iprobe BLT_PROBE 0 pwl(" + " ".join(points) + ")"


def scan(folder, name, header, netlist, code, currents_ua):
    """(current, test column read, TRIM_OK) for each current at code, from one deck."""
    top = exported_top(folder)
    levels = [0] * WARMUP + list(currents_ua)
    reads = [Read(ROW, code)] * len(levels)
    waves = folder / f"{name}.txt"
    text = read_deck(header, netlist, reads, waves, access=False, warmup=WARMUP, test=True, extra=current_source(levels),
                     window_ns=grid_window_ns(os.environ["SIGNOFF_PROCESS"], VDD, test=True))
    text = text.replace(f'.include "{ROOT}/netlist/sram16x8.spice"', f'.include "{top}"')
    text = text.replace("TRIM_OK VDD VSS sram16x8", "TRIM_OK BLT_PROBE VDD VSS sram16x8")
    simulate(folder, name, text)
    table = read_waves(waves, test=True)
    found = []
    for cycle, current in enumerate(levels[WARMUP:], start=WARMUP):
        read = cycle_test_read(table, VDD, cycle)
        passed = cycle_trim_ok(table, VDD, cycle)
        print(f"{name}_{current:+.2f}ua_split_mv = {read.split:.2f} reference_mv = {read.reference:.2f} trim_ok = {int(passed)}")
        found.append((current, read, passed))
    return found


def flip(found):
    """The last read low and the first read high, with TRIM_OK rising once with the split."""
    ordered = sorted(found, key=lambda item: item[1].split)
    results = [passed for _, _, passed in ordered]
    if True not in results or False not in results:
        raise ReadFailed(f"TRIM_OK does not flip over splits {ordered[0][1].split:.1f} to {ordered[-1][1].split:.1f} mV")
    first = results.index(True)
    if not all(results[first:]) or any(results[:first]):
        raise ReadFailed("TRIM_OK does not rise once with the split")
    return ordered[first - 1], ordered[first]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = header_at(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), vdd=VDD, temp=TEMP)
    netlist = os.environ["SIGNOFF_NETLIST"]

    _, _, passes = search_reads(folder, header, netlist, os.environ["SIGNOFF_PROCESS"])
    if None in passes:
        raise ReadFailed("a search read failed")
    first = next((code for code, passed in enumerate(passes) if passed), None)
    if first in (None, 0):
        raise ReadFailed(f"TRIM_OK is high from code {first}, so no code below it brackets the threshold"
                         if first == 0 else "TRIM_OK rises at no code")
    code = first - 1
    print(f"scan_code = {code}")
    low, high = flip(scan(folder, "coarse", header, netlist, code, COARSE_UA))
    step = (high[0] - low[0]) / STEPS
    fine = [low[0] + step * (k + 0.5) for k in range(STEPS)]
    low, high = flip(scan(folder, "fine", header, netlist, code, fine) + [low, high])
    print(f"threshold_mv = {(low[1].split + high[1].split) / 2:.2f}")
    print(f"reference_mv = {(low[1].reference + high[1].reference) / 2:.2f}")
    print(f"threshold_resolution_mv = {high[1].split - low[1].split:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
