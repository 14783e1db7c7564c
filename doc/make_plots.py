#!/usr/bin/env python3
"""Draws the datasheet's plots from a sweep run folder: doc/read_cycle.png and doc/trim_curve.png."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sram.waveform import read_wrdata  # noqa: E402


def read_cycle(folder, target):
    time, columns = read_wrdata(folder / "code0.txt")
    # Leave out the settling under reset before the first edge
    shown = time >= 3e-9
    nanoseconds = time[shown] * 1e9
    columns = {name: values[shown] for name, values in columns.items()}
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 5))
    axes[0].plot(nanoseconds, columns["v(clk)"], label="CLK")
    axes[0].plot(nanoseconds, columns["v(xmem.sae)"], label="SAE")
    axes[1].plot(nanoseconds, columns["v(xmem.bl7)"], label="BL7")
    axes[1].plot(nanoseconds, columns["v(xmem.blb7)"], label="BLB7")
    axes[2].plot(nanoseconds, columns["v(dout7)"], label="DOUT7")
    axes[2].plot(nanoseconds, columns["v(dout6)"], label="DOUT6")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=8)
        axis.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    figure.suptitle("Reads of rows 15 and 14 at tt, trim code 0 (extracted replica core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


def trim_curve(folder, target):
    text = (folder / "command.log").read_text()
    splits = {int(code): float(value) for code, value in re.findall(r"split_code(\d)_mv = (\S+)", text)}
    accesses = {int(code): float(value) for code, value in re.findall(r"access_code(\d)_ns = (\S+)", text)}
    if len(splits) != 8 or len(accesses) != 8:
        raise SystemExit(f"{folder}: expected eight codes, found {sorted(splits)}")
    codes = sorted(splits)
    figure, left = plt.subplots(figsize=(6, 3.5))
    left.plot(codes, [splits[code] for code in codes], "o-", color="tab:blue")
    left.set_xlabel("trim code")
    left.set_ylabel("split at SAE (mV)", color="tab:blue")
    right = left.twinx()
    right.plot(codes, [accesses[code] for code in codes], "s--", color="tab:red")
    right.set_ylabel("access (ns)", color="tab:red")
    left.grid(alpha=0.3)
    figure.suptitle("Split and access against trim code at tt (extracted replica core)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    run = pathlib.Path(sys.argv[1])
    read_cycle(run, ROOT / "doc" / "read_cycle.png")
    trim_curve(run, ROOT / "doc" / "trim_curve.png")
