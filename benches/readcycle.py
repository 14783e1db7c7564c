"""Read cycles of the whole macro from preset storage nodes, and their split and access."""

import fcntl
import hashlib
import os
import pathlib
import re
import subprocess
import sys
from typing import NamedTuple

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from sram.measure import MeasureError, access_time, crossing, sense_split  # noqa: E402
from sram.waveform import read_wrdata  # noqa: E402

ROWS, BITS = 16, 8
FIRST_EDGE_NS = 4.0
RESET_NS = 1.0
PERIOD_NS = 10.0
EDGE_NS = 0.1
STEP_NS = 0.05
# Precharge and the rest of a cycle are quiet, and a largest step of 50 ps spent about
# 200 timepoints a cycle there. The grids below set the step where a figure is read.
MAX_STEP_NS = 0.5
GRID_PS = 10
# Start the grid at the edge, because one that started 0.25 ns later read 22 to 27 mV
# more split at tt. The grid ends at least 70 ps past the latest sense enable of each process
# on CI's dies, which fired at most 0.39 (ff), 0.44 (sf), 0.50 (tt) and 0.53 ns (ss) after
# the edge at 1.8 V and above, and up to 0.51 (ff), 0.60 (tt), 0.61 (sf), 0.62 (fs) and
# 0.74 ns (ss) below 1.8 V.
GRID_WINDOW_NS = 0.9
FULL_SUPPLY = 1.8
FULL_SUPPLY_GRID_WINDOW_NS = {"ff": 0.51, "tt": 0.6, "sf": 0.6, "fs": 0.61, "ss": 0.72}
LOW_SUPPLY_GRID_WINDOW_NS = {"ff": 0.58, "tt": 0.69, "sf": 0.7, "fs": 0.71, "ss": 0.85}
# In test mode the grid runs about 0.1 ns past sense enable, since the test amplifier
# resolves after it. Its hold rose at most 0.49 (ff), 0.58 (sf), 0.59 (tt), 0.60 (fs) and
# 0.72 ns (ss) after the edge on CI's dies. At a code whose test split sits on the threshold
# TRIM_OK followed the step there: with the grid 50 ps past sense enable the nominal ss die's
# TRIM_OK at code 3 came out low, and the die's code moved from 3 to 4.
TEST_GRID_WINDOW_NS = {"ff": 0.6, "tt": 0.65, "sf": 0.65, "fs": 0.66, "ss": 0.78}
# A coarser grid carries DOUT to its 10% point. With the largest step alone the access at
# ss_cold read 18 ps late against a 5 ps step, and 1.8 ps late with this grid.
ACCESS_GRID_PS = 50
ACCESS_GRID_NS = 1.7
# Every node but the presets starts at 0 V, and the first read depends on how the first
# nanosecond under reset is stepped. With the largest step alone there the first read's
# split at ff_hot came 1.25 mV low against a 5 ps step, and within 0.15 mV with this grid.
START_GRID_PS = 50
# A read whose sense enable or DOUT falls past these grids, as on a slow die or under a
# planted fault, is simulated again with the fine grid through 1.5 ns and the access grid
# through the specification's 4 ns, so that it is judged by its figure.
WIDE_GRID_WINDOW_NS = 1.5
WIDE_ACCESS_GRID_NS = 4.0
# TRIM steps this long after CLK falls, once precharge is on, so RBL and the trim
# plates settle for about 4 ns before the next edge.
TRIM_STEP_NS = 1.0
# TRIM_OK is strobed while CLK is still high. A TRIM step fires a sense-enable pulse in
# precharge, which set the test amplifier to a fail with its bitlines equal.
STROBE_NS = PERIOD_NS / 2 - 0.5
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Row 15 is the slowest address. Row 14 holds the other value in every column, so
# the two reads together take every DOUT bit to both rails.
READ_ROWS = (15, 14)
# The split is least at ff with 1.62 V and 105 C, and a trimmed tt die is held to the
# split there too, so a read at either covers every cell. Neighbouring rows hold opposite
# values, so each read flips every DOUT bit.
ALL_ROWS = tuple(range(ROWS - 1, -1, -1))
ALL_ROWS_AT = (("ff", 1.62, 105), ("tt", 1.62, 105))
PROBES = ["v(clk)", "v(xmem.sae)"] + [f"v(xmem.{side}{c})" for c in range(BITS) for side in ("bl", "blb")]
PROBES += [f"v(dout{c})" for c in range(BITS)]
TEST_PROBES = ["v(xmem.blt)", "v(xmem.blbt)", "v(trim_ok)", "v(xmem.xtest_column.xsense.hold)"]
# the replica path's nodes, for the window from the row wordline to sense enable
TIMING_PROBES = ["v(xmem.rwl)", "v(xmem.xreplica.rbl_trip)"]


