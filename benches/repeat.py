"""Repeat bench: the trim bench's die, then its 1.8 V and 27 C read repeated at the chosen code after the corner read."""

import os
import pathlib
import sys

from readcycle import Read, cycle_split, grid_window_ns, header_at, read_deck, read_waves, simulate
from trim import SEARCH_ROW, SEARCH_TEMP, SEARCH_VDD, WARMUP, corner_read, trim_die

from sram.trim import CODES

TOLERANCE_MV = 1.0


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    process = os.environ["SIGNOFF_PROCESS"]
    result, splits = trim_die(folder, header, netlist, process)
    print(f"code = {result.code}")
    corner_read(folder, header, netlist, vdd, temp, result.code, process)

    # The repeat reads as the search did, in test mode after one warm-up read at code 0.
    reads = (Read(SEARCH_ROW, CODES[0]),) * WARMUP + (Read(SEARCH_ROW, result.code),)
    waves = folder / "repeat.txt"
    search_header = header_at(header, vdd=SEARCH_VDD, temp=SEARCH_TEMP)
    simulate(folder, "repeat", read_deck(search_header, netlist, reads, waves, access=False, warmup=WARMUP, test=True,
                                         window_ns=grid_window_ns(process, SEARCH_VDD, test=True)))
    repeat = cycle_split(read_waves(waves, test=True), SEARCH_VDD, WARMUP, SEARCH_ROW)
    difference = repeat - splits[result.code]
    print(f"search_split_mv = {splits[result.code]:.2f}")
    print(f"repeat_split_mv = {repeat:.2f}")
    print(f"repeat_difference_mv = {difference:.2f}")
    print(f"repeat_within_tolerance = {int(abs(difference) <= TOLERANCE_MV)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
