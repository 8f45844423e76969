// Self-checking testbench of sram_ctrl around the array's real-number model
`timescale 1ns / 1ps

module ctrl_tb;

  parameter integer SEED = 1862;
  parameter integer RANDOM_SLOTS = 600;
  parameter integer SLEEP_CASES = 40;
  parameter integer RESET_CASES = 40;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        SLEEP = 1'b0;
  logic        CEN = 1'b1;
  logic        WEN = 1'b1;
  logic [3:0]  A = 4'd0;
  logic [15:0] D = 16'h0;
  logic        VDD_OK = 1'b0;
  logic [15:0] Q;
  logic        RDY;

  sram16x16_rnm dut (.*);

  always #5 CLK = ~CLK;

  // Nets between the controller and the array. The gated clock is taken at the
  // clock gate's output pin, which keeps its name in the synthesised netlist.
  wire [15:0] WL = dut.WL;
  wire [15:0] WD = dut.WD;
  wire [15:0] WDB = dut.WDB;
  wire        PRE_N = dut.PRE_N;
  wire        WE = dut.WE;
  wire        SAE = dut.SAE;
  wire        FOOT_EN = dut.FOOT_EN;
  wire        gated_clock = dut.ctrl.clock_gate.GCLK;
  wire [68:0] outputs = {Q, RDY, WL, PRE_N, WE, WD, WDB, SAE, FOOT_EN};

  localparam integer IDLE = 0, READ = 1, WRITE = 2;

  // bookkeeping
  integer failures = 0;
  integer unknowns = 0;
  integer checks = 0;
  logic   checking = 1'b0;
  integer seed = SEED;

  task automatic expect_true(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      if (failures <= 100) $display("FAIL %0.2f ns: %0s", $realtime, what);
    end
  endtask

  function automatic logic near(input realtime value, input realtime target);
    return value > target - 0.01 && value < target + 0.01;
  endfunction

  // Unknown outputs, from the first reset on. Each change is looked at 1 ps
  // later, once the time step has settled, and every half cycle is sampled.
  task automatic count_unknowns(input string where);
    if (^outputs === 1'bx) begin
      unknowns++;
      if (unknowns <= 100) $display("UNKNOWN %0.2f ns %0s: %b", $realtime, where, outputs);
    end
  endtask

  always @(outputs) if (checking) begin
    #0.001;
    count_unknowns("after a change");
  end

  // Slot tracker. RDY rises only just after a slot boundary, so each rise sets
  // the boundaries, and slots follow every second CLK rising edge. Inputs and Q
  // are taken 0.5 ns before each rising edge.
  integer  rises = 0;
  integer  boundary_rise = 0;
  realtime rise_time = 0.0;
  event    boundary_seen;

  logic        before_rdy, before_cen, before_wen;
  logic [3:0]  before_address;
  logic [15:0] before_data, before_q;

  always @(negedge CLK) begin
    #4.5;
    before_rdy = RDY;
    before_cen = CEN;
    before_wen = WEN;
    before_address = A;
    before_data = D;
    before_q = Q;
  end

  // scoreboard
  logic [15:0] reference[16];
  logic [15:0] q_expected = 16'h0;
  integer      slot_kind = IDLE;
  integer      slot_row = 0;
  logic [15:0] slot_data = 16'h0;
  integer      reads = 0, writes = 0;

  task automatic slot_boundary();
    if (slot_kind == READ) begin
      expect_true(before_q === reference[slot_row],
                  $sformatf("read of row %0d: Q %h at the slot end, expected %h", slot_row, before_q,
                            reference[slot_row]));
      q_expected = reference[slot_row];
    end
    if (slot_kind == WRITE) reference[slot_row] = slot_data;

    slot_kind = IDLE;
    if (before_rdy === 1'b1 && before_cen === 1'b0) begin
      slot_kind = (before_wen === 1'b1) ? READ : WRITE;
      slot_row = before_address;
      slot_data = before_data;
      if (slot_kind == READ)
        expect_true(^reference[slot_row] !== 1'bx, $sformatf("bench reads row %0d only once written", slot_row));
      if (slot_kind == READ) reads++;
      else writes++;
    end
  endtask

  always @(posedge CLK) begin
    rises++;
    rise_time = $realtime;
    if ((rises - boundary_rise) % 2 == 0) begin
      if (RST_N === 1'b1) slot_boundary();
      -> boundary_seen;
    end
  end

  // phase checks in the middle of every half cycle
  realtime reset_fall_time = -1.0e9, reset_rise_time = 0.0;
  realtime sleep_rise_time = -1.0e9, sleep_fall_time = -1.0e9;

  task automatic sample();
    integer phase;
    logic   access, in_reset;
    phase = 2 * ((rises - boundary_rise) % 2) + (CLK ? 0 : 1);
    in_reset = (RST_N === 1'b0);
    access = (slot_kind != IDLE) && !in_reset;
    count_unknowns($sformatf("in P%0d", phase));

    if (in_reset) begin
      if ($realtime - reset_fall_time > 4.0) begin
        expect_true(RDY === 1'b0 && Q === 16'h0 && FOOT_EN === 1'b1, "reset: RDY low, Q clear, footer on");
        expect_true(WL === 16'h0 && WE === 1'b0 && SAE === 1'b0 && PRE_N === 1'b0 && WD === 16'h0 &&
                    WDB === 16'h0, "reset: array quiet and precharged");
      end
      return;
    end

    if (!access) begin
      expect_true(WL === 16'h0 && WE === 1'b0 && SAE === 1'b0 && PRE_N === 1'b0,
                  $sformatf("no access, P%0d: WL, WE and SAE low, PRE_N low", phase));
      expect_true(WD === 16'h0 && WDB === 16'h0, $sformatf("no write, P%0d: WD and WDB low", phase));
      expect_true(Q === q_expected, $sformatf("no read, P%0d: Q holds %h, not %h", phase, q_expected, Q));
    end else begin
      expect_true(FOOT_EN === 1'b1, $sformatf("access P%0d: footer on", phase));
      expect_true(PRE_N === (phase != 0), $sformatf("access P%0d: PRE_N", phase));
      expect_true(WL === (phase == 1 ? 16'h1 << slot_row : 16'h0),
                  $sformatf("access P%0d: WL %h for row %0d", phase, WL, slot_row));
      expect_true(WE === (phase == 1 && slot_kind == WRITE), $sformatf("access P%0d: WE", phase));
      expect_true(SAE === (phase >= 2 && slot_kind == READ), $sformatf("access P%0d: SAE", phase));
      if (slot_kind == WRITE)
        expect_true(WD === slot_data && WDB === ~slot_data, $sformatf("write P%0d: WD and WDB", phase));
      else expect_true(WD === 16'h0 && WDB === 16'h0, $sformatf("read P%0d: WD and WDB low", phase));
      if (phase == 3 && slot_kind == READ)
        expect_true(Q === reference[slot_row], $sformatf("read P3: Q %h, expected %h", Q, reference[slot_row]));
      else expect_true(Q === q_expected, $sformatf("access P%0d: Q holds %h, not %h", phase, q_expected, Q));
    end

    // sleep rules
    if (SLEEP === 1'b0 && $realtime - sleep_fall_time > 0.1)
      expect_true(FOOT_EN === 1'b1, "footer on while SLEEP is low");
    if ($realtime - reset_rise_time > 120.0) begin
      if (SLEEP === 1'b1 && $realtime - sleep_rise_time > 45.0)
        expect_true(RDY === 1'b0, "RDY low 45 ns after SLEEP rises");
      if (SLEEP === 1'b1 && $realtime - sleep_rise_time > 65.0)
        expect_true(FOOT_EN === 1'b0, "footer off 65 ns after SLEEP rises");
    end
  endtask

  always @(CLK) if (checking) begin
    #2.5;
    sample();
  end

  // RDY edges
  integer  rdy_falls = 0, rdy_rises = 0;
  integer  rdy_fall_rise = -10;
  logic    continuous_requests = 1'b0;
  integer  entry_row = -1;

  always @(posedge RDY) if (checking) begin
    rdy_rises++;
    expect_true(CLK === 1'b1 && $realtime - rise_time < 2.5, "RDY rises just after a CLK rising edge");
    if ((rises - boundary_rise) % 2 != 0) boundary_rise = rises;
  end

  always @(negedge RDY) if (checking && RST_N === 1'b1) begin
    rdy_falls++;
    rdy_fall_rise = rises;
    expect_true(CLK === 1'b1 && $realtime - rise_time < 2.5 && (rises - boundary_rise) % 2 == 0,
                "RDY falls just after a slot boundary");
    expect_true(SLEEP === 1'b1 || $realtime - sleep_fall_time < 45.0, "RDY falls only on a sleep request");
    if (continuous_requests)
      expect_true(slot_kind != IDLE, "the request at the boundary where RDY falls is served");
    entry_row = slot_row;
  end

  // footer
  integer sleep_entries = 0;

  always @(negedge FOOT_EN) if (checking) begin
    expect_true(SLEEP === 1'b1 && RST_N === 1'b1, "FOOT_EN falls only with SLEEP high, out of reset");
    expect_true(slot_kind == IDLE, "FOOT_EN falls with no access in flight");
    // a fall as SLEEP rises ends a low glitch while asleep
    if (!near($realtime, sleep_rise_time)) begin
      sleep_entries++;
      expect_true(CLK === 1'b1 && $realtime - rise_time < 2.5 && rises == rdy_fall_rise + 2,
                  "FOOT_EN falls at the slot boundary after RDY falls");
    end
  end

  // Wake-up. The count of CLK rising edges from SLEEP falling to RDY rising is
  // fixed, except after a low glitch that ran the clock while asleep.
  logic    waking = 1'b0, glitched = 1'b0;
  realtime wake_start = 0.0;
  integer  wake_start_rise = 0;
  integer  wake_rises = -1;
  integer  wakes = 0;
  realtime wake_shortest = 1.0e9, wake_longest = 0.0;

  always @(posedge SLEEP) begin
    sleep_rise_time = $realtime;
    if (waking && RDY !== 1'b1) begin
      waking = 1'b0;
      glitched = 1'b1;
    end
  end

  always @(negedge SLEEP) begin
    sleep_fall_time = $realtime;
    if (checking && FOOT_EN === 1'b0) begin
      waking = 1'b1;
      wake_start = $realtime;
      wake_start_rise = rises;
      #0.5;
      expect_true(FOOT_EN === 1'b1, "FOOT_EN rises at once when SLEEP falls");
    end
  end

  always @(posedge RDY) if (checking && waking) begin
    realtime delay;
    delay = $realtime - wake_start;
    waking = 1'b0;
    wakes++;
    expect_true(delay >= 20.0, $sformatf("RDY waits at least 20 ns after SLEEP falls, not %0.2f ns", delay));
    if (!glitched) begin
      if (wake_rises < 0) wake_rises = rises - wake_start_rise;
      expect_true(rises - wake_start_rise == wake_rises,
                  $sformatf("wake: %0d CLK rising edges to RDY, not %0d", rises - wake_start_rise, wake_rises));
    end
    if (delay < wake_shortest) wake_shortest = delay;
    if (delay > wake_longest) wake_longest = delay;
    glitched = 1'b0;
  end

  always @(negedge RST_N) begin
    reset_fall_time = $realtime;
    waking = 1'b0;
    glitched = 1'b0;
    slot_kind = IDLE;
    q_expected = 16'h0;
  end

  always @(posedge RST_N) reset_rise_time = $realtime;

  // no word line or WE rises while RST_N is low
  logic [15:0] wl_last = 16'h0;
  logic        we_last = 1'b0;

  always @(WL, WE) begin
    if (checking && RST_N === 1'b0)
      expect_true((WL & ~wl_last) === 16'h0 && !(WE === 1'b1 && we_last !== 1'b1),
                  $sformatf("reset: WL %h or WE %b rises", WL, WE));
    wl_last = WL;
    we_last = WE;
  end

  // Gated clock: every pulse starts at a CLK rising edge and is whole, and no
  // flop sees an edge from the pulse that sets asleep until SLEEP falls.
  integer  gated_edges = 0;
  realtime gated_rise_time = -1.0, gated_fall_time = -1.0;

  always @(posedge gated_clock) begin
    gated_edges++;
    if (checking) begin
      expect_true(CLK === 1'b1 && near($realtime, rise_time), "gated clock rises with CLK");
      if (gated_fall_time >= 0.0)
        expect_true($realtime - gated_fall_time > 4.99, "gated clock low half is whole");
    end
    gated_rise_time = $realtime;
  end

  always @(negedge gated_clock) begin
    gated_edges++;
    if (checking && gated_rise_time >= 0.0)
      expect_true(near($realtime - gated_rise_time, 5.0),
                  $sformatf("gated clock pulse is whole, not %0.3f ns", $realtime - gated_rise_time));
    gated_fall_time = $realtime;
  end

  integer quiet_sleeps = 0;

  initial begin
    integer base;
    forever begin
      wait (checking && FOOT_EN === 1'b0 && SLEEP === 1'b1 && RST_N === 1'b1);
      @(negedge CLK);
      #0.1;
      if (FOOT_EN === 1'b0 && SLEEP === 1'b1 && RST_N === 1'b1) begin
        base = gated_edges;
        wait (SLEEP !== 1'b1 || FOOT_EN !== 1'b0 || RST_N !== 1'b1);
        expect_true(gated_edges == base, "asleep: no gated clock edge until SLEEP falls");
        quiet_sleeps++;
      end
    end
  end

  // stimulus
  task automatic request(input logic cen, input logic wen, input logic [3:0] address,
                         input logic [15:0] data);
    @(boundary_seen);
    #2.5;
    CEN = cen;
    WEN = wen;
    A = address;
    D = data;
  endtask

  // a row never written is written rather than read
  task automatic random_request(input integer idle_percent);
    integer roll;
    logic   read;
    logic [3:0] row;
    roll = {$random(seed)} % 100;
    read = {$random(seed)} % 2;
    row = {$random(seed)} % 16;
    if (^reference[row] === 1'bx) read = 1'b0;
    request(roll < idle_percent, read, row, $random(seed));
  endtask

  task automatic slots(input integer count);
    for (int slot = 0; slot < count; slot++) random_request(20);
  endtask

  // new requests in every slot until RDY rises
  task automatic wait_ready(input realtime limit, input string what);
    realtime start;
    start = $realtime;
    while (RDY !== 1'b1 && $realtime - start < limit) random_request(0);
    expect_true(RDY === 1'b1, {what, ": RDY rises"});
  endtask

  task automatic read_back(input integer row);
    request(1'b0, 1'b1, row, 16'h0);
  endtask

  // Sleep entry at offset from a slot boundary, release at release offset from a
  // CLK rising edge, with requests in every slot.
  task automatic sleep_cycle(input realtime entry_offset, input realtime release_offset,
                             input integer sleep_slots);
    integer falls_before, entries_before;
    realtime start;
    falls_before = rdy_falls;
    entries_before = sleep_entries;
    continuous_requests = 1'b1;
    @(boundary_seen);
    fork
      begin
        #(entry_offset);
        SLEEP = 1'b1;
      end
    join_none
    start = $realtime;
    while (FOOT_EN !== 1'b0 && $realtime - start < 120.0) begin
      random_request(0);
    end
    continuous_requests = 1'b0;
    expect_true(rdy_falls == falls_before + 1 && sleep_entries == entries_before + 1,
                "sleep entered once");

    // requests while asleep
    for (int slot = 0; slot < sleep_slots; slot++) random_request(0);
    @(posedge CLK);
    #(release_offset);
    SLEEP = 1'b0;

    // requests while waking, then the row of the entry slot read back
    wait_ready(100.0, "wake");
    read_back(entry_row);
    slots(2);
  endtask

  // A SLEEP pulse of width at offset from a slot boundary, with requests in
  // every slot. The synchroniser's first flop catches a pulse that spans a
  // rising edge, and the sleep machine acts on it only when that edge is a
  // boundary, because it samples the second flop at boundaries alone.
  task automatic sleep_glitch(input realtime offset, input realtime width, input logic acted_on);
    integer falls_before, rises_before;
    falls_before = rdy_falls;
    rises_before = rdy_rises;
    continuous_requests = 1'b1;
    @(boundary_seen);
    fork
      begin
        #(offset);
        SLEEP = 1'b1;
        #(width);
        SLEEP = 1'b0;
      end
    join_none
    for (int slot = 0; slot < 8; slot++) random_request(0);
    continuous_requests = 1'b0;
    wait_ready(100.0, "after a SLEEP glitch");
    if (acted_on)
      expect_true(rdy_falls == falls_before + 1 && rdy_rises == rises_before + 1,
                  $sformatf("glitch at %0.2f ns for %0.2f ns: one sleep and wake", offset, width));
    else
      expect_true(rdy_falls == falls_before,
                  $sformatf("glitch at %0.2f ns for %0.2f ns: RDY stays high", offset, width));
  endtask

  // A low SLEEP pulse while asleep, at offset from a CLK rising edge
  task automatic release_glitch(input realtime offset, input realtime width);
    SLEEP = 1'b1;
    for (int slot = 0; slot < 5; slot++) random_request(0);
    expect_true(FOOT_EN === 1'b0, "asleep before a release glitch");
    @(posedge CLK);
    #(10.0 + offset);
    SLEEP = 1'b0;
    #(width);
    SLEEP = 1'b1;
    for (int slot = 0; slot < 4; slot++) random_request(0);
    expect_true(FOOT_EN === 1'b0 && RDY === 1'b0, "still asleep after a release glitch");
    @(posedge CLK);
    #3.3;
    SLEEP = 1'b0;
    wait_ready(100.0, "wake after a release glitch");
    slots(3);
  endtask

  // Reset asserted in the middle of an idle slot and released at offset from a
  // slot boundary. A write and its read back follow.
  task automatic reset_cycle(input realtime offset, input logic asleep);
    logic [3:0] row;
    request(1'b1, 1'b1, 4'd0, 16'h0);
    if (asleep) begin
      SLEEP = 1'b1;
      for (int slot = 0; slot < 5; slot++) random_request(0);
      expect_true(FOOT_EN === 1'b0, "asleep before reset");
    end
    @(boundary_seen);
    #3.0;
    RST_N = 1'b0;
    for (int slot = 0; slot < 2; slot++) random_request(0);
    if (asleep) SLEEP = 1'b0;
    @(boundary_seen);
    #(offset);
    RST_N = 1'b1;
    wait_ready(80.0, $sformatf("reset released %0.2f ns after a boundary", offset));
    row = {$random(seed)} % 16;
    request(1'b0, 1'b0, row, $random(seed));
    read_back(row);
    slots(2);
  endtask

  // Reset asserted 1.5 ns into a phase of an access, held for two slots and
  // released on a CLK rising edge. Every 0.5 ns from 4 ns after the fall until
  // RDY rises, the outputs must be known and at their reset values. The first
  // slot that accepts a request then runs an access of the same kind to the
  // same row, and a write of that row and its read back follow.
  integer access_resets = 0;

  task automatic expect_reset_state(input string where);
    count_unknowns(where);
    expect_true(RDY === 1'b0 && Q === 16'h0 && FOOT_EN === 1'b1, {where, ": RDY low, Q clear, footer on"});
    expect_true(WL === 16'h0 && WE === 1'b0 && SAE === 1'b0 && PRE_N === 1'b0 && WD === 16'h0 &&
                WDB === 16'h0, {where, ": array quiet and precharged"});
  endtask

  task automatic reset_in_access(input integer phase, input integer kind);
    logic [3:0]  row;
    logic [15:0] data;
    string       what;
    realtime     start;
    row = {$random(seed)} % 16;
    data = $random(seed);
    what = $sformatf("reset in P%0d of a %0s of row %0d", phase, kind == READ ? "read" : "write", row);

    request(1'b0, kind == READ, row, data);
    @(boundary_seen);
    #(5.0 * phase + 1.5);
    expect_true(slot_kind == kind && slot_row == row, {what, ": the access is in flight"});
    expect_true(PRE_N === (phase != 0) && WL === (phase == 1 ? 16'h1 << row : 16'h0) &&
                WE === (phase == 1 && kind == WRITE) && SAE === (phase >= 2 && kind == READ),
                {what, ": phase outputs before the reset"});
    CEN = 1'b1;
    WEN = 1'b1;
    RST_N = 1'b0;

    // a write cut short leaves its row unknown
    if (kind == WRITE) reference[row] = 16'hx;

    // in reset, then from the release until RDY rises
    #4.25;
    start = $realtime;
    while ($realtime - start < 30.0) begin
      expect_reset_state({what, ", in reset"});
      #0.5;
    end
    @(posedge CLK);
    RST_N = 1'b1;
    start = $realtime;
    while (RDY !== 1'b1 && $realtime - start < 80.0) begin
      #0.25;
      if (RDY !== 1'b1) expect_reset_state({what, ", released"});
      #0.25;
    end
    expect_true(RDY === 1'b1, {what, ": RDY rises"});

    // the first slot that accepts a request
    data = $random(seed);
    CEN = 1'b0;
    WEN = (kind == READ);
    A = row;
    D = data;
    @(boundary_seen);
    expect_true(slot_kind == kind && slot_row == row, {what, ": the first slot after the reset serves the access"});
    request(1'b0, 1'b0, row, ~data);
    read_back(row);
    request(1'b1, 1'b1, 4'd0, 16'h0);
    access_resets++;
  endtask

  initial begin
    // power-up and reset released on a rising edge
    #0.5;
    VDD_OK = 1'b1;
    #0.5;
    RST_N = 1'b0;
    #6.0;
    checking = 1'b1;
    repeat (3) @(posedge CLK);
    RST_N = 1'b1;
    wait_ready(80.0, "first reset");

    // fill the array, read it back, then random traffic
    for (int row = 0; row < 16; row++) request(1'b0, 1'b0, row, $random(seed));
    for (int row = 0; row < 16; row++) read_back(row);
    slots(RANDOM_SLOTS);
    $display("random traffic done at %0.1f ns: %0d reads, %0d writes", $realtime, reads, writes);

    // Sleep raised at every 0.5 ns of a slot and released at every 0.25 ns of a
    // CLK period. The offsets stay clear of CLK edges and of the sampling
    // points, where the order of events in a time step would decide.
    for (int index = 0; index < SLEEP_CASES; index++)
      sleep_cycle((index + 0.5) * 20.0 / SLEEP_CASES, (index + 0.5) * 10.0 / SLEEP_CASES, 5);
    $display("sleep sweep done at %0.1f ns: %0d entries, %0d wakes from %0.2f to %0.2f ns, %0d CLK edges each",
             $realtime, sleep_entries, wakes, wake_shortest, wake_longest, wake_rises);

    // glitches on SLEEP: inside a CLK period, across a rising edge within a slot, and across a boundary
    sleep_glitch(2.0, 1.0, 1'b0);
    sleep_glitch(5.5, 4.0, 1'b0);
    sleep_glitch(12.0, 6.0, 1'b0);
    sleep_glitch(0.1, 9.8, 1'b0);
    sleep_glitch(9.0, 2.0, 1'b0);
    sleep_glitch(9.9, 0.2, 1'b0);
    sleep_glitch(19.0, 2.0, 1'b1);
    sleep_glitch(19.9, 0.2, 1'b1);
    sleep_glitch(15.0, 8.0, 1'b1);
    release_glitch(6.0, 2.0);
    release_glitch(-1.0, 2.0);
    release_glitch(1.0, 2.0);
    release_glitch(-0.5, 7.0);
    $display("glitches done at %0.1f ns", $realtime);

    // reset released at every 0.5 ns of a slot, and once from sleep
    for (int index = 0; index < RESET_CASES; index++) reset_cycle(index * 20.0 / RESET_CASES, 1'b0);
    reset_cycle(7.5, 1'b1);
    $display("reset sweep done at %0.1f ns", $realtime);

    // reset in every phase of a read and of a write
    for (int phase = 0; phase < 4; phase++) begin
      reset_in_access(phase, READ);
      reset_in_access(phase, WRITE);
    end
    $display("resets in an access done at %0.1f ns: %0d", $realtime, access_resets);

    // every row read back
    for (int row = 0; row < 16; row++) read_back(row);
    request(1'b1, 1'b1, 4'd0, 16'h0);
    request(1'b1, 1'b1, 4'd0, 16'h0);

    expect_true(sleep_entries >= SLEEP_CASES + 4 && quiet_sleeps >= SLEEP_CASES,
                $sformatf("%0d sleep entries and %0d quiet sleeps", sleep_entries, quiet_sleeps));
    expect_true(access_resets == 8, $sformatf("%0d resets in an access, not 8", access_resets));
    $display("%0d reads, %0d writes, %0d sleep entries, %0d wakes, %0d resets checked",
             reads, writes, sleep_entries, wakes, RESET_CASES + 2 + access_resets);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $display("ctrl_tb finished");
    $finish;
  end

  initial begin
    #200000;
    $display("FAIL timeout at %0.1f ns", $realtime);
    $finish;
  end

endmodule