class Read(NamedTuple):
    row: int
    code: int


def stored(row, column):
    return (row + column) % 2


class Timing(NamedTuple):
    """A read's terms in ps: RWL to the row wordline, RWL to the trip inverter's output,
    that output to SAE, and the window from the row wordline to SAE, all at 50%."""
    lead: float
    replica: float
    fixed: float
    window: float


class CornerRead(NamedTuple):
    split: float
    access: float
    timings: tuple
    rows: tuple


def rows_read(process, vdd, temp):
    """Rows that the corner read covers at the process, supply and temperature given."""
    for crossing_process, crossing_vdd, crossing_temp in ALL_ROWS_AT:
        if process == crossing_process and abs(vdd - crossing_vdd) < 1e-6 and abs(temp - crossing_temp) < 1e-6:
            return ALL_ROWS
    return READ_ROWS


def wordline_probes(rows):
    return [f"v(xmem.wl{row})" for row in sorted(set(rows))]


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


def grid_window_ns(process, vdd, test=False):
    """How long the fine grid runs after each edge, for a read on the process and supply given.

    Test mode is read at 1.8 V and 27 C only.
    """
    if test:
        windows = TEST_GRID_WINDOW_NS
    else:
        windows = FULL_SUPPLY_GRID_WINDOW_NS if vdd >= FULL_SUPPLY - 1e-6 else LOW_SUPPLY_GRID_WINDOW_NS
    try:
        return windows[process]
    except KeyError:
        raise RuntimeError(f"no grid window for process {process!r}") from None


def edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def timepoint_grid(cycles, window_ns=GRID_WINDOW_NS, access_ns=None):
    """A source whose corners force a timepoint every START_GRID_PS under reset, every GRID_PS
    through window_ns after the edges of the cycles given, and every ACCESS_GRID_PS after
    that until access_ns, if given."""
    times = list(range(START_GRID_PS, round(RESET_NS * 1000) + 1, START_GRID_PS))
    for n in cycles:
        edge_ps = round(edge_ns(n) * 1000)
        read = [edge_ps + k * GRID_PS for k in range(round(window_ns * 1000 / GRID_PS) + 1)]
        if access_ns:
            read += range(read[-1] + ACCESS_GRID_PS, edge_ps + round(access_ns * 1000) + 1, ACCESS_GRID_PS)
        times += read
    corners = [f"{time}p {k % 2}m" for k, time in enumerate(times)]
    rows = [" ".join(corners[k:k + 16]) for k in range(0, len(corners), 16)]
    return "Vgrid GRID 0 pwl(" + "\n+ ".join(rows) + ")"


def stepped(levels, after_edge_ns):
    """Source value holding levels[n] (0 or 1) in cycle n, changed after_edge_ns after the edge before."""
    if len(set(levels)) == 1:
        return f"{{{levels[0]}*vdd}}"
    points = [f"0 {{{levels[0]}*vdd}}"]
    for n in range(1, len(levels)):
        change = edge_ns(n - 1) + after_edge_ns
        points += [f"{change:g}n {{{levels[n - 1]}*vdd}}", f"{change + EDGE_NS:g}n {{{levels[n]}*vdd}}"]
    return "pwl(" + " ".join(points) + ")"


