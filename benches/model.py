"""Model bench: the read path's blocks at the corner, the real-number model from them, and one transistor read."""

import os
import pathlib
import subprocess
import sys

from readcycle import (ACCESS_GRID_NS, ACCESS_GRID_PS, BITS, EDGE_NS, GRID_PS, GRID_WINDOW_NS, MAX_STEP_NS, PERIOD_NS,
                       RESET_NS, ROOT, ROWS, TRIM_STEP_NS, WIDE_ACCESS_GRID_NS, WIDE_GRID_WINDOW_NS, OffGrid, ReadFailed,
                       corner_reads, edge_ns, grid_window_ns, largest_step, simulate, stepped, stored, timepoint_grid)

from sram.model import (
    CODES,
    ModelError,
    bitline_line,
    error_pct,
    instance_lines,
    model_parameters,
    parameter_overrides,
    read_model_output,
    read_stages,
    wire_capacitances,
)
from sram.waveform import read_wrdata

TYPICAL_CODE = 3
# Columns 0 and 1 hold opposite values in each row, so DOUT rises in one and falls in the other.
FULL_COLUMNS = (0, 1)
STEP_NS = 0.2

# From the top level, the blocks of the read path and the loads on their outputs
TOP_INSTANCES = ["Xtiming", "Xpredecode_b", "Xrow12", "Xrow13", "Xrow14", "Xrow15", "Xreplica_row",
                 "Xreplica", "Xpredecode_dummy"] + [f"Xcolumn{c}" for c in FULL_COLUMNS]
TOP_WIRES = [f"Cwire_pb{k}" for k in range(4)] + ["Cwire_pd0", "Cwire_pre", "Cwire_column_pre", "Cwire_wden", "Cwire_sae"]
TOP_WIRES += [f"Cwire_dout{c}" for c in FULL_COLUMNS]
# Reads alternate between rows 15 and 14, which hold opposite words, so every DOUT bit switches.
READ_ROWS = tuple((15, 14)[n % 2] for n in range(len(CODES)))
PROBES = ["v(clk)", "v(hold)", "v(wl14)", "v(wl15)", "v(rwl)", "v(sae)"]
PROBES += [f"v({net}{c})" for c in FULL_COLUMNS for net in ("bl", "blb", "dout")]


def cell_lines(array_text):
    """Cells of the full columns, and the read rows' cells in the others, from the array level."""
    names = [f"Xcell_r{r}_c{c}" for c in FULL_COLUMNS for r in range(ROWS)]
    names += [f"Xcell_r{r}_c{c}" for c in range(BITS) if c not in FULL_COLUMNS for r in sorted(set(READ_ROWS))]
    return instance_lines(array_text, names)


def preset(row, column):
    return f"v(q_r{row}_c{column})={{{stored(row, column)}*vdd}} v(qb_r{row}_c{column})={{{1 - stored(row, column)}*vdd}}"


