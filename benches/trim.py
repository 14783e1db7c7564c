"""Trim bench: the die's split at every code at 1.8 V and 27 C, its code, then a read of that die at the corner."""

import os
import pathlib
import sys

from readcycle import Read, ReadFailed, cycle_split, deck, header_at, measure, read_deck, read_waves, simulate

from sram.trim import CODES, TARGET_MV, Trim, TrimError, search_code

SEARCH_VDD, SEARCH_TEMP = 1.8, 27
SEARCH_ROW = 15
# Read once at code 0 before the curve and leave that read out, because the first read
# from the preset start gives less split than later reads at one code (30 mV on the
# first cut and 4 mV on the retimed macro at tt, code 3).
WARMUP = 1
SEARCH_READS = (Read(SEARCH_ROW, CODES[0]),) * WARMUP + tuple(Read(SEARCH_ROW, code) for code in CODES)


def search_deck(header, netlist, waves):
    return read_deck(header, netlist, SEARCH_READS, waves, access=False, warmup=WARMUP)


def search_curve(folder, header, netlist):
    """Split in mV at each code from one deck, None where a cycle did not read."""
    waves = folder / "search.txt"
    simulate(folder, "search", search_deck(header, netlist, waves))
    table = read_waves(waves)
    curve = []
    for cycle, read in enumerate(SEARCH_READS[WARMUP:], start=WARMUP):
        try:
            split = cycle_split(table, SEARCH_VDD, cycle, read.row)
        except ReadFailed as error:
            print(f"search read failed at code {read.code}: {error}")
            curve.append(None)
            continue
        print(f"search_split_code{read.code}_mv = {split:.2f}")
        curve.append(split)
    return curve


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The search and the corner read share the netlist and the header's seed, so
    # they are one die. Only supply and temperature differ between them.
    curve = search_curve(folder, header_at(header, vdd=SEARCH_VDD, temp=SEARCH_TEMP), netlist)
    print(f"target_mv = {TARGET_MV:.2f}")
    if None in curve:
        # A die that cannot be read at 1.8 V and 27 C is flagged and read at the top code.
        print("search_read_failed = 1")
        result = Trim(CODES[-1], 1, ())
    else:
        try:
            result = search_code(curve)
        except TrimError as error:
            # A rejected die has no code, so nothing more is printed and the rows fail.
            print(f"search rejected: {error}")
            return 1
    print(f"code = {result.code}")
    print(f"trim_failed = {result.trim_failed}")

    waves = folder / "corner_read.txt"
    simulate(folder, "corner_read", deck(header, netlist, result.code, 2, waves))
    try:
        split, access = measure(waves, vdd, 2)
    except ReadFailed as error:
        # No split or access is printed, so signoff reports both rows as not measured.
        print(f"corner read failed: {error}")
        print("read_failed = 1")
        return 0
    print("read_failed = 0")
    print(f"split_mv = {split:.2f}")
    print(f"access_ns = {access:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
