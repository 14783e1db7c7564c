// Input latches of sram16x8, transparent while CLK and HOLD are both low.
// The address is decoded during precharge, so the latch delay stays out of
// the access path. HOLD keeps the latches closed after CLK falls until the
// write has shut down. Only CS and WE are reset, so a reset in mid-access
// never moves the address under an open wordline.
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
    if (open) begin
      A_Q   = A;
      DIN_Q = DIN;
    end
  end

endmodule
