"""Ratio bench: split at one fixed trim code at the corner, over its value at tt and at the trim's 1.8 V and 27 C."""

import os
import pathlib
import sys

from readcycle import READ_ROWS, grid_reads, header_at

FIXED_CODE = 3
SEARCH_VDD, SEARCH_TEMP = 1.8, 27
# row 15 alone, the slowest address
ROWS = READ_ROWS[:1]
TYPICAL_HEADER = """.lib "{root}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.option seed=1
.temp 27
.param vdd=1.8
"""


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The reference loads the kit's typical section itself, since the header is the corner's.
    typical = TYPICAL_HEADER.format(root=os.environ["PDK_ROOT"])
    _, reference, _ = grid_reads(folder, "typical", typical, netlist, SEARCH_VDD, FIXED_CODE, "tt", ROWS)
    process = os.environ["SIGNOFF_PROCESS"]
    _, split, _ = grid_reads(folder, "corner", header, netlist, vdd, FIXED_CODE, process, ROWS)
    print(f"split_typical_mv = {reference:.2f}")
    print(f"split_fixed_code_mv = {split:.2f}")
    print(f"split_ratio = {split / reference:.4f}")

    # A die is trimmed at its own process, so the trim target follows the ratio over
    # supply and temperature alone, against the same die read at 1.8 V and 27 C.
    temp = float(os.environ["SIGNOFF_TEMP"])
    if (vdd, temp) == (SEARCH_VDD, SEARCH_TEMP):
        search = split
    else:
        search_header = header_at(header, vdd=SEARCH_VDD, temp=SEARCH_TEMP)
        _, search, _ = grid_reads(folder, "search", search_header, netlist, SEARCH_VDD, FIXED_CODE, process, ROWS)
    print(f"split_search_mv = {search:.2f}")
    print(f"split_ratio_supply_temp = {split / search:.4f}")


if __name__ == "__main__":
    sys.exit(main())
