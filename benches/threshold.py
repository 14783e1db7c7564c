"""Threshold bench: the test column's split at sense enable where TRIM_OK flips, in the whole macro at 1.8 V and 27 C."""

import os
import pathlib
import sys

from readcycle import (EDGE_NS, PERIOD_NS, ROOT, TRIM_STEP_NS, Read, ReadFailed, cycle_test_split, cycle_trim_ok, edge_ns,
                       grid_window_ns, header_at, read_deck, read_waves, simulate)

VDD, TEMP = 1.8, 27
CODE = 3
ROW = 15
WARMUP = 1
# Bench current drawn from the test bitline in each read, in uA, about 9 mV of split a
# microampere at tt. A current moves the split smoothly, where a code moves it by 30 to 50 mV.
COARSE_UA = (-10, -3, 4, 11, 18, 25, 32, 39)
STEPS = 8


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
    """Bench current on BLT, stepped with the trim's timing while CLK is low."""
    points = [f"0 {currents_ua[0]}u"]
    for n in range(1, len(currents_ua)):
        change = edge_ns(n - 1) + PERIOD_NS / 2 + TRIM_STEP_NS
        points += [f"{change:g}n {currents_ua[n - 1]}u", f"{change + EDGE_NS:g}n {currents_ua[n]}u"]
    return "Iprobe BLT_PROBE 0 pwl(" + " ".join(points) + ")"


def scan(folder, name, header, netlist, currents_ua):
    """(current, test split in mV, TRIM_OK) for each current, from one deck."""
    top = exported_top(folder)
    levels = [currents_ua[0]] * WARMUP + list(currents_ua)
    reads = [Read(ROW, CODE)] * len(levels)
    waves = folder / f"{name}.txt"
    text = read_deck(header, netlist, reads, waves, access=False, warmup=WARMUP, test=True, extra=current_source(levels),
                     window_ns=grid_window_ns(os.environ["SIGNOFF_PROCESS"], VDD, test=True))
    text = text.replace(f'.include "{ROOT}/netlist/sram16x8.spice"', f'.include "{top}"')
    text = text.replace("TRIM_OK VDD VSS sram16x8", "TRIM_OK BLT_PROBE VDD VSS sram16x8")
    simulate(folder, name, text)
    table = read_waves(waves, test=True)
    found = []
    for cycle, current in enumerate(levels[WARMUP:], start=WARMUP):
        split = cycle_test_split(table, VDD, cycle)
        passed = cycle_trim_ok(table, VDD, cycle)
        print(f"{name}_{current:+.2f}ua_split_mv = {split:.2f} trim_ok = {int(passed)}")
        found.append((current, split, passed))
    return found


def flip(found):
    """The last read low and the first read high, with TRIM_OK rising once with the split."""
    ordered = sorted(found, key=lambda item: item[1])
    results = [passed for _, _, passed in ordered]
    if True not in results or False not in results:
        raise ReadFailed(f"TRIM_OK does not flip over splits {ordered[0][1]:.1f} to {ordered[-1][1]:.1f} mV")
    first = results.index(True)
    if not all(results[first:]) or any(results[:first]):
        raise ReadFailed("TRIM_OK does not rise once with the split")
    return ordered[first - 1], ordered[first]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = header_at(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), vdd=VDD, temp=TEMP)
    netlist = os.environ["SIGNOFF_NETLIST"]

    low, high = flip(scan(folder, "coarse", header, netlist, COARSE_UA))
    step = (high[0] - low[0]) / STEPS
    fine = [low[0] + step * (k + 0.5) for k in range(STEPS)]
    low, high = flip(scan(folder, "fine", header, netlist, fine) + [low, high])
    print(f"threshold_mv = {(low[1] + high[1]) / 2:.2f}")
    print(f"threshold_resolution_mv = {high[1] - low[1]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
