"""Trim bench: per-die code search at 1.8 V and 27 C, then a read of that die at the corner."""

import os
import pathlib
import sys

from readcycle import ReadFailed, deck, header_at, measure, simulate

from sram.trim import CODES, TARGET_MV, Trim, search_code

SEARCH_VDD, SEARCH_TEMP = 1.8, 27


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The search and the corner read share the netlist and the header's seed, so
    # they are one die. Only supply and temperature differ between them.
    search_header = header_at(header, vdd=SEARCH_VDD, temp=SEARCH_TEMP)

    def split_at(code):
        waves = folder / f"search_code{code}.txt"
        simulate(folder, f"search_code{code}", deck(search_header, netlist, code, 1, waves))
        split, _ = measure(waves, SEARCH_VDD, 1)
        print(f"search_split_code{code}_mv = {split:.2f}")
        return split

    print(f"target_mv = {TARGET_MV:.2f}")
    try:
        result = search_code(split_at)
    except ReadFailed as error:
        # A die that cannot be read at 1.8 V and 27 C is flagged and read at the top code.
        print(f"search read failed: {error}")
        print("search_read_failed = 1")
        result = Trim(CODES[-1], 1, ())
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