def path_deck(header, netlist, waves, window_ns=GRID_WINDOW_NS, access_ns=ACCESS_GRID_NS):
    """The read path at each code in turn: control, rows 14 and 15, the replica and two full columns."""
    top = (ROOT / "netlist/sram16x8.spice").read_text()
    array = (ROOT / "netlist/array.spice").read_text()
    top_wires, array_wires = wire_capacitances(top), wire_capacitances(array)
    wires = [f"Cwire_{side}{c}" for c in FULL_COLUMNS for side in ("bl", "blb")]
    wires += [f"Cwire_wl{r}" for r in range(12, ROWS)]
    missing = [name for name in TOP_WIRES if name not in top_wires] + [name for name in wires if name not in array_wires]
    if missing:
        raise ModelError(f"no wire load {', '.join(missing)} in the levels")
    loads = [c for c in range(BITS) if c not in FULL_COLUMNS]

    stop = edge_ns(len(CODES) - 1) + PERIOD_NS / 2
    lines = ["* sram16x8 read path at each trim code", header, f'.include "{netlist}"',
             f'.include "{ROOT}/netlist/column.spice"',
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
             f"Vclk CLK_SRC 0 pulse(0 {{vdd}} {edge_ns(0) - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
             f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
             "Rclk CLK_SRC CLK 100",
             f"Vrst RST_SRC 0 pwl(0 0 {RESET_NS:g}n 0 {RESET_NS + EDGE_NS:g}n {{vdd}})", "Rrst RST_SRC RST_N 1k",
             "* the input latches' outputs for a read of row 14 or 15, settled before the edge",
             "Vcs_q CS_Q 0 {vdd}", "Vwe_q WE_Q 0 0", "Va_q3 A_Q3 0 {vdd}", "Va_q2 A_Q2 0 {vdd}",
             "* predecoder A's outputs, changed while CLK is low",
             "Vpa0 PA0 0 0", "Vpa1 PA1 0 0",
             f"Vpa2 PA2 0 {stepped([int(row == 14) for row in READ_ROWS], PERIOD_NS / 2 + 0.5)}",
             f"Vpa3 PA3 0 {stepped([int(row == 15) for row in READ_ROWS], PERIOD_NS / 2 + 0.5)}"]
    lines += [f"Vdin{c} DIN_Q{c} 0 0" for c in FULL_COLUMNS]
    lines += ["* rows 0 to 11 stay off"] + [f"Vwl{r} WL{r} 0 0" for r in range(12)]
    lines += ["* the dummy wordline stays off on a read", "Vdwl DWL 0 0"]
    lines += ["* the other columns' bitlines held precharged; their cells, amplifiers and precharge load the wordlines, SAE and COLUMN_PRE_N"]
    lines += [f"Vbl{c} BL{c} 0 {{vdd}}\nVblb{c} BLB{c} 0 {{vdd}}" for c in loads]
    lines += [f"Xsense_load{c} BL{c} BLB{c} SAE OUT{c} OUTB{c} VDD VSS sense_amp" for c in loads]
    lines += [f"Xprecharge_load{c} BL{c} BLB{c} COLUMN_PRE_N VDD precharge" for c in loads]
    lines += instance_lines(top, TOP_INSTANCES)
    lines += [f"{name} {' '.join(top_wires[name])}" for name in TOP_WIRES]
    lines += cell_lines(array)
    lines += [f"{name} {' '.join(array_wires[name])}" for name in wires]
    lines += [f"Cload{c} DOUT{c} 0 10f" for c in FULL_COLUMNS]
    for k in range(3):
        lines.append(f"Vtrim{k} TRIM{k} 0 {stepped([(code >> k) & 1 for code in CODES], PERIOD_NS / 2 + TRIM_STEP_NS)}")
    ics = [preset(r, c) for c in FULL_COLUMNS for r in range(ROWS)]
    ics += [preset(r, c) for c in loads for r in sorted(set(READ_ROWS))]
    # the output latches start opposite to the first word read
    ics += [f"v(xcolumn{c}.xlatch.set)={{{1 - stored(READ_ROWS[0], c)}*vdd}} "
            f"v(xcolumn{c}.xlatch.reset)={{{stored(READ_ROWS[0], c)}*vdd}}" for c in FULL_COLUMNS]
    lines += [".ic " + line for line in ics]
    lines.append(timepoint_grid(range(len(CODES)), window_ns, access_ns))
    lines += [".control", f"save {' '.join(PROBES)}", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS:g}n {stop:g}n 0 {MAX_STEP_NS:g}n uic",
              f"wrdata {waves} {' '.join(PROBES)}", "rusage all", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_stages(waves, vdd):
    """Stage times of the read at each code."""
    time, columns = read_wrdata(waves, PROBES)
    stages = []
    for cycle, code in enumerate(CODES):
        row = READ_ROWS[cycle]
        named = {"v(clk)": columns["v(clk)"], "v(hold)": columns["v(hold)"], "v(wl)": columns[f"v(wl{row})"],
                 "v(rwl)": columns["v(rwl)"], "v(sae)": columns["v(sae)"]}
        for c in FULL_COLUMNS:
            for net in ("bl", "blb", "dout"):
                named[f"v({net}_{c})"] = columns[f"v({net}{c})"]
        start = (edge_ns(cycle) - 1.0) * 1e-9
        stop = (edge_ns(cycle) + PERIOD_NS / 2) * 1e-9
        stage = read_stages(time, named, vdd, code, start, stop, {c: stored(row, c) for c in FULL_COLUMNS})
        # The stage times are read only where the timepoint grids hold the step.
        if largest_step(time, stage.clk, stage.clk + stage.sense_enable) > GRID_PS * 1.001e-12:
            raise OffGrid(f"code {code}: sense enable fired {stage.sense_enable * 1e9:.3f} ns after the edge, "
                          f"outside the {GRID_PS} ps timepoint grid")
        if largest_step(time, stage.clk, stage.clk + stage.dout) > ACCESS_GRID_PS * 1.001e-12:
            raise OffGrid(f"code {code}: DOUT settled {stage.dout * 1e9:.3f} ns after the edge, "
                          f"outside the {ACCESS_GRID_PS} ps timepoint grid")
        stages.append(stage)
    return stages