def read_deck(header_text, netlist, reads, waveforms, access=True, warmup=0, extra="", test=False, probes=(),
              window_ns=GRID_WINDOW_NS, access_ns=ACCESS_GRID_NS):
    """Deck reading one Read a cycle. Without access it stops once the last cycle has sensed.

    With test, the pin TEST is high and the test column and TRIM_OK are saved too, and
    probes are saved beside the rest.

    The first warmup reads only bring the macro from its preset start to the state
    of a running part, and get no timepoint grid, since nothing is measured in them.
    """
    last = edge_ns(len(reads) - 1)
    stop = last + (PERIOD_NS - 1.0 if access else PERIOD_NS / 2)
    lines = ["* sram16x8 read cycle", header_text,
             f'.include "{netlist}"',
             f'.include "{ROOT}/netlist/sram16x8.spice"',
             f'.include "{ROOT}/build/rtl/sram_ctrl.spice"',
             f'.include "{os.path.expandvars(KIT_CELLS)}"',
             "Xmem CLK RST_N CS WE A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0",
             "+ TRIM2 TRIM1 TRIM0 TEST DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 TRIM_OK VDD VSS sram16x8",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             f"Vclk CLK_SRC 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
             "Rclk CLK_SRC CLK 100",
             f"Vrst RST_SRC 0 pwl(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vdd}})", "Rrst RST_SRC RST_N 1k",
             "Vcs CS_SRC 0 {vdd}", "Rcs CS_SRC CS 1k",
             "Vwe WE_SRC 0 0", "Rwe WE_SRC WE 1k",
             f"Vtest TEST_SRC 0 {'{vdd}' if test else 0}", "Rtest TEST_SRC TEST 1k", "Cload_trim_ok TRIM_OK 0 10f"]
    # the address changes while CLK is high and the input latches are closed
    for k in range(4):
        lines.append(f"Va{k} A{k}_SRC 0 {stepped([(read.row >> k) & 1 for read in reads], 0.5)}")
        lines.append(f"Ra{k} A{k}_SRC A{k} 1k")
    for k in range(BITS):
        lines += [f"Vdin{k} DIN{k}_SRC 0 0", f"Rdin{k} DIN{k}_SRC DIN{k} 1k", f"Cload{k} DOUT{k} 0 10f"]
    for k in range(3):
        levels = [(read.code >> k) & 1 for read in reads]
        lines += [f"Vtrim{k} TRIM{k}_SRC 0 {stepped(levels, PERIOD_NS / 2 + TRIM_STEP_NS)}", f"Rtrim{k} TRIM{k}_SRC TRIM{k} 1k"]
    presets = [f"v(xmem.xarray.q_r{r}_c{c})={{{stored(r, c)}*vdd}} v(xmem.xarray.qb_r{r}_c{c})={{{1 - stored(r, c)}*vdd}}"
               for r in range(ROWS) for c in range(BITS)]
    # the output latches start opposite to the first row read
    presets += [f"v(xmem.xcolumn{c}.xlatch.set)={{{1 - stored(reads[0].row, c)}*vdd}} "
                f"v(xmem.xcolumn{c}.xlatch.reset)={{{stored(reads[0].row, c)}*vdd}}" for c in range(BITS)]
    lines += [".ic " + line for line in presets]
    # With the .tran step alone the solver crossed a bitline edge in one 47 ps step,
    # and the split read between the points came out 40 to 150 mV off.
    lines.append(timepoint_grid(range(warmup, len(reads)), window_ns, access_ns if access else None))
    probes = PROBES + (TEST_PROBES if test else []) + list(probes)
    # Start from the presets with every other node at 0 V (uic) and settle under reset
    # before the first edge. The operating point with the presets took from 1.5 to over
    # 25 minutes a die.
    lines += [extra, ".control", f"save {' '.join(probes)}", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS:g}n {stop:g}n 0 {MAX_STEP_NS:g}n uic",
              f"wrdata {waveforms} {' '.join(probes)}", "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(header_text, netlist, code, cycles, waveforms, extra="", probes=(), window_ns=GRID_WINDOW_NS,
         access_ns=ACCESS_GRID_NS, rows=READ_ROWS):
    """The first cycles of rows read at code, one a cycle, with the access of each if there are two or more."""
    reads = [Read(row, code) for row in rows[:cycles]]
    probes = list(dict.fromkeys(TIMING_PROBES + wordline_probes(rows[:cycles]) + list(probes)))
    return read_deck(header_text, netlist, reads, waveforms, access=cycles > 1, extra=extra, probes=probes,
                     window_ns=window_ns, access_ns=access_ns)


