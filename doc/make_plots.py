#!/usr/bin/env python3
"""Draws the datasheet's plots from the sweep and model runs at tt: doc/read_cycle.png and doc/trim_curve.png."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sram.waveform import read_wrdata  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from make_decks import TYPICAL_DIE_CODE  # noqa: E402


def read_cycle(folder, target):
    code = TYPICAL_DIE_CODE
    time, columns = read_wrdata(folder / f"code{code}.txt")
    # Leave out the settling under reset before the first edge
    shown = time >= 3e-9
    nanoseconds = time[shown] * 1e9
    columns = {name: values[shown] for name, values in columns.items()}
    panels = [
        [("v(clk)", "CLK"), ("v(xmem.wl15)", "WL15"), ("v(xmem.wl14)", "WL14"), ("v(xmem.rwl)", "RWL")],
        [("v(xmem.bl7)", "BL7"), ("v(xmem.blb7)", "BLB7")],
        [("v(xmem.rbl)", "RBL"), ("v(xmem.sae)", "SAE")],
        [("v(dout7)", "DOUT7"), ("v(dout6)", "DOUT6")],
    ]
    figure, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(6, 6.5))
    for axis, traces in zip(axes, panels):
        for name, label in traces:
            axis.plot(nanoseconds, columns[name], label=label)
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"Reads of rows 15 and 14 at tt, trim code {code} (extracted replica core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def by_code(folder):
    """Split and access at each code, from lines that start with split_codeN_mv and access_codeN_ns."""
    text = (folder / "command.log").read_text()
    splits = {int(code): float(value) for code, value in re.findall(r"(?m)^split_code(\d)_mv = (\S+)", text)}
    accesses = {int(code): float(value) for code, value in re.findall(r"(?m)^access_code(\d)_ns = (\S+)", text)}
    if sorted(splits) != list(range(8)) or sorted(accesses) != list(range(8)):
        raise SystemExit(f"{folder}: expected eight codes, found {sorted(splits)} and {sorted(accesses)}")
    return [splits[code] for code in range(8)], [accesses[code] for code in range(8)]


def trim_curve(sweep, model, target):
    splits, accesses = by_code(sweep)
    model_splits, model_accesses = by_code(model)
    codes = list(range(8))
    figure, left = plt.subplots(figsize=(6, 3.5))
    left.plot(codes, splits, "o-", color="tab:blue", label="split, transistors")
    left.plot(codes, model_splits, "o:", color="tab:cyan", label="split, model")
    left.set_xlabel("trim code")
    left.set_ylabel("split at SAE (mV)", color="tab:blue")
    right = left.twinx()
    right.plot(codes, accesses, "s--", color="tab:red", label="access, transistors")
    right.plot(codes, model_accesses, "s:", color="tab:orange", label="access, model")
    right.set_ylabel("access (ns)", color="tab:red")
    left.grid(alpha=0.3)
    handles = left.get_legend_handles_labels()[0] + right.get_legend_handles_labels()[0]
    left.legend(handles, [handle.get_label() for handle in handles], loc="upper left", fontsize=7)
    figure.suptitle("Split and access against trim code at tt (transistors with the extracted core, and the model)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    sweep, model = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    read_cycle(sweep, ROOT / "doc" / "read_cycle.png")
    trim_curve(sweep, model, ROOT / "doc" / "trim_curve.png")
