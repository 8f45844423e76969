// Smoke testbench of sram_ctrl
`timescale 1ns / 1ps

module sram_ctrl_tb;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        SLEEP = 1'b1;
  logic        CEN = 1'b0;
  logic        WEN = 1'b1;
  logic [3:0]  A = 4'd5;
  logic [15:0] D = 16'h0000;
  logic [15:0] SO = 16'h0000;
  logic        PRE_N_FAR;
  logic [15:0] Q, WL, WD, WDB;
  logic        RDY, PRE_N, WE, SAE, FOOT_EN;

  // far end of the precharge net
  assign #0.3 PRE_N_FAR = PRE_N;

  sram_ctrl dut (.*);

  always #5 CLK = ~CLK;

  localparam logic [15:0] DATA_A = 16'hA5C3;
  localparam logic [15:0] DATA_B = 16'h3C96;
  localparam logic [15:0] DATA_C = 16'h5F0A;

  // behavioural array and sense amplifiers
  logic [15:0] memory[16];
  logic [15:0] bit_lines;

  function automatic integer row_of(logic [15:0] lines);
    for (int row = 0; row < 16; row++) if (lines[row]) return row;
    return -1;
  endfunction

  always @(WL or WE or WD) begin
    if ($countones(WL) == 1) begin
      if (WE === 1'b1) memory[row_of(WL)] = WD;
      else bit_lines = memory[row_of(WL)];
    end
  end

  always @(posedge SAE) SO <= #1 bit_lines;

  // bookkeeping
  integer failures = 0;
  integer unknowns = 0;
  integer phase = 0;
  logic   checking_unknowns = 1'b0;

  task automatic expect_true(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %0.1f ns P%0d: %s", $realtime, phase, what);
    end
  endtask

  // Gated clock watch: every high and low half the flops see must be whole,
  // 5 ns, or a longer low half where the clock was stopped.
  integer  gated_edges = 0;
  integer  clock_rises = 0;
  realtime gated_rise = -1.0, gated_fall = -1.0;

  always @(posedge CLK) clock_rises++;

  always @(posedge dut.gated_clock) begin
    gated_edges++;
    if (checking_unknowns && gated_fall >= 0 && $realtime - gated_fall < 4.5) begin
      failures++;
      $display("FAIL %0.1f ns: gated clock low for %0.2f ns", $realtime, $realtime - gated_fall);
    end
    gated_rise = $realtime;
  end

  always @(negedge dut.gated_clock) begin
    gated_edges++;
    if (checking_unknowns && gated_rise >= 0 && $realtime - gated_rise != 5.0) begin
      failures++;
      $display("FAIL %0.1f ns: gated clock high for %0.2f ns", $realtime, $realtime - gated_rise);
    end
    gated_fall = $realtime;
  end

  // Step to the middle of the next half cycle, where every output has settled.
  task automatic step();
    @(CLK);
    #2.5;
    phase = (phase + 1) % 4;
    // Icarus 13 returns 1 from $isunknown on a concatenation of variables, so
    // reduce with XOR instead
    if (checking_unknowns && (^{Q, RDY, WL, PRE_N, WE, WD, WDB, SAE, FOOT_EN}) === 1'bx) begin
      unknowns++;
      $display("FAIL %0.1f ns: unknown output %b", $realtime, {Q, RDY, WL, PRE_N, WE, WD, WDB, SAE, FOOT_EN});
    end
  endtask

  task automatic expect_quiet(input string where);
    expect_true(WL == 16'h0, {where, ": WL low"});
    expect_true(WE == 1'b0, {where, ": WE low"});
    expect_true(SAE == 1'b0, {where, ": SAE low"});
    expect_true(PRE_N == 1'b0, {where, ": PRE_N low"});
  endtask

  // Run one slot from the middle of its P0 to the middle of the next P0 and
  // check its phases. kind is "idle", "write" or "read". The next request is
  // set up in P3.
  task automatic run_slot(input string kind, input logic [3:0] row, input logic [15:0] data,
                          input logic [15:0] q_before, input logic next_cen,
                          input logic next_wen, input logic [3:0] next_address,
                          input logic [15:0] next_data);
    expect_true(phase == 0, "slot starts in P0");
    expect_true(PRE_N == 1'b0 && WL == 16'h0 && WE == 1'b0 && SAE == 1'b0,
                {kind, " P0: precharge, no WL, WE or SAE"});
    expect_true(Q == q_before, {kind, " P0: Q holds"});
    if (kind == "write") expect_true(WD == data && WDB == ~data, "write P0: WD and WDB set");
    else expect_true(WD == 16'h0 && WDB == 16'h0, {kind, " P0: WD and WDB low"});

    step();
    if (kind == "idle") expect_quiet("idle P1");
    else begin
      expect_true(PRE_N == 1'b1, {kind, " P1: PRE_N high"});
      expect_true(WL == (16'h1 << row), {kind, " P1: one WL high"});
      expect_true(WE == (kind == "write"), {kind, " P1: WE"});
      expect_true(SAE == 1'b0, {kind, " P1: SAE low"});
    end

    step();
    if (kind == "idle") expect_quiet("idle P2");
    else begin
      expect_true(PRE_N == 1'b1 && WL == 16'h0 && WE == 1'b0, {kind, " P2: PRE_N high, WL low"});
      expect_true(SAE == (kind == "read"), {kind, " P2: SAE"});
      expect_true(Q == q_before, {kind, " P2: Q holds"});
    end

    step();
    if (kind == "idle") expect_quiet("idle P3");
    else begin
      expect_true(PRE_N == 1'b1 && WL == 16'h0 && WE == 1'b0, {kind, " P3: PRE_N high, WL low"});
      expect_true(SAE == (kind == "read"), {kind, " P3: SAE"});
      if (kind == "read") expect_true(Q == data, "read P3: Q follows SO");
    end
    CEN = next_cen;
    WEN = next_wen;
    A = next_address;
    D = next_data;

    step();
  endtask

  // latest times of interest
  realtime sleep_fall, rdy_rise, first_slot;
  realtime clock_rise_time = 0.0;
  logic    request_write;
  logic [3:0] request_row;
  integer  entry_slot;
  integer  wake_rises[2];

  always @(posedge CLK) clock_rise_time = $realtime;

  // One sleep and wake, from the middle of P0 of a slot whose pending request
  // is a write of row 3. SLEEP rises rise_delay after that point, beside
  // alternating writes of row 3 and reads of row 10, and falls release_delay
  // after the middle of a high (release_high) or low half cycle. rises counts
  // the CLK rising edges from SLEEP falling to RDY rising.
  task automatic sleep_cycle(input realtime rise_delay, input logic release_high,
                             input realtime release_delay, output integer rises);
    integer  quiet_edges;
    integer  release_count;

    request_write = 1'b1;
    request_row = 4'd3;
    entry_slot = -1;
    fork
      begin
        #(rise_delay);
        SLEEP = 1'b1;
      end
    join_none
    for (int slot = 0; slot < 6 && entry_slot < 0; slot++) begin
      expect_true(FOOT_EN == 1'b1, "sleep entry: footer on while an access may run");
      if (RDY == 1'b0) entry_slot = slot;
      expect_true(WL == 16'h0 && PRE_N == 1'b0, "sleep entry P0: precharge");
      step();
      expect_true(WL == (16'h1 << request_row), "sleep entry P1: request served");
      expect_true(WE == request_write, "sleep entry P1: WE");
      step();
      expect_true(SAE == !request_write, "sleep entry P2: SAE");
      step();
      request_write = !request_write;
      request_row = request_write ? 4'd3 : 4'd10;
      CEN = 1'b0;
      WEN = !request_write;
      A = request_row;
      D = DATA_C;
      step();
    end
    expect_true(entry_slot >= 1 && entry_slot <= 2, "RDY falls one or two slots after SLEEP");

    // asleep: a request is ignored, SO moves, Q holds, and after the falling
    // edge that closes the boundary's pulse the gated clock stays low
    expect_true(RDY == 1'b0, "asleep: RDY low");
    expect_true(FOOT_EN == 1'b0, "asleep: FOOT_EN low at the boundary after entry");
    SO = 16'h0F0F;
    for (int half = 0; half < 40; half++) begin
      expect_quiet("asleep");
      expect_true(FOOT_EN == 1'b0 && RDY == 1'b0, "asleep: FOOT_EN and RDY low");
      expect_true(Q == DATA_B, "asleep: Q holds the last read");
      step();
      if (half == 0) quiet_edges = gated_edges;
    end

    if (release_high) step();
    step();
    #(release_delay);
    expect_true(gated_edges == quiet_edges, "asleep: no gated clock edge until SLEEP falls");
    expect_true(dut.gated_clock === 1'b0, "asleep: gated clock low");
    SLEEP = 1'b0;
    sleep_fall = $realtime;
    release_count = clock_rises;

    // the first gated pulse starts at a CLK rising edge and is whole
    fork
      begin
        realtime first_rise;
        @(posedge dut.gated_clock);
        first_rise = $realtime;
        expect_true(CLK == 1'b1 && first_rise - clock_rise_time <= 1.5,
                    "wake: the first gated edge follows a CLK rising edge");
        @(negedge dut.gated_clock);
        expect_true($realtime - first_rise > 4.99 && $realtime - first_rise < 5.01,
                    "wake: the first gated pulse is whole");
      end
    join_none

    #0.4;
    expect_true(FOOT_EN == 1'b1, "wake: FOOT_EN high at once");
    step();
    for (int half = 0; half < 20 && RDY !== 1'b1; half++) begin
      expect_quiet("waking");
      expect_true(FOOT_EN == 1'b1, "waking: footer on");
      step();
    end
    expect_true(RDY == 1'b1, "RDY rises after wake");
    expect_true(CLK == 1'b1, "wake: RDY rises in a high half cycle");
    expect_true(dut.ring_r === 1'b0 && dut.ring_f === 1'b0, "wake: RDY rises just after a slot boundary");
    rises = clock_rises - release_count;
    rdy_rise = $realtime - 2.5;
    first_slot = rdy_rise + 20.0;
    $display("wake: SLEEP fall to RDY rise %0.1f ns (%0d CLK rising edges), to first accepted boundary %0.1f ns",
             rdy_rise - sleep_fall, rises, first_slot - sleep_fall);
    expect_true(rdy_rise - sleep_fall >= 20.0, "wake: RDY waits at least two CLK periods");
    phase = 0;
  endtask

  initial begin
    // reset with SLEEP high and a read request: footer on, everything quiet
    #1;
    RST_N = 1'b0;
    #3;
    checking_unknowns = 1'b1;
    expect_quiet("reset");
    expect_true(FOOT_EN == 1'b1, "reset: FOOT_EN high with SLEEP high");
    expect_true(RDY == 1'b0, "reset: RDY low");
    expect_true(Q == 16'h0, "reset: Q cleared");

    repeat (3) @(posedge CLK);
    SLEEP = 1'b0;

    // release on a rising edge
    @(posedge CLK);
    RST_N = 1'b1;

    // RDY must rise just after a rising edge, within three slots
    for (int half = 0; half < 12 && RDY !== 1'b1; half++) begin
      step();
      if (RDY !== 1'b1) expect_quiet("after reset");
      expect_true(FOOT_EN == 1'b1, "after reset: FOOT_EN high");
      expect_true(Q == 16'h0, "after reset: Q holds");
    end
    expect_true(RDY == 1'b1, "RDY rises after reset");
    expect_true(CLK == 1'b1, "RDY rises in a high half cycle");
    phase = 0;

    // the slot where RDY rose ignores the pending read
    run_slot("idle", 0, 0, 16'h0, 1'b0, 1'b0, 4'd5, DATA_A);

    // write row 5, write row 10, read row 5
    run_slot("write", 4'd5, DATA_A, 16'h0, 1'b0, 1'b0, 4'd10, DATA_B);
    run_slot("write", 4'd10, DATA_B, 16'h0, 1'b0, 1'b1, 4'd5, 16'hFFFF);
    run_slot("read", 4'd5, DATA_A, 16'h0, 1'b1, 1'b1, 4'd0, 16'h0);
    run_slot("idle", 0, 0, DATA_A, 1'b0, 1'b1, 4'd10, 16'h0);
    run_slot("read", 4'd10, DATA_B, DATA_A, 1'b0, 1'b0, 4'd3, DATA_C);

    // first sleep: SLEEP rises in P1 and falls in a high half of CLK
    sleep_cycle(6.3, 1, 1.1, wake_rises[0]);

    // read back row 3 and row 10 after wake
    run_slot("idle", 0, 0, DATA_B, 1'b0, 1'b1, 4'd3, 16'h0);
    run_slot("read", 4'd3, DATA_C, DATA_B, 1'b0, 1'b1, 4'd10, 16'h0);
    run_slot("read", 4'd10, DATA_B, DATA_C, 1'b0, 1'b0, 4'd3, DATA_C);

    // second sleep: SLEEP rises in P3 and falls 0.5 ns before a rising edge
    sleep_cycle(16.3, 0, 2.0, wake_rises[1]);
    expect_true(wake_rises[0] == wake_rises[1], "wake: the same count of CLK rising edges to RDY");

    // read back after the second wake
    run_slot("idle", 0, 0, DATA_B, 1'b0, 1'b1, 4'd3, 16'h0);
    run_slot("read", 4'd3, DATA_C, DATA_B, 1'b0, 1'b1, 4'd10, 16'h0);
    run_slot("read", 4'd10, DATA_B, DATA_C, 1'b1, 1'b1, 4'd0, 16'h0);
    run_slot("idle", 0, 0, DATA_B, 1'b1, 1'b1, 4'd0, 16'h0);

    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #10000;
    $display("FAIL timeout");
    $display("failures = timeout");
    $finish;
  end

endmodule
