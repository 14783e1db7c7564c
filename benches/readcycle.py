"""One or two read cycles of the whole macro from preset storage nodes, and their split and access."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sram.measure import MeasureError, access_time, sense_split  # noqa: E402
from sram.waveform import read_wrdata  # noqa: E402

ROWS, BITS = 16, 8
FIRST_EDGE_NS = 4.0
RESET_NS = 1.0
PERIOD_NS = 10.0
EDGE_NS = 0.1
STEP_NS = 0.05
GRID_PS = 10
GRID_WINDOW_NS = 2.0
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Row 15 is the slowest address. Row 14 holds the other value in every column, so
# the two reads together take every DOUT bit to both rails.
READ_ROWS = (15, 14)


def stored(row, column):
    return (row + column) % 2


def header_at(header_text, vdd=None, temp=None):
    """The corner's header with supply and temperature replaced, and nothing else."""
    text = header_text
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
        if count != 1:
            raise RuntimeError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
        if count != 1:
            raise RuntimeError("the header has no single .param vdd line")
    return text


def timepoint_grid(cycles):
    """A source whose corners force a timepoint every GRID_PS through each read."""
    corners = []
    for n in range(cycles):
        edge_ps = round((FIRST_EDGE_NS + n * PERIOD_NS) * 1000)
        for k in range(round(GRID_WINDOW_NS * 1000 / GRID_PS) + 1):
            corners.append(f"{edge_ps + k * GRID_PS}p {k % 2}m")
    rows = [" ".join(corners[k:k + 16]) for k in range(0, len(corners), 16)]
    return "Vgrid GRID 0 pwl(" + "\n+ ".join(rows) + ")"


def deck(header_text, netlist, code, cycles, waveforms, extra=""):
    stop = FIRST_EDGE_NS + (cycles - 1) * PERIOD_NS + PERIOD_NS * 0.5 if cycles == 1 else FIRST_EDGE_NS + cycles * PERIOD_NS - 1.0
    lines = ["* sram16x8 read cycle", header_text,
             f'.include "{netlist}"',
             f'.include "{ROOT}/netlist/sram16x8.spice"',
             f'.include "{ROOT}/build/rtl/sram_ctrl.spice"',
             f'.include "{os.path.expandvars(KIT_CELLS)}"',
             f".param trim_code={code}",
             "Xmem CLK RST_N CS WE A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0",
             "+ TRIM2 TRIM1 TRIM0 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD VSS sram16x8",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             f"Vclk CLK_SRC 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
             "Rclk CLK_SRC CLK 100",
             f"Vrst RST_SRC 0 pwl(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vdd}})", "Rrst RST_SRC RST_N 1k",
             "Vcs CS_SRC 0 {vdd}", "Rcs CS_SRC CS 1k",
             "Vwe WE_SRC 0 0", "Rwe WE_SRC WE 1k"]
    change = FIRST_EDGE_NS + 0.5
    for k in range(4):
        first, second = (READ_ROWS[0] >> k) & 1, (READ_ROWS[1] >> k) & 1
        lines.append(f"Va{k} A{k}_SRC 0 pwl(0 {{{first}*vdd}} {change:g}n {{{first}*vdd}} {change + EDGE_NS:g}n {{{second}*vdd}})")
        lines.append(f"Ra{k} A{k}_SRC A{k} 1k")
    for k in range(BITS):
        lines += [f"Vdin{k} DIN{k}_SRC 0 0", f"Rdin{k} DIN{k}_SRC DIN{k} 1k", f"Cload{k} DOUT{k} 0 10f"]
    for k in range(3):
        bit = (code >> k) & 1
        lines += [f"Vtrim{k} TRIM{k}_SRC 0 {{{bit}*vdd}}", f"Rtrim{k} TRIM{k}_SRC TRIM{k} 1k"]
    presets = [f"v(xmem.xarray.q_r{r}_c{c})={{{stored(r, c)}*vdd}} v(xmem.xarray.qb_r{r}_c{c})={{{1 - stored(r, c)}*vdd}}"
               for r in range(ROWS) for c in range(BITS)]
    # the output latches start opposite to the first row read
    presets += [f"v(xmem.xcolumn{c}.xlatch.set)={{{1 - stored(READ_ROWS[0], c)}*vdd}} "
                f"v(xmem.xcolumn{c}.xlatch.reset)={{{stored(READ_ROWS[0], c)}*vdd}}" for c in range(BITS)]
    lines += [".ic " + line for line in presets]
    # With the .tran step alone the solver crossed a bitline edge in one 47 ps step,
    # and the split read between the points came out 40 to 150 mV off.
    lines.append(timepoint_grid(cycles))
    probes = ["v(clk)", "v(xmem.sae)"] + [f"v(xmem.bl{c}) v(xmem.blb{c})" for c in range(BITS)] + [f"v(dout{c})" for c in range(BITS)]
    # Start from the presets with every other node at 0 V (uic) and settle under reset
    # before the first edge. The operating point with the presets took from 1.5 to over
    # 25 minutes a die.
    lines += [extra, ".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP_NS:g}n {stop:g}n uic",
              f"wrdata {waveforms} {' '.join(probes)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    folder = pathlib.Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|error:)|.*Timestep too small", line)]
    if done.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {path}: {failed[:2] or done.returncode}")


class ReadFailed(Exception):
    """The circuit did not complete a read: sense enable never fired, or a DOUT bit never settled."""


def measure(waveforms, vdd, cycles):
    """(least split in mV, greatest access in ns) over the cycles read."""
    try:
        return _measure(waveforms, vdd, cycles)
    except MeasureError as error:
        raise ReadFailed(str(error)) from None


def _measure(waveforms, vdd, cycles):
    names = ["v(clk)", "v(xmem.sae)"] + [f"v(xmem.{side}{c})" for c in range(BITS) for side in ("bl", "blb")]
    names += [f"v(dout{c})" for c in range(BITS)]
    time, columns = read_wrdata(waveforms, names)
    splits, accesses = [], []
    for n in range(cycles):
        row, edge = READ_ROWS[n], (FIRST_EDGE_NS + n * PERIOD_NS - 1.0) * 1e-9
        stop = (FIRST_EDGE_NS + (n + 1) * PERIOD_NS - 1.0) * 1e-9
        bitlines = {f"column {c}": (columns[f"v(xmem.bl{c})"], columns[f"v(xmem.blb{c})"], stored(row, c)) for c in range(BITS)}
        splits.append(sense_split(time, columns["v(xmem.sae)"], bitlines, vdd, start=edge).split * 1e3)
        if n or cycles > 1:
            bits = {f"DOUT{c}": (columns[f"v(dout{c})"], stored(row, c)) for c in range(BITS)}
            accesses.append(access_time(time, columns["v(clk)"], bits, vdd, start=edge, stop=min(stop, time[-1])).access * 1e9)
    return min(splits), max(accesses, default=float("nan"))