def deck_key(folder, text):
    """A digest of the deck with its run folder set aside, and of each file that it includes from that folder."""
    names = sorted({str(folder), str(pathlib.Path(folder).resolve())}, key=len, reverse=True)
    digest = hashlib.sha256()
    for line in text.splitlines():
        if not line.startswith("*"):
            for name in names:
                line = line.replace(name, "$RUN")
            digest.update(line.encode() + b"\n")
    for included in sorted(set(re.findall(r'(?mi)^\.(?:include|lib)\s+"?([^"\s]+)', text))):
        if any(included.startswith(name + os.sep) for name in names):
            digest.update(pathlib.Path(included).read_bytes())
    return digest.hexdigest()


def simulate(folder, name, text):
    """Runs the deck in the run folder, unless another run of the bench has simulated the same deck.

    The runs of a bench share their parent folder, which signoff empties at the start of
    each sign-off run. A die is searched at 1.8 V and 27 C whatever the corner's supply
    and temperature, so a row taken at another supply and temperature repeats the
    search of its corner's die. The first run to reach a deck simulates it and the others
    copy its waveforms, which they wait for.
    """
    key = deck_key(folder, text)
    folder = pathlib.Path(folder).resolve()
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder.parent / f".deck_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = folder.parent / f".deck_{key}.run"
        if record.exists():
            earlier = pathlib.Path(record.read_text())
            for output in re.findall(r"(?m)^wrdata (\S+)", text):
                relative = pathlib.Path(output).resolve().relative_to(folder)
                (folder / relative).write_bytes((earlier.parent / relative).read_bytes())
            (folder / f"{name}.log").write_text(f"Not simulated: the same deck ran as {earlier}, "
                                                 "and its waveforms are copied here.\n")
            return
        _run_ngspice(folder, name, path)
        record.write_text(str(path))


def _run_ngspice(folder, name, path):
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|error:)|.*Timestep too small", line)]
    if done.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {path}: {failed[:2] or done.returncode}")


class ReadFailed(Exception):
    """The circuit did not complete a read: sense enable never fired, or a DOUT bit never settled."""


class OffGrid(ReadFailed):
    """Sense enable or DOUT fell where the timepoint grids did not hold the step."""


def read_waves(waveforms, test=False):
    return read_wrdata(waveforms, PROBES + (TEST_PROBES if test else []))


def _window(waves, cycle):
    """The waveforms and the cycle's bounds, 1 ns before its edge and 1 ns before the next."""
    time, columns = waves
    start, stop = (edge_ns(cycle) - 1.0) * 1e-9, (edge_ns(cycle + 1) - 1.0) * 1e-9
    if time[-1] < start:
        raise ReadFailed(f"cycle {cycle + 1}: the waveform ends at {time[-1]:g} s, before the cycle")
    return time, columns, start, min(stop, time[-1])


def largest_step(time, start, stop):
    """Largest timestep from the first sample after start to the first at or after stop."""
    first, last = np.searchsorted(time, start, side="right"), np.searchsorted(time, stop)
    return float(np.diff(time[first:last + 1]).max(initial=0.0))


def _cycle_split(waves, vdd, cycle, pairs):
    """Least split in mV over pairs {name: (bl, blb, stored)} when SAE rises through vdd/2 in the cycle."""
    time, columns, start, stop = _window(waves, cycle)
    bitlines = {name: (columns[bl], columns[blb], value) for name, (bl, blb, value) in pairs.items()}
    try:
        split = sense_split(time, columns["v(xmem.sae)"], bitlines, vdd, start=start)
    except MeasureError as error:
        raise ReadFailed(f"cycle {cycle + 1}: {error}") from None
    # A later cycle's sense enable must not stand in for one that never fired.
    if split.time > stop:
        raise ReadFailed(f"cycle {cycle + 1}: sense enable did not rise before {stop:g} s")
    # One picosecond of the race is worth up to 8 mV, so the split is read only on the grid.
    edge = edge_ns(cycle) * 1e-9
    if largest_step(time, edge, split.time) > GRID_PS * 1.001e-12:
        raise OffGrid(f"cycle {cycle + 1}: sense enable fired {(split.time - edge) * 1e9:.3f} ns after the edge, "
                      f"outside the {GRID_PS} ps timepoint grid")
    return split.split * 1e3


