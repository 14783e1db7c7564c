"""Split and access against trim code at the corner, for the datasheet; no row reads it."""

import os
import pathlib
import sys

from readcycle import deck, grid_window_ns, measure, simulate

from sram.trim import CODES

# the datasheet's read waveform
WAVEFORM_PROBES = ("v(xmem.wl15)", "v(xmem.wl14)", "v(xmem.rwl)", "v(xmem.rbl)")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    for code in CODES:
        waves = folder / f"code{code}.txt"
        window = grid_window_ns(os.environ["SIGNOFF_PROCESS"], vdd)
        simulate(folder, f"code{code}", deck(header, netlist, code, 2, waves, probes=WAVEFORM_PROBES, window_ns=window))
        split, access = measure(waves, vdd, 2)
        print(f"split_code{code}_mv = {split:.2f}")
        print(f"access_code{code}_ns = {access:.4f}")


if __name__ == "__main__":
    sys.exit(main())
