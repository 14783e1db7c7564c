`timescale 1ns/1ps

// Self-checking bench of sram_ctrl inside the real-number model
module logic_tb;

  localparam real PERIOD = 10.0;
  localparam real SETUP = 1.0;
  localparam int SEED = 7;

  typedef struct packed {
    logic       cs;
    logic       we;
    logic [3:0] a;
    logic [7:0] d;
  } access_t;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic       CS = 1'b0;
  logic       WE = 1'b0;
  logic [3:0] A = '0;
  logic [7:0] DIN = '0;
  logic [2:0] TRIM = 3'd3;
  logic       TEST = 1'b0;
  wire  [7:0] DOUT;
  wire        TRIM_OK;

  sram16x8_model dut (
    .CLK(CLK), .RST_N(RST_N), .CS(CS), .WE(WE), .A(A), .DIN(DIN),
    .TRIM(TRIM), .TEST(TEST), .DOUT(DOUT), .TRIM_OK(TRIM_OK)
  );

  // latched copies, and HOLD as sram_ctrl sees it
  wire       cs_q = dut.latches.CS_Q;
  wire       we_q = dut.latches.WE_Q;
  wire [3:0] a_q = dut.latches.A_Q;
  wire [7:0] din_q = dut.latches.DIN_Q;
  wire       hold = dut.latches.HOLD;

  // first rising edge at PERIOD / 2
  always #(PERIOD / 2) CLK = ~CLK;

  int checks = 0;
  int failures = 0;
  integer seed = SEED;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // reference memory
  logic [7:0] expected [16];
  bit         known [16];
  logic [7:0] last_read;
  bit         last_read_known = 0;

  // latches closed from the rising edge until HOLD falls
  access_t captured;
  int      closed_changes = 0;
  bit      watching = 0;

  always @(posedge CLK) captured <= {cs_q, we_q, a_q, din_q};

  always @(cs_q or we_q or a_q or din_q) begin
    if (watching && (CLK || hold)) begin
      // reset clears CS_Q and WE_Q at once, and only they may move
      if (!(RST_N === 1'b0 && cs_q === 1'b0 && we_q === 1'b0
            && a_q === captured.a && din_q === captured.d)) begin
        closed_changes++;
        if (closed_changes <= 5)
          $display("latched outputs moved while closed at %0.3f ns", $realtime);
      end
    end
  end

  function automatic access_t random_access();
    access_t value;
    value.cs = $random(seed);
    value.we = $random(seed);
    value.a = $random(seed);
    value.d = $random(seed);
    return value;
  endfunction

  task automatic drive(input access_t value);
    CS = value.cs;
    WE = value.we;
    A = value.a;
    DIN = value.d;
  endtask

  // Data latches hold the last write's data. A write select offered between
  // windows opens them once HOLD falls, and their content is then not checked
  // until the next write.
  logic [7:0] written;
  bit         written_known = 0;

  task automatic check_latched(input access_t value, input string when);
    check(cs_q === (RST_N ? value.cs : 1'b0), {"CS_Q ", when});
    check(we_q === (RST_N ? value.we : 1'b0), {"WE_Q ", when});
    check(a_q === value.a, {"A_Q ", when});
    if (value.cs && value.we) check(din_q === value.d, {"DIN_Q ", when});
    else if (written_known) check(din_q === written, {"DIN_Q kept without a write ", when});
  endtask

  // data latches still through a window without a write select
  bit data_still = 0;
  int data_moves = 0;

  always @(din_q) if (data_still) data_moves++;

  // One cycle, from the setup edge 1.0 ns before CLK rises to the next one.
  // The access is driven at the setup edge, or was driven at the previous hold
  // edge 0.5 ns after CLK rose. Other values fill the time between windows.
  // A glitch inside the window settles 0.5 ns before the edge, or starts 0.1 ns
  // after it. reset_ns >= 0 pulls RST_N low that long after the rising edge.
  task automatic cycle(input access_t now, input bit now_early, input access_t next,
                       input bit next_early, input bit glitch_before, input bit glitch_after,
                       input real reset_ns);
    int changes_before;
    int moves_before;
    bit in_reset;
    bit write_select;
    bit filler_selects_write;
    access_t filler;
    changes_before = closed_changes;
    moves_before = data_moves;
    in_reset = !RST_N;
    write_select = now.cs && now.we;
    if (!now_early) drive(now);
    if (write_select) begin
      written = now.d;
      written_known = 1;
    end
    if (reset_ns >= 0.0)
      fork
        begin
          #(SETUP + reset_ns) RST_N = 1'b0;
          #0.01 check(cs_q === 1'b0 && we_q === 1'b0, "CS_Q and WE_Q low at once in reset");
        end
      join_none

    // transparent while CLK and HOLD are low
    #0.1 check_latched(now, "follows its input before the edge");
    // the inverse of an idle cycle selects a write for the glitch
    data_still = !write_select && !(glitch_before && !now.cs && !now.we);
    if (glitch_before) begin
      if (!data_still && !write_select) written_known = 0;
      #0.1 drive(access_t'(~now));
      #0.3 drive(now);
      #0.5;
    end else begin
      #0.9;
    end

    // rising edge
    if (glitch_after) begin
      #0.1 drive(access_t'(~now));
      #0.15 check_latched(now, "captured through a glitch after the edge");
      #0.15 drive(now);
      #0.1;
    end else begin
      #0.25 check_latched(now, "captured at the edge");
      #0.25;
    end

    // hold edge
    if (data_still) check(data_moves == moves_before, "DIN_Q still through a cycle without a write");
    data_still = 0;
    filler = next_early ? next : random_access();
    filler_selects_write = filler.cs && filler.we;
    drive(filler);

    // the access itself, or none in reset
    #3.5;
    if (in_reset || !now.cs) begin
      if (last_read_known) check(DOUT === last_read, "DOUT held through an idle cycle");
    end else if (reset_ns >= 0.0) begin
      // a write cut short leaves its word undefined, a read cut short DOUT
      if (now.we) begin
        known[now.a] = 0;
        if (last_read_known) check(DOUT === last_read, "DOUT held through a write cut short");
      end else begin
        last_read_known = 0;
      end
    end else if (now.we) begin
      expected[now.a] = now.d;
      known[now.a] = 1;
      if (last_read_known) check(DOUT === last_read, "DOUT held through a write");
    end else if (known[now.a]) begin
      check(DOUT === expected[now.a], $sformatf("read of word %0d", now.a));
      last_read = expected[now.a];
      last_read_known = 1;
    end else begin
      last_read_known = 0;
    end

    #0.9 check_latched(now, "held while CLK is high");
    if (filler_selects_write) written_known = 0;
    #(PERIOD - SETUP - 4.9);
    check(closed_changes == changes_before, "latched outputs still from the edge until HOLD falls");
  endtask

  logic [$bits(access_t) - 1:0] plan [$];
  bit      early [$];
  bit      glitches_before [$];
  bit      glitches_after [$];
  real     reset_at [$];
  bit      releases [$];

  function automatic void add(input access_t value, input bit is_early, input bit glitch_before,
                              input bit glitch_after, input real reset_ns, input bit release_reset);
    plan.push_back(value);
    early.push_back(is_early);
    glitches_before.push_back(glitch_before);
    glitches_after.push_back(glitch_after);
    reset_at.push_back(reset_ns);
    releases.push_back(release_reset);
  endfunction

  function automatic access_t make(input logic cs, input logic we, input logic [3:0] a,
                                   input logic [7:0] d);
    return {cs, we, a, d};
  endfunction

  function automatic bit coin();
    return $random(seed) & 1;
  endfunction

  localparam logic [3:0] CUT_WRITE = 4'd9;
  localparam logic [3:0] CUT_READ = 4'd6;

  initial begin
    for (int i = 0; i < 16; i++) known[i] = 0;

    // reset held through two rising edges, released at a setup edge
    add(make(1, 1, 0, 0), 0, 0, 0, -1, 0);
    add(make(1, 0, 0, 0), 0, 0, 0, -1, 0);
    add(make(0, 0, 0, 0), 0, 0, 0, -1, 1);
    // every word written, then read back
    for (int i = 0; i < 16; i++) add(make(1, 1, i, $random(seed)), coin(), coin(), coin(), -1, 0);
    for (int i = 0; i < 16; i++) add(make(1, 0, i, $random(seed)), coin(), coin(), coin(), -1, 0);
    // random reads, writes and idle cycles
    for (int i = 0; i < 120; i++) begin
      access_t value;
      value = random_access();
      add(value, coin(), coin(), coin(), -1, 0);
    end
    // a write cut short by reset, with writes offered while in reset
    add(make(1, 1, CUT_WRITE, 8'h5a), 0, 0, 0, 0.3, 0);
    add(make(1, 1, 4'd3, 8'hff), 0, 0, 0, -1, 0);
    add(make(1, 1, 4'd4, 8'h00), 0, 0, 0, -1, 0);
    add(make(0, 0, 4'd4, 8'h00), 0, 0, 0, -1, 1);
    for (int i = 0; i < 16; i++) add(make(1, 0, i, 0), coin(), coin(), coin(), -1, 0);
    add(make(1, 1, CUT_WRITE, 8'hc3), 0, 0, 0, -1, 0);
    add(make(1, 0, CUT_WRITE, 0), 0, 0, 0, -1, 0);
    // a read cut short before sense enable
    add(make(1, 0, CUT_READ, 0), 0, 0, 0, 0.2, 0);
    add(make(1, 0, 4'd2, 0), 0, 0, 0, -1, 0);
    add(make(0, 1, 4'd2, 8'h11), 0, 0, 0, -1, 1);
    for (int i = 0; i < 16; i++) add(make(1, 0, i, 0), coin(), coin(), coin(), -1, 0);
    add(make(0, 0, 0, 0), 0, 0, 0, -1, 0);

    // first setup edge
    #(PERIOD / 2 - SETUP);
    watching = 1;
    for (int i = 0; i < plan.size(); i++) begin
      access_t next;
      bit next_early;
      next = (i + 1 < plan.size()) ? access_t'(plan[i + 1]) : '0;
      next_early = (i + 1 < plan.size()) ? early[i + 1] : 0;
      if (releases[i]) RST_N = 1'b1;
      cycle(access_t'(plan[i]), early[i], next, next_early, glitches_before[i], glitches_after[i], reset_at[i]);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // reset holds CS_Q and WE_Q low, sampled every 0.25 ns
  always #0.25 begin
    if (watching && RST_N === 1'b0) check(cs_q === 1'b0 && we_q === 1'b0, "CS_Q and WE_Q low in reset");
  end

endmodule