def cycle_split(waves, vdd, cycle, row):
    """Least split in mV over the columns when SAE rises through vdd/2 in the cycle."""
    return _cycle_split(waves, vdd, cycle, {f"column {c}": (f"v(xmem.bl{c})", f"v(xmem.blb{c})", stored(row, c))
                                            for c in range(BITS)})


def cycle_column_splits(waves, vdd, cycle, row):
    """Split in mV of each column, in column order, when SAE rises through vdd/2 in the cycle."""
    return [_cycle_split(waves, vdd, cycle, {f"column {c}": (f"v(xmem.bl{c})", f"v(xmem.blb{c})", stored(row, c))})
            for c in range(BITS)]


class TestRead(NamedTuple):
    """The test column when its amplifier holds its inputs, in mV: BLT's fall from its level
    before the test wordline rose, and the reference step on BLBT. TRIM_OK is high when the
    split beats the reference."""
    split: float
    reference: float


def cycle_test_read(waves, vdd, cycle):
    """The test column's split and reference step when the test amplifier's hold rises through
    vdd/2 in the cycle, after SAE has fired.

    BLT and BLBT carry like loads and see the same kicks, so V(BLT) - V(BLBT) is 0 through
    precharge, the step once the reference is shared, and falls once the test wordline rises.
    Its greatest value from the edge to the hold is the step, and the split is the step plus
    V(BLBT) - V(BLT) at the hold.
    """
    # sense enable fired in the cycle and on the grid
    _cycle_split(waves, vdd, cycle, {"test column": ("v(xmem.blt)", "v(xmem.blbt)", 0)})
    time, columns, start, stop = _window(waves, cycle)
    try:
        hold = crossing(time, columns["v(xmem.xtest_column.xsense.hold)"], vdd / 2, "rise", start)
    except MeasureError as error:
        raise ReadFailed(f"cycle {cycle + 1}: {error}") from None
    if hold > stop:
        raise ReadFailed(f"cycle {cycle + 1}: the test amplifier's hold did not rise before {stop:g} s")
    edge = edge_ns(cycle) * 1e-9
    if largest_step(time, edge, hold) > GRID_PS * 1.001e-12:
        raise OffGrid(f"cycle {cycle + 1}: the test amplifier held {(hold - edge) * 1e9:.3f} ns after the edge, "
                      f"outside the {GRID_PS} ps timepoint grid")
    difference = columns["v(xmem.blt)"] - columns["v(xmem.blbt)"]
    window = (time >= edge) & (time <= hold)
    step = 1e3 * float(np.max(difference[window], initial=0.0))
    return TestRead(step - 1e3 * float(np.interp(hold, time, difference)), step)


def cycle_trim_ok(waves, vdd, cycle):
    """TRIM_OK at the tester's strobe in the cycle, True or False; a level between the rails fails."""
    time, columns, _, _ = _window(waves, cycle)
    strobe = (edge_ns(cycle) + STROBE_NS) * 1e-9
    if time[-1] < strobe:
        raise ReadFailed(f"cycle {cycle + 1}: the waveform ends at {time[-1]:g} s, before the strobe")
    level = float(np.interp(strobe, time, columns["v(trim_ok)"]))
    if abs(level) <= 0.1 * vdd:
        return False
    if abs(level - vdd) <= 0.1 * vdd:
        return True
    raise ReadFailed(f"cycle {cycle + 1}: TRIM_OK is {level:.3f} V at {strobe:g} s, not within 10% of a rail")


