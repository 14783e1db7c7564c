"""Trim bench: the die's split and TRIM_OK at every code at 1.8 V and 27 C, its code, then a read of that die at the corner."""

import os
import pathlib
import sys

from readcycle import (ALL_ROWS, WIDE_GRID_WINDOW_NS, OffGrid, Read, ReadFailed, corner_reads, cycle_column_splits, cycle_test_read,
                       cycle_trim_ok, grid_window_ns, header_at, read_deck, read_waves, rows_read, simulate)

from sram.trim import CODES, TARGET_MV, Trim, TrimError, search_code, search_pin

SEARCH_VDD, SEARCH_TEMP = 1.8, 27
SEARCH_ROW = 15
# Read once at code 0 before the curve and leave that read out, because the first read
# from the preset start gives less split than later reads at one code (30 mV on the
# first cut and 4 mV on the retimed macro at tt, code 3).
WARMUP = 1
SEARCH_READS = (Read(SEARCH_ROW, CODES[0]),) * WARMUP + tuple(Read(SEARCH_ROW, code) for code in CODES)


def search_deck(header, netlist, waves, window_ns):
    return read_deck(header, netlist, SEARCH_READS, waves, access=False, warmup=WARMUP, test=True, window_ns=window_ns)


def read_search(folder, name, header, netlist, window_ns, wide=False):
    """(data splits by column in mV, test column read, TRIM_OK) or the failure at each code, from one deck in test mode.

    Raises OffGrid for a read that fell past the grid, unless the grid is already the wide one.
    """
    waves = folder / f"{name}.txt"
    simulate(folder, name, search_deck(header, netlist, waves, window_ns))
    table = read_waves(waves, test=True)
    found = []
    for cycle, read in enumerate(SEARCH_READS[WARMUP:], start=WARMUP):
        try:
            found.append((cycle_column_splits(table, SEARCH_VDD, cycle, read.row),
                          cycle_test_read(table, SEARCH_VDD, cycle), cycle_trim_ok(table, SEARCH_VDD, cycle)))
        except ReadFailed as error:
            if isinstance(error, OffGrid) and not wide:
                raise
            found.append(error)
    return found


def search_reads(folder, header, netlist, process):
    """Least data split in mV, test column read and TRIM_OK at each code, from one deck in test mode.

    A cycle that did not read gives None in all three.
    """
    try:
        found = read_search(folder, "search", header, netlist, grid_window_ns(process, SEARCH_VDD, test=True))
    except OffGrid as error:
        print(f"search: {error}; read again on the wide grid")
        found = read_search(folder, "search_wide", header, netlist, WIDE_GRID_WINDOW_NS, wide=True)
    splits, test_reads, passes = [], [], []
    for code, read in zip(CODES, found):
        if isinstance(read, ReadFailed):
            print(f"search read failed at code {code}: {read}")
            splits.append(None)
            test_reads.append(None)
            passes.append(None)
            continue
        columns, test, passed = read
        for column, split in enumerate(columns):
            print(f"search_split_code{code}_column{column}_mv = {split:.2f}")
        print(f"search_split_code{code}_mv = {min(columns):.2f}")
        print(f"search_test_split_code{code}_mv = {test.split:.2f}")
        print(f"search_reference_code{code}_mv = {test.reference:.2f}")
        print(f"search_trim_ok_code{code} = {int(passed)}")
        splits.append(min(columns))
        test_reads.append(test)
        passes.append(passed)
    return splits, test_reads, passes


def trim_die(folder, header, netlist, process):
    """The die's code from TRIM_OK at 1.8 V and 27 C, and its data splits by code.

    Raises TrimError for a die whose TRIM_OK falls again at a higher code.
    """
    splits, _, passes = search_reads(folder, header_at(header, vdd=SEARCH_VDD, temp=SEARCH_TEMP), netlist, process)
    print(f"target_mv = {TARGET_MV:.2f}")
    if None in passes:
        # A die that cannot be read at 1.8 V and 27 C is flagged and read at the top code.
        print("search_read_failed = 1")
        return Trim(CODES[-1], 1, ()), splits
    # The code from the split is printed beside the pin's for comparison only.
    try:
        by_split = search_code(splits)
        print(f"split_code = {by_split.code}")
        print(f"split_trim_failed = {by_split.trim_failed}")
    except TrimError as error:
        print(f"search on the split rejected: {error}")
    return search_pin(passes), splits


def corner_read(folder, header, netlist, vdd, temp, code, process, rows=None):
    """Split, access and sense timing of the die at the corner, in normal operation (TEST low).

    Without rows given, the rows are those that the corner calls for.
    """
    rows = rows or rows_read(process, vdd, temp)
    try:
        read = corner_reads(folder, "corner_read", header, netlist, vdd, code, process, rows)
    except ReadFailed as error:
        # No split or access is printed, so signoff reports both rows as not measured.
        print(f"corner read failed: {error}")
        print("read_failed = 1")
        return
    print("read_failed = 0")
    print(f"rows_read = {len(read.rows)}")
    print(f"split_mv = {read.split:.2f}")
    print(f"access_ns = {read.access:.4f}")
    # the terms of the first read, row 15, and the least window over every read
    first = read.timings[0]
    print(f"lead_ps = {first.lead:.1f}")
    print(f"replica_ps = {first.replica:.1f}")
    print(f"fixed_ps = {first.fixed:.1f}")
    print(f"window_ps = {first.window:.1f}")
    print(f"least_window_ps = {min(timing.window for timing in read.timings):.1f}")


def main():
    # The make target that records every cell of the ff_hot dies reads all rows at any corner.
    rows = ALL_ROWS if sys.argv[1:] == ["--all-rows"] else None
    if sys.argv[1:] not in ([], ["--all-rows"]):
        print(f"usage: {sys.argv[0]} [--all-rows]", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    process = os.environ["SIGNOFF_PROCESS"]

    # The search and the corner read share the netlist and the header's seed, so
    # they are one die. Only supply and temperature differ between them, and TEST,
    # which is high for the search only.
    try:
        result, _ = trim_die(folder, header, netlist, process)
    except TrimError as error:
        # A rejected die has no code, so nothing more is printed and the rows fail.
        print(f"search on TRIM_OK rejected: {error}")
        return 1
    print(f"code = {result.code}")
    print(f"trim_failed = {result.trim_failed}")
    corner_read(folder, header, netlist, vdd, temp, result.code, process, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
