"""Trim bench: per-die code search at 1.8 V and 27 C, then a read of that die at the corner."""

import os
import pathlib
import sys

from readcycle import deck, header_at, measure, simulate

from sram.trim import TARGET_MV, search_code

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

    result = search_code(split_at)
    waves = folder / "corner_read.txt"
    simulate(folder, "corner_read", deck(header, netlist, result.code, 2, waves))
    split, access = measure(waves, vdd, 2)
    print(f"target_mv = {TARGET_MV:.2f}")
    print(f"code = {result.code}")
    print(f"trim_failed = {result.trim_failed}")
    print(f"split_mv = {split:.2f}")
    print(f"access_ns = {access:.4f}")


if __name__ == "__main__":
    sys.exit(main())
