// Input latches of sram16x8, transparent while CLK and HOLD are both low.
// The address is decoded during precharge, so the latch delay stays out of
// the access path. HOLD keeps the latches closed after CLK falls until the
// write has shut down. Only CS and WE are reset, so a reset in mid-access
// never moves the address under an open wordline. The data latches open only
// while CS and WE are both high, so a read leaves their gates still.
module sram_ctrl (
  input  logic       CLK,
  input  logic       HOLD,
  input  logic       RST_N,
  input  logic       CS,
  input  logic       WE,
  input  logic [3:0] A,
  input  logic [7:0] DIN,
  output logic       CS_Q,
  output logic       WE_Q,
  output logic [3:0] A_Q,
  output logic [7:0] DIN_Q
);

  logic open;

  assign open = !(CLK | HOLD);

  // control, with reset
  always_latch begin
    if (!RST_N) begin
      CS_Q = 1'b0;
      WE_Q = 1'b0;
    end else if (open) begin
      CS_Q = CS;
      WE_Q = WE;
    end
  end

  // address and data, never reset
  always_latch begin
    if (open)
      A_Q = A;
  end

  // The write select comes from the pins, which hold across the rising
  // edge, since CS_Q and WE_Q would add a latch delay to the opening.
  logic write_closed;
  logic write_open;

  assign write_closed = HOLD | !(CS & WE);

`ifdef SYNTHESIS
  // Place the NOR2 on CLK by hand. Left to ABC, the select went into one
  // nor4bb_1 whose four-high PMOS stack opened the data latches only 0.15 ns
  // before the edge at ss_cold, too late to pass a new DIN. A NOR2 also closes
  // them in one gate, as the other latches close.
  sky130_fd_sc_hd__nor2_2 write_gate (
    .A(CLK),
    .B(write_closed),
    .Y(write_open)
  );
`else
  assign write_open = !(CLK | write_closed);
`endif

  always_latch begin
    if (write_open)
      DIN_Q = DIN;
  end

endmodule