MODEL_BENCH = """`timescale 1ns/1ps
module model_bench;
  logic clk = 1'b0, rst_n = 1'b0, cs = 1'b0, we = 1'b0, test = 1'b0;
  logic [3:0] a = 4'd0;
  logic [7:0] din = 8'd0;
  logic [2:0] trim = 3'd0;
  logic [7:0] dout;
  logic trim_ok;
  logic [7:0] expected;
  realtime clock_edge;

  sram16x8_model #(
{overrides}
  ) dut (.CLK(clk), .RST_N(rst_n), .CS(cs), .WE(we), .A(a), .DIN(din), .TRIM(trim), .TEST(test),
         .DOUT(dout), .TRIM_OK(trim_ok));

  always #5 clk = ~clk;

  task automatic cycle(input logic write, input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    cs = 1'b1; we = write; a = address; din = data;
    @(posedge clk);
    clock_edge = $realtime;
  endtask

  initial begin
    #2 rst_n = 1'b1;
    cycle(1'b1, 4'd15, 8'h55);
    cycle(1'b1, 4'd14, 8'haa);
    for (int code = 0; code < 8; code++) begin
      @(negedge clk);
      trim = code[2:0];
      expected = code % 2 ? 8'haa : 8'h55;
      cycle(1'b0, code % 2 ? 4'd14 : 4'd15, 8'h00);
      @(dout);
      $display("code %0d access %.4f split %.2f dout %.4f ok %0d", code, dut.access_ns, dut.split_mv,
               $realtime - clock_edge, dout === expected);
    end
    $finish;
  end
endmodule
"""


def run_model(folder, parameters):
    """The model in Icarus with the block figures, one read at each code."""
    bench = folder / "model_bench.sv"
    bench.write_text(MODEL_BENCH.format(overrides=parameter_overrides(parameters)))
    compiled = folder / "model_bench.vvp"
    sources = [str(ROOT / "rtl/sram16x8_model.sv"), str(ROOT / "rtl/sram_ctrl.sv")]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(bench)] + sources,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    (folder / "model_bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"vvp failed: {done.stderr.strip()}")
    return read_model_output(done.stdout)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block run of the read path at the eight codes
    waves = folder / "path.txt"
    process = os.environ["SIGNOFF_PROCESS"]
    simulate(folder, "path", path_deck(header, netlist, waves, grid_window_ns(process, vdd)))
    try:
        stages = path_stages(waves, vdd)
    except OffGrid as error:
        print(f"path: {error}; read again on the wide grids")
        waves = folder / "path_wide.txt"
        simulate(folder, "path_wide", path_deck(header, netlist, waves, WIDE_GRID_WINDOW_NS, WIDE_ACCESS_GRID_NS))
        stages = path_stages(waves, vdd)
    slope, start = bitline_line([stage.sense_enable for stage in stages], [stage.split for stage in stages])
    parameters = model_parameters(stages, slope, start)
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    for stage in stages:
        print(f"path_access_code{stage.code}_ns = {stage.dout * 1e9:.4f}")
        print(f"path_split_code{stage.code}_mv = {stage.split * 1e3:.2f}")

    # the model at the eight codes
    reads = run_model(folder, parameters)
    for code, (access, split, dout) in sorted(reads.items()):
        if abs(dout - access) > 2e-3:
            raise ModelError(f"the model's DOUT came {dout:.4f} ns after CLK, against its access of {access:.4f} ns")
        print(f"access_code{code}_ns = {access:.4f}")
        print(f"split_code{code}_mv = {split:.2f}")

    # one transistor read of the whole macro at the typical code
    try:
        split, access = corner_reads(folder, "macro_read", header, netlist, vdd, TYPICAL_CODE, process)[:2]
    except ReadFailed as error:
        print(f"transistor read failed: {error}")
        return 1
    model_access, model_split = reads[TYPICAL_CODE][:2]
    print(f"transistor_access_ns = {access:.4f}")
    print(f"transistor_split_mv = {split:.2f}")
    print(f"access_ns = {model_access:.4f}")
    print(f"split_mv = {model_split:.2f}")
    print(f"access_error_pct = {error_pct(model_access, access):.3f}")
    print(f"split_error_pct = {error_pct(model_split, split):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