def cycle_access(waves, vdd, cycle, row):
    """Access in ns from CLK rising to the last DOUT bit settled, within the cycle."""
    time, columns, start, stop = _window(waves, cycle)
    bits = {f"DOUT{c}": (columns[f"v(dout{c})"], stored(row, c)) for c in range(BITS)}
    try:
        found = access_time(time, columns["v(clk)"], bits, vdd, start=start, stop=stop)
    except MeasureError as error:
        raise ReadFailed(f"cycle {cycle + 1}: {error}") from None
    settled = found.clock_time + found.access
    if largest_step(time, found.clock_time, settled) > ACCESS_GRID_PS * 1.001e-12:
        raise OffGrid(f"cycle {cycle + 1}: {found.bit} settled {found.access * 1e9:.3f} ns after the edge, "
                      f"outside the {ACCESS_GRID_PS} ps timepoint grid")
    return found.access * 1e9


def cycle_timing(waves, vdd, cycle, row):
    """Timing of the replica path against row's wordline in the cycle."""
    time, columns, start, stop = _window(waves, cycle)
    try:
        rwl = crossing(time, columns["v(xmem.rwl)"], vdd / 2, "rise", start)
        wordline = crossing(time, columns[f"v(xmem.wl{row})"], vdd / 2, "rise", start)
        trip = crossing(time, columns["v(xmem.xreplica.rbl_trip)"], vdd / 2, "rise", rwl)
        sense = crossing(time, columns["v(xmem.sae)"], vdd / 2, "rise", start)
    except MeasureError as error:
        raise ReadFailed(f"cycle {cycle + 1}: {error}") from None
    if max(rwl, wordline, trip, sense) > stop:
        raise ReadFailed(f"cycle {cycle + 1}: the replica path did not fire before {stop:g} s")
    return Timing(*(1e12 * value for value in (wordline - rwl, trip - rwl, sense - trip, sense - wordline)))


def measure(waveforms, vdd, cycles, rows=READ_ROWS):
    """(least split in mV, greatest access in ns) over the cycles of deck()."""
    waves = read_waves(waveforms)
    splits = [cycle_split(waves, vdd, n, rows[n]) for n in range(cycles)]
    accesses = [cycle_access(waves, vdd, n, rows[n]) for n in range(cycles)] if cycles > 1 else []
    return min(splits), max(accesses, default=float("nan"))


def measure_timing(waveforms, vdd, cycles, rows=READ_ROWS):
    """Timing of each of the cycles of deck()."""
    waves = read_wrdata(waveforms, PROBES + TIMING_PROBES + wordline_probes(rows[:cycles]))
    return tuple(cycle_timing(waves, vdd, n, rows[n]) for n in range(cycles))


def grid_reads(folder, name, header_text, netlist, vdd, code, process, rows=READ_ROWS):
    """(waveforms, least split in mV, greatest access in ns or nan for one row) of rows read at code with
    TEST low, read again on the wide grids if a figure fell past the corner's."""
    waves = pathlib.Path(folder) / f"{name}.txt"
    simulate(folder, name, deck(header_text, netlist, code, len(rows), waves, window_ns=grid_window_ns(process, vdd),
                                rows=rows))
    try:
        split, access = measure(waves, vdd, len(rows), rows)
    except OffGrid as error:
        print(f"{name}: {error}; read again on the wide grids")
        waves = pathlib.Path(folder) / f"{name}_wide.txt"
        simulate(folder, f"{name}_wide", deck(header_text, netlist, code, len(rows), waves,
                                              window_ns=WIDE_GRID_WINDOW_NS, access_ns=WIDE_ACCESS_GRID_NS, rows=rows))
        split, access = measure(waves, vdd, len(rows), rows)
    return waves, split, access


def corner_reads(folder, name, header_text, netlist, vdd, code, process, rows=READ_ROWS):
    """Least split in mV, greatest access in ns and the timing of each read, of rows read at code with TEST low."""
    waves, split, access = grid_reads(folder, name, header_text, netlist, vdd, code, process, rows)
    return CornerRead(split, access, measure_timing(waves, vdd, len(rows), rows), tuple(rows))
