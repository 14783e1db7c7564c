`timescale 1ns/1ps

// Reset test of sram_ctrl and the model: no unknown output after reset
module reset_tb;

  localparam real PERIOD = 10.0;
  localparam real SETUP = 1.0;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       CS = 1'bx;
  logic       WE = 1'bx;
  logic [3:0] A = 'x;
  logic [7:0] DIN = 'x;
  logic [2:0] TRIM = 3'd3;
  logic       TEST = 1'b1;
  wire  [7:0] DOUT;
  wire        TRIM_OK;

  sram16x8_model dut (
    .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .DIN(DIN),
    .TRIM(TRIM), .TEST(TEST), .DOUT(DOUT), .TRIM_OK(TRIM_OK)
  );

  wire       cs_q = dut.latches.CS_Q;
  wire       we_q = dut.latches.WE_Q;
  wire [3:0] a_q = dut.latches.A_Q;
  wire [7:0] din_q = dut.latches.DIN_Q;

  // first rising edge at PERIOD / 2
  always #(PERIOD / 2) CLK = ~CLK;

  // Every output is checked from the time it must be known until the end.
  // CS_Q and WE_Q from 0.1 ns after reset falls at time 0, since reset clears
  // them itself. A_Q and DIN_Q, which reset leaves alone, once reset has been
  // released with known inputs and one whole low phase of CLK has passed. The
  // data latches open only for a write, so that phase is the first write's.
  // DOUT and TRIM_OK power up unknown, as the silicon's output latches do, so
  // from the falling edge of the first read, which reads a word just written.
  // TEST is held high so that every read sets TRIM_OK.
  // Outputs in order: CS_Q, WE_Q, A_Q[3:0], DIN_Q[7:0], DOUT[7:0], TRIM_OK.
  localparam int OUTPUTS = 23;
  bit check_control = 0;
  bit check_latched = 0;
  bit check_read = 0;
  bit unknown [OUTPUTS];
  int samples = 0;

  function automatic string name_of(input int bit_index);
    if (bit_index == 22) return "CS_Q";
    if (bit_index == 21) return "WE_Q";
    if (bit_index >= 17) return $sformatf("A_Q[%0d]", bit_index - 17);
    if (bit_index >= 9) return $sformatf("DIN_Q[%0d]", bit_index - 9);
    if (bit_index >= 1) return $sformatf("DOUT[%0d]", bit_index - 1);
    return "TRIM_OK";
  endfunction

  function automatic logic [OUTPUTS - 1:0] outputs();
    return {cs_q, we_q, a_q, din_q, DOUT, TRIM_OK};
  endfunction

  function automatic logic [OUTPUTS - 1:0] checked();
    return {{2{check_control}}, {12{check_latched}}, {9{check_read}}};
  endfunction

  task automatic sample();
    logic [OUTPUTS - 1:0] value, mask;
    value = outputs();
    mask = checked();
    if (mask == '0) return;
    samples++;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
      if (mask[bit_index] && $isunknown(value[bit_index]) && !unknown[bit_index]) begin
        unknown[bit_index] = 1;
        $display("%s unknown at %0.3f ns", name_of(bit_index), $realtime);
      end
    end
  endtask

  // every change, and every 0.1 ns
  always @(cs_q or we_q or a_q or din_q or DOUT or TRIM_OK or check_control or check_latched or check_read)
    sample();
  always #0.1 sample();

  // one access, held from its setup edge to the next
  task automatic access(input logic cs, input logic we, input logic [3:0] a, input logic [7:0] d);
    CS = cs;
    WE = we;
    A = a;
    DIN = d;
    #PERIOD;
  endtask

  initial begin
    #0.1 check_control = 1;

    // reset through two rising edges with unknown inputs, then released at
    // the setup edge of the third, with known inputs from then on
    #(PERIOD / 2 - SETUP - 0.1 + 2 * PERIOD);
    RST_N = 1'b1;
    access(0, 0, 4'd0, 8'h00);
    // the whole low phase of the write has passed at its rising edge
    fork
      #(SETUP) check_latched = 1;
    join_none
    access(1, 1, 4'd5, 8'ha5);
    // the first read completes before CLK falls
    fork
      #(SETUP + PERIOD / 2) check_read = 1;
    join_none
    access(1, 0, 4'd5, 8'h00);
    access(0, 0, 4'd0, 8'h00);
    access(1, 1, 4'd12, 8'h3c);
    access(1, 0, 4'd12, 8'h00);

    // a second reset, between accesses, through two rising edges
    access(0, 1, 4'd7, 8'hff);
    RST_N = 1'b0;
    access(1, 1, 4'd7, 8'h81);
    access(1, 0, 4'd12, 8'h00);
    RST_N = 1'b1;
    access(1, 0, 4'd5, 8'h00);
    access(0, 0, 4'd0, 8'h00);

    begin
      int count;
      count = 0;
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) count += unknown[bit_index];
      $display("samples = %0d", samples);
      $display("unknown_outputs = %0d", count);
    end
    $finish;
  end

endmodule
