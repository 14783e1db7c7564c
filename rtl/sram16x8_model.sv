`timescale 1ns/1ps

// Real-number model of the sram16x8 macro around its real input latches.
// A read fires sense enable at CLK + clock-to-RWL + RWL-to-SAE(code), and DOUT follows
// after the sense and output delay. The split is the bitline slope times the time
// from the bitline's start of fall to sense enable.
// The defaults are the model bench's block figures at tt (1.8 V, 27 C), and the bench
// sets them at each corner. No block run gives the write delays, which are estimates.
module sram16x8_model #(
  // stage delays from CLK at 50%
  parameter real CLK_TO_HOLD_NS = 0.1374,
  parameter real CLK_TO_WL_NS = 0.3948,
  parameter real CLK_TO_RWL_NS = 0.2757,
  // bitline, from the wordline's 50% point to the start of the fitted split line
  parameter real WL_TO_BITLINE_NS = 0.0195,
  parameter real BITLINE_SLOPE_MV_PER_NS = 8030.6,
  // replica bitline fall and sense-enable buffer, per trim code
  parameter real RWL_TO_SAE_CODE0_NS = 0.1884,
  parameter real RWL_TO_SAE_CODE1_NS = 0.1944,
  parameter real RWL_TO_SAE_CODE2_NS = 0.2030,
  parameter real RWL_TO_SAE_CODE3_NS = 0.2087,
  parameter real RWL_TO_SAE_CODE4_NS = 0.2180,
  parameter real RWL_TO_SAE_CODE5_NS = 0.2234,
  parameter real RWL_TO_SAE_CODE6_NS = 0.2301,
  parameter real RWL_TO_SAE_CODE7_NS = 0.2349,
  // sense amplifier, output latch and 10 fF, to DOUT within 10% of its rail
  parameter real SAE_TO_DOUT_NS = 0.3814,
  // write, from the wordline's 50% point to the cell flipping (estimate)
  parameter real WRITE_NS = 0.053,
  // CLK falling to the dummy wordline off after a write (estimate)
  parameter real WRITE_RELEASE_NS = 0.300,
  // test column: its amplifier holds 61.7 ps after SAE and its wordline rises 44.5 ps after
  // the row's (a read of row 15 at tt), and its split at the hold against TRIM_OK's flip
  // from the threshold bench at tt
  parameter real TEST_HOLD_LAG_NS = 0.0172,
  parameter real TRIM_OK_THRESHOLD_MV = 654.6
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CS,
  input  logic       WE,
  input  logic [3:0] A,
  input  logic [7:0] DIN,
  input  logic [2:0] TRIM,
  input  logic       TEST,
  output logic [7:0] DOUT,
  output logic       TRIM_OK
);

  // figures of the last read
  real access_ns;
  real split_mv;
  real test_split_mv;

  logic       hold;
  logic       cs_q, we_q;
  logic [3:0] a_q;
  logic [7:0] din_q;

  logic [7:0] memory [0:15];

  sram_ctrl latches (
    .CLK(CLK), .HOLD(hold), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .DIN(DIN),
    .CS_Q(cs_q), .WE_Q(we_q), .A_Q(a_q), .DIN_Q(din_q)
  );

  function automatic real rwl_to_sae_ns(input logic [2:0] code);
    case (code)
      3'd0: return RWL_TO_SAE_CODE0_NS;
      3'd1: return RWL_TO_SAE_CODE1_NS;
      3'd2: return RWL_TO_SAE_CODE2_NS;
      3'd3: return RWL_TO_SAE_CODE3_NS;
      3'd4: return RWL_TO_SAE_CODE4_NS;
      3'd5: return RWL_TO_SAE_CODE5_NS;
      3'd6: return RWL_TO_SAE_CODE6_NS;
      default: return RWL_TO_SAE_CODE7_NS;
    endcase
  endfunction

  function automatic real sae_at(input logic [2:0] code);
    return CLK_TO_RWL_NS + rwl_to_sae_ns(code);
  endfunction

  function automatic real bitline_start();
    return CLK_TO_WL_NS + WL_TO_BITLINE_NS;
  endfunction

  function automatic real access_at(input logic [2:0] code);
    return sae_at(code) + SAE_TO_DOUT_NS;
  endfunction

  function automatic real split_at(input logic [2:0] code);
    return BITLINE_SLOPE_MV_PER_NS * (sae_at(code) - bitline_start());
  endfunction

  function automatic real test_split_at(input logic [2:0] code);
    return BITLINE_SLOPE_MV_PER_NS * (sae_at(code) + TEST_HOLD_LAG_NS - bitline_start());
  endfunction

  // Each access gets a number, and reset retires it, so a delayed step of an
  // access that reset has cut short finds a newer number and does nothing.
  int unsigned access_id = 0;
  logic        reading = 1'b0;
  logic        writing = 1'b0;
  logic [3:0]  write_address;

  // HOLD: delayed clock, then the dummy wordline after a write
  always @(posedge CLK) hold <= #(CLK_TO_HOLD_NS) 1'b1;
  always @(negedge CLK) begin : release_latches
    real release_ns;
    release_ns = (cs_q && we_q) ? WRITE_RELEASE_NS : CLK_TO_HOLD_NS;
    hold <= #(release_ns) 1'b0;
  end
  initial hold = 1'b0;

  task automatic read_word(input int unsigned id, input logic [3:0] address,
                           input logic [2:0] code, input logic test);
    logic [7:0] word;
    logic       sensed;
    #(sae_at(code));
    if (id != access_id) return;
    reading = 1'b0;
    word = memory[address];
    // no split, no decision: the latch resolves on its offset
    if (split_mv <= 0.0) word = 'x;
    sensed = (test_split_mv > TRIM_OK_THRESHOLD_MV);
    #(SAE_TO_DOUT_NS);
    DOUT = word;
    if (test) TRIM_OK = sensed;
  endtask

  task automatic write_word(input int unsigned id, input logic [3:0] address, input logic [7:0] data);
    #(CLK_TO_WL_NS + WRITE_NS);
    if (id != access_id) return;
    writing = 1'b0;
    memory[address] = data;
  endtask

  always @(posedge CLK) begin
    if (RST_N === 1'b1 && cs_q === 1'b1) begin
      access_id = access_id + 1;
      if (we_q === 1'b0) begin
        if ($isunknown(TRIM)) begin
          // no defined replica load: time the read at the top code, and the word is lost
          access_ns = access_at(3'd7);
          split_mv = 0.0;
          test_split_mv = 0.0;
        end else begin
          access_ns = access_at(TRIM);
          split_mv = split_at(TRIM);
          test_split_mv = test_split_at(TRIM);
        end
        reading = 1'b1;
        fork
          read_word(access_id, a_q, $isunknown(TRIM) ? 3'd7 : TRIM, TEST);
        join_none
      end else if (we_q === 1'b1) begin
        writing = 1'b1;
        write_address = a_q;
        fork
          write_word(access_id, a_q, din_q);
        join_none
      end else begin
        DOUT = 'x;
      end
    end
  end

  // reset cuts the access at once
  always @(negedge RST_N) begin
    access_id = access_id + 1;
    if (reading) begin
      reading = 1'b0;
      DOUT = 'x;
      if (TEST) TRIM_OK = 1'bx;
    end
    if (writing) begin
      writing = 1'b0;
      memory[write_address] = 'x;
    end
  end

endmodule
