// =====================================================================
// tsb_seq_tb.sv   self-checking testbench of the access sequencer
// =====================================================================
`timescale 1ns/1ps

module tsb_seq_tb;

  // -------------------------------------------------------------------
  // Datasheet timing, in 20 ns cycles
  // -------------------------------------------------------------------
  localparam int CYCLE_NS      = 20;
  localparam int WRITE_HIGH    = 11;
  localparam int READ_HIGH     = 21;
  localparam int WRITE_LOW     = 6;
  localparam int READ_LOW      = 15;
  localparam int PIN_HOLD      = 2;
  localparam int RESET_LOW     = 15;
  localparam int SYNC_EDGES    = 2;
  localparam int RANDOM_CYCLES = 40000;
  localparam int SHOWN         = 20;
  localparam int FOREVER       = 32'h7fff_ffff;

  // output vector bits
  localparam int PD_BIT    = 5;
  localparam int BUSY_BIT  = 1;

  // -------------------------------------------------------------------
  // Device under test
  // -------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmd_write = 1'b0;
  logic       cmd_read = 1'b0;
  logic       cmd_sleep = 1'b0;
  logic       cmd_wake = 1'b0;
  logic [1:0] cmd_row = 2'b00;
  logic [1:0] cmd_channel = 2'b00;
  logic       pin_clk, pin_wr, pin_rd, pin_pd, chan_hold, adc_track, adc_strobe, busy, error;
  logic [1:0] pin_d, pin_c;

  tsb_seq dut (.*);

  // The wake count is read from the design, so that the bench follows any
  // change of its value.
  int wake_cycles;
  initial wake_cycles = dut.WAKE_CYCLES;

  always #(CYCLE_NS / 2) clk = ~clk;

  wire [12:0] outputs = {pin_clk, pin_wr, pin_rd, pin_d, pin_c, pin_pd, chan_hold, adc_track, adc_strobe,
                         busy, error};
  wire [5:0]  access_pins = {pin_wr, pin_rd, pin_d, pin_c};

  // -------------------------------------------------------------------
  // Failure counters
  // -------------------------------------------------------------------
  int failures = 0;
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;

  function automatic void fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("FAIL %t: %s", $time, what);
  endfunction

  function automatic void count_unknown(input string where);
    int found = 0;
    for (int bit_index = 0; bit_index < 13; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
    if (found > 0) begin
      unknown_outputs += found;
      if (unknown_outputs <= SHOWN) $display("UNKNOWN %t (%s): outputs %b", $time, where, outputs);
    end
  endfunction

  // -------------------------------------------------------------------
  // Reference model: each accepted command laid out on a cycle timeline
  // -------------------------------------------------------------------
  int          edge_index = 0;
  int          sync_edges = 0;
  int          recover_until = FOREVER;
  bit          access_live = 1'b0;
  int          access_start;
  bit          access_read;
  logic [1:0]  access_row, access_channel;
  bit          model_error = 1'b0;
  bit          asleep = 1'b0;
  int          sleep_taken = FOREVER;
  int          pd_rises = FOREVER;
  int          reads_from = FOREVER;
  logic [12:0] expected = 13'bx;

  function automatic int access_free();
    int high, low, free;
    free = recover_until;
    if (access_live) begin
      high = access_read ? READ_HIGH : WRITE_HIGH;
      low  = access_read ? READ_LOW : WRITE_LOW;
      if (access_start + high + low - 1 > free) free = access_start + high + low - 1;
    end
    return free;
  endfunction

  function automatic logic [12:0] predict(input int cycle);
    int  high, low;
    bit  clk_high, pins_on, tracking, strobing, busy_now;
    logic [1:0] row, channel;
    high     = access_read ? READ_HIGH : WRITE_HIGH;
    low      = access_read ? READ_LOW : WRITE_LOW;
    clk_high = access_live && cycle >= access_start + 1 && cycle < access_start + 1 + high;
    pins_on  = access_live && cycle >= access_start && cycle < access_start + 1 + high + PIN_HOLD;
    tracking = access_live && access_read && cycle >= access_start + 2 && cycle < access_start + high;
    strobing = access_live && access_read && cycle == access_start + high;
    busy_now = cycle < recover_until || (access_live && cycle < access_start + 1 + high + low - 2) ||
               (cycle >= sleep_taken && cycle < pd_rises);
    row      = pins_on ? access_row : 2'b00;
    channel  = pins_on && access_read ? access_channel : 2'b00;
    return {clk_high, pins_on && !access_read, pins_on && access_read, row, channel, asleep,
            pins_on && !access_read, tracking, strobing, busy_now, model_error};
  endfunction

  function automatic void model_reset();
    sync_edges    = 0;
    recover_until = FOREVER;
    access_live   = 1'b0;
    model_error   = 1'b0;
    asleep        = 1'b0;
    sleep_taken   = FOREVER;
    pd_rises      = FOREVER;
    reads_from    = FOREVER;
    expected      = predict(edge_index);
  endfunction

  // Write and read need an idle, awake sequencer, a read also the wake
  // time. A sleep waits for a running access, a wake needs PD high.
  function automatic void model_command(input int cycle);
    int requests;
    bit busy_before, pd_before, accepted;
    requests    = cmd_write + cmd_read + cmd_sleep + cmd_wake;
    busy_before = expected[BUSY_BIT];
    pd_before   = expected[PD_BIT];
    if (requests == 0) return;
    accepted = requests == 1 && ((cmd_write && !busy_before && !pd_before) ||
                                 (cmd_read && !busy_before && !pd_before && cycle >= reads_from) ||
                                 (cmd_sleep && !pd_before && pd_rises == FOREVER) ||
                                 (cmd_wake && pd_before));
    model_error = !accepted;
    if (!accepted) return;

    if (cmd_write || cmd_read) begin
      access_live    = 1'b1;
      access_start   = cycle;
      access_read    = cmd_read;
      access_row     = cmd_row;
      access_channel = cmd_channel;
    end else if (cmd_sleep) begin
      sleep_taken = cycle;
      pd_rises    = (cycle > access_free() ? cycle : access_free() + 1) + 1;
    end else begin
      asleep     = 1'b0;
      reads_from = cycle + wake_cycles - 1;
    end
  endfunction

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    edge_index++;
    if (rst_n === 1'b1) begin
      if (sync_edges >= SYNC_EDGES) begin
        model_command(edge_index);
      end else if (sync_edges == SYNC_EDGES - 1) begin
        recover_until = edge_index + RESET_LOW;
        reads_from    = edge_index + wake_cycles - 1;
      end
      if (sync_edges < SYNC_EDGES) sync_edges++;
      if (edge_index >= pd_rises) begin
        asleep      = 1'b1;
        sleep_taken = FOREVER;
        pd_rises    = FOREVER;
      end
    end
    expected = predict(edge_index);
  end

  // -------------------------------------------------------------------
  // Output comparison, a quarter cycle after each edge
  // -------------------------------------------------------------------
  always @(posedge clk) begin
    #(CYCLE_NS / 4);
    if (reset_seen) begin
      count_unknown("cycle");
      if (outputs !== expected)
        fail($sformatf("outputs %b, model %b (clk wr rd d1 d0 c1 c0 pd hold track strobe busy error)",
                       outputs, expected));
    end
  end

  // -------------------------------------------------------------------
  // Pin timing monitor, from the waveforms alone
  // -------------------------------------------------------------------
  logic        last_clk, last_pd, last_hold, last_error;
  logic [5:0]  last_pins, held_pins;
  int  high_cycles = 0;
  int  low_cycles = 0;
  int  low_needed = RESET_LOW;
  int  hold_left = 0;
  int  rises = 0;
  int  sleeps = 0;
  int  edges_released = 0;
  int  awake_edges = 0;
  int  busy_after_release = 0;
  bit  in_high = 1'b0;
  bit  read_access = 1'b0;
  bit  reset_since_check = 1'b0;
  bit  reset_at_edge = 1'b1;
  bit  counting_release = 1'b0;
  bit  access_at_edge = 1'b0;
  bit  sleep_at_edge = 1'b0;
  bit  wake_at_edge = 1'b0;
  bit  accepted_at_edge = 1'b0;
  bit  refused_at_edge = 1'b0;
  bit  access_before = 1'b0;
  bit  idle_before = 1'b0;
  bit  pd_before = 1'b0;
  bit  sleep_on_way = 1'b0;

  // coverage of the power-down cases, printed at the end
  int  writes_waking = 0;
  int  reads_refused_waking = 0;
  int  sleeps_busy = 0;
  int  refused_asleep = 0;

  always @(negedge rst_n) begin
    reset_seen        = 1'b1;
    reset_since_check = 1'b1;
    edges_released    = 0;
    #1;
    count_unknown("reset asserted");
    if (pin_clk !== 1'b0) fail("CLK not low at once after reset");
    if (pin_pd !== 1'b0) fail("PD not low at once after reset");
    if (busy !== 1'b1) fail("busy not high at once after reset");
  end

  // Commands count only from the third edge after release, once the
  // reset synchroniser has let the sequencer go. awake_edges reaches 0 on
  // the release edge and on the edge that takes a wake command.
  always @(posedge clk) begin
    int  requests;
    bit  released, single;
    reset_at_edge  = rst_n !== 1'b1;
    edges_released = reset_at_edge ? 0 : edges_released + 1;
    awake_edges    = reset_at_edge ? -SYNC_EDGES : awake_edges + 1;
    released       = edges_released > SYNC_EDGES;
    requests       = cmd_write + cmd_read + cmd_sleep + cmd_wake;
    single         = released && requests == 1;
    access_before  = access_at_edge;
    access_at_edge = single && idle_before && !pd_before &&
                     (cmd_write || (cmd_read && awake_edges >= wake_cycles - 1));
    sleep_at_edge  = single && cmd_sleep && !pd_before && !sleep_on_way;
    wake_at_edge   = single && cmd_wake && pd_before;
    accepted_at_edge = access_at_edge || sleep_at_edge || wake_at_edge;
    refused_at_edge  = released && requests > 0 && !accepted_at_edge;

    if (access_at_edge && cmd_write && awake_edges < wake_cycles - 1) writes_waking++;
    if (single && cmd_read && idle_before && !pd_before && !access_at_edge) reads_refused_waking++;
    if (sleep_at_edge && !idle_before) sleeps_busy++;
    if (refused_at_edge && pd_before) refused_asleep++;
    if (sleep_at_edge) sleep_on_way = 1'b1;
    if (wake_at_edge) awake_edges = 0;
  end

  always @(posedge clk) begin
    #(CYCLE_NS / 4);
    if (reset_seen && !reset_since_check && !reset_at_edge && rst_n === 1'b1) begin
      // power-down, judged before the CLK-low count moves on
      if (pin_pd && !last_pd) begin
        sleeps++;
        if (!sleep_on_way) fail("PD rose without an accepted sleep command");
        if (low_cycles < low_needed)
          fail($sformatf("PD rose %0d cycles after CLK fell, at least %0d", low_cycles, low_needed));
        sleep_on_way = 1'b0;
      end
      if (!pin_pd && last_pd && !wake_at_edge) fail("PD fell without an accepted wake command");
      if (wake_at_edge && pin_pd) fail("accepted wake left PD high");
      if (pin_pd && (pin_clk || access_pins != 6'b0 || chan_hold || adc_track || adc_strobe || busy))
        fail($sformatf("outputs %b not idle while PD high", outputs));

      // access framing
      if (pin_clk && !last_clk) begin
        rises++;
        if (low_cycles < low_needed)
          fail($sformatf("CLK low %0d cycles before a rise, at least %0d", low_cycles, low_needed));
        if (!access_before) fail("CLK rose without an accepted command");
        if (last_pd || pin_pd) fail("CLK rose with PD high");
        if (pin_rd && awake_edges < wake_cycles)
          fail($sformatf("read CLK rose %0d cycles after PD fell, at least %0d", awake_edges, wake_cycles));
        if (last_pins !== access_pins) fail("pins changed as CLK rose (no setup cycle)");
        if (!(pin_wr ^ pin_rd)) fail("CLK rose without exactly one of WR and RD");
        if (pin_wr && !last_hold) fail("chan_hold not set in the setup cycle");
        in_high     = 1'b1;
        high_cycles = 1;
        held_pins   = access_pins;
        read_access = pin_rd;
      end else if (pin_clk && in_high) begin
        high_cycles++;
        if (access_pins !== held_pins) fail("pins changed while CLK high");
      end else if (!pin_clk && last_clk && in_high) begin
        if (high_cycles != (read_access ? READ_HIGH : WRITE_HIGH))
          fail($sformatf("CLK high %0d cycles for a %s", high_cycles, read_access ? "read" : "write"));
        in_high    = 1'b0;
        low_cycles = 1;
        low_needed = read_access ? READ_LOW : WRITE_LOW;
        hold_left  = PIN_HOLD;
      end else if (!pin_clk) begin
        low_cycles++;
      end
      if (access_at_edge && (pin_clk || !(pin_wr ^ pin_rd))) fail("accepted command did not start a setup cycle");

      // pin hold after the fall
      if (hold_left > 0) begin
        if (access_pins !== held_pins) fail("pins changed within the hold after CLK fell");
        if (held_pins[5] && !chan_hold) fail("chan_hold low within the hold after a write");
        hold_left--;
      end

      // ADC window of a read
      if (in_high) begin
        if (adc_track !== (read_access && high_cycles >= 2 && high_cycles <= READ_HIGH - 1))
          fail($sformatf("adc_track %b in CLK-high cycle %0d", adc_track, high_cycles));
        if (adc_strobe !== (read_access && high_cycles == READ_HIGH))
          fail($sformatf("adc_strobe %b in CLK-high cycle %0d", adc_strobe, high_cycles));
      end else if (adc_track || adc_strobe) begin
        fail("ADC tracking or strobe while CLK low");
      end

      // refusal
      if (refused_at_edge && !error) fail("refused command left error low");
      if (accepted_at_edge && error) fail("accepted command left error high");
      if (!refused_at_edge && !accepted_at_edge && error !== last_error) fail("error changed without a command");

      // busy after a reset
      if (counting_release) begin
        if (busy) begin
          busy_after_release++;
        end else begin
          if (busy_after_release < RESET_LOW)
            fail($sformatf("busy %0d cycles after reset release, at least %0d", busy_after_release, RESET_LOW));
          counting_release = 1'b0;
        end
      end
    end else if (reset_seen) begin
      in_high            = 1'b0;
      low_cycles         = 0;
      low_needed         = RESET_LOW;
      hold_left          = 0;
      busy_after_release = 0;
      counting_release   = 1'b1;
      sleep_on_way       = 1'b0;
    end
    idle_before       = busy === 1'b0;
    pd_before         = pin_pd === 1'b1;
    reset_since_check = 1'b0;
    last_clk          = pin_clk;
    last_pd           = pin_pd;
    last_hold         = chan_hold;
    last_error        = error;
    last_pins         = access_pins;
  end

  // -------------------------------------------------------------------
  // Stimulus tasks, inputs move at the falling clock edge
  // -------------------------------------------------------------------
  task automatic issue(input bit write, input bit read, input bit sleep, input bit wake,
                       input logic [1:0] row, input logic [1:0] channel);
    cmd_write   = write;
    cmd_read    = read;
    cmd_sleep   = sleep;
    cmd_wake    = wake;
    cmd_row     = row;
    cmd_channel = channel;
    @(negedge clk);
    cmd_write   = 1'b0;
    cmd_read    = 1'b0;
    cmd_sleep   = 1'b0;
    cmd_wake    = 1'b0;
  endtask

  task automatic present(input bit write, input bit read, input logic [1:0] row, input logic [1:0] channel);
    issue(write, read, 1'b0, 1'b0, row, channel);
  endtask

  task automatic present_sleep();
    issue(1'b0, 1'b0, 1'b1, 1'b0, 2'd0, 2'd0);
  endtask

  task automatic present_wake();
    issue(1'b0, 1'b0, 1'b0, 1'b1, 2'd0, 2'd0);
  endtask

  task automatic wait_idle();
    int limit = 200;
    while (busy !== 1'b0 && limit > 0) begin
      @(negedge clk);
      limit--;
    end
    if (limit == 0) fail("busy never fell");
  endtask

  task automatic idle_cycles(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic expect_rises(input int baseline, input int count, input string scenario);
    if (rises - baseline != count)
      fail($sformatf("%s: %0d accesses, expected %0d", scenario, rises - baseline, count));
  endtask

  task automatic expect_error(input logic level, input string scenario);
    if (error !== level) fail($sformatf("%s: error %b, expected %b", scenario, error, level));
  endtask

  task automatic expect_pd(input logic level, input string scenario);
    if (pin_pd !== level) fail($sformatf("%s: PD %b, expected %b", scenario, pin_pd, level));
  endtask

  // a read in every cycle until one is taken, returning the refusals
  task automatic read_when_awake(input logic [1:0] row, input logic [1:0] channel, output int refused);
    refused = 0;
    present(0, 1, row, channel);
    while (error === 1'b1 && refused < wake_cycles + 100) begin
      refused++;
      present(0, 1, row, channel);
    end
  endtask

  task automatic wait_pd_rise();
    int limit = 100;
    while (pin_pd !== 1'b1 && limit > 0) begin
      @(posedge clk);
      #1;
      limit--;
    end
    if (limit == 0) fail("PD never rose");
  endtask

  // cycles from the last PD edge to the next CLK rise
  task automatic cycles_to_rise(input realtime since, output int cycles);
    int limit = 200;
    while (pin_clk !== 1'b1 && limit > 0) begin
      @(posedge clk);
      #1;
      limit--;
    end
    cycles = int'(($realtime - 1 - since) / CYCLE_NS);
  endtask

  task automatic report();
    $display("accesses = %0d", rises);
    $display("sleeps = %0d", sleeps);
    $display("sleeps_while_busy = %0d", sleeps_busy);
    $display("writes_while_waking = %0d", writes_waking);
    $display("reads_refused_while_waking = %0d", reads_refused_waking);
    $display("commands_refused_while_asleep = %0d", refused_asleep);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  // -------------------------------------------------------------------
  // Scenarios
  // -------------------------------------------------------------------
  int       seed = 20261224;
  int       start_rises;
  int       start_sleeps;
  int       refused;
  int       cycles;
  realtime  pd_edge;
  realtime  clk_fall;

  always @(pin_pd) pd_edge = $realtime;
  always @(negedge pin_clk) clk_fall = $realtime;

  initial begin
    // power-up reset before the first clock edge, so that no flop is
    // clocked out of an unknown state ahead of it
    $timeformat(-9, 0, " ns", 10);
    #1 rst_n = 1'b0;
    idle_cycles(3);
    #7 rst_n = 1'b1;
    wait_idle();
    expect_pd(1'b0, "after reset");

    // after reset: awake, writes taken, reads only after the wake time
    start_rises = rises;
    present(0, 1, 2'd2, 2'd1);
    expect_error(1'b1, "read in the wake time after reset");
    present(1, 0, 2'd2, 2'd0);
    expect_error(1'b0, "write in the wake time after reset");
    wait_idle();
    read_when_awake(2'd2, 2'd1, refused);
    wait_idle();
    idle_cycles(2);
    expect_rises(start_rises, 2, "reads after reset");
    if (refused == 0) fail("no read was refused in the wake time after reset");

    // single write
    start_rises = rises;
    present(1, 0, 2'd1, 2'd0);
    wait_idle();
    idle_cycles(4);
    expect_rises(start_rises, 1, "single write");

    // single read
    start_rises = rises;
    present(0, 1, 2'd2, 2'd3);
    wait_idle();
    idle_cycles(4);
    expect_rises(start_rises, 1, "single read");

    // back to back, each command in the first idle cycle
    start_rises = rises;
    present(1, 0, 2'd3, 2'd2);
    wait_idle();
    present(0, 1, 2'd3, 2'd1);
    wait_idle();
    present(0, 1, 2'd0, 2'd2);
    wait_idle();
    present(1, 0, 2'd2, 2'd0);
    wait_idle();
    present(1, 0, 2'd1, 2'd3);
    wait_idle();
    idle_cycles(2);
    expect_rises(start_rises, 5, "back to back");

    // command while busy: refused, the running access goes on
    start_rises = rises;
    present(1, 0, 2'd0, 2'd0);
    idle_cycles(5);
    present(0, 1, 2'd1, 2'd1);
    expect_error(1'b1, "read during a write");
    idle_cycles(3);
    present(1, 0, 2'd2, 2'd0);
    expect_error(1'b1, "write during a write");
    wait_idle();
    expect_error(1'b1, "error held until the next accepted command");
    present(0, 1, 2'd1, 2'd1);
    expect_error(1'b0, "accepted read after a refusal");
    wait_idle();
    expect_rises(start_rises, 2, "command while busy");

    // WR and RD together while idle: no access
    start_rises = rises;
    present(1, 1, 2'd3, 2'd3);
    expect_error(1'b1, "write and read together");
    idle_cycles(30);
    expect_rises(start_rises, 0, "write and read together");
    present(1, 0, 2'd3, 2'd0);
    expect_error(1'b0, "accepted write after a refusal");
    wait_idle();
    expect_rises(start_rises, 1, "write after write and read together");

    // sleep while idle: PD rises one cycle after the command
    start_rises  = rises;
    start_sleeps = sleeps;
    present_sleep();
    expect_error(1'b0, "sleep while idle");
    @(posedge clk);
    #1 expect_pd(1'b1, "one cycle after a sleep");

    // commands while asleep: every one but wake refused
    @(negedge clk);
    present(1, 0, 2'd0, 2'd0);
    expect_error(1'b1, "write while asleep");
    present(0, 1, 2'd0, 2'd0);
    expect_error(1'b1, "read while asleep");
    present_sleep();
    expect_error(1'b1, "sleep while asleep");
    issue(1'b0, 1'b0, 1'b1, 1'b1, 2'd0, 2'd0);
    expect_error(1'b1, "sleep and wake together");
    idle_cycles(10);
    expect_pd(1'b1, "asleep after refused commands");
    expect_rises(start_rises, 0, "commands while asleep");

    // wake: PD falls at once, a read is refused and a write taken during
    // the wake time, the first read rises wake_cycles after PD fell
    present_wake();
    expect_error(1'b0, "wake while asleep");
    expect_pd(1'b0, "after a wake");
    present(0, 1, 2'd3, 2'd3);
    expect_error(1'b1, "read while waking");
    present(1, 0, 2'd3, 2'd0);
    expect_error(1'b0, "write while waking");
    wait_idle();
    read_when_awake(2'd3, 2'd3, refused);
    cycles_to_rise(pd_edge, cycles);
    if (cycles != wake_cycles) fail($sformatf("first read rose %0d cycles after PD fell, expected %0d", cycles, wake_cycles));
    wait_idle();
    present_wake();
    expect_error(1'b1, "wake while awake");
    expect_rises(start_rises, 2, "sleep and wake");

    // sleep during a read: PD rises when the read's CLK-low time is over
    start_rises = rises;
    present(0, 1, 2'd1, 2'd2);
    idle_cycles(8);
    present_sleep();
    expect_error(1'b0, "sleep during a read");
    expect_pd(1'b0, "during the read after a sleep");
    present_sleep();
    expect_error(1'b1, "second sleep on its way");
    present(1, 0, 2'd1, 2'd0);
    expect_error(1'b1, "write during a read with a sleep on its way");
    wait_pd_rise();
    cycles = int'(($realtime - clk_fall) / CYCLE_NS);
    if (cycles != READ_LOW) fail($sformatf("PD rose %0d cycles after a read's CLK fell, expected %0d", cycles, READ_LOW));
    @(negedge clk);
    present_wake();
    wait_idle();

    // sleep during a write, given in its last busy cycle
    present(1, 0, 2'd2, 2'd0);
    idle_cycles(WRITE_HIGH + WRITE_LOW - 2);
    expect_error(1'b0, "write before the sleep");
    if (busy !== 1'b1) fail("busy low before the last busy cycle of a write");
    present_sleep();
    expect_error(1'b0, "sleep in the last busy cycle of a write");
    wait_pd_rise();
    cycles = int'(($realtime - clk_fall) / CYCLE_NS);
    if (cycles != WRITE_LOW) fail($sformatf("PD rose %0d cycles after a write's CLK fell, expected %0d", cycles, WRITE_LOW));
    @(negedge clk);

    // wake in the cycle after PD rose, then sleep again while waking
    present_wake();
    if (pin_pd !== 1'b0) fail("wake right after PD rose: PD still high");
    present_sleep();
    expect_error(1'b0, "sleep while waking");
    idle_cycles(3);
    expect_pd(1'b1, "sleep while waking");
    expect_rises(start_rises, 2, "sleep during an access");

    // reset while asleep: PD low at once, reads wait for the wake time
    start_rises = rises;
    #4 rst_n = 1'b0;
    #2 expect_pd(1'b0, "reset while asleep");
    idle_cycles(2);
    #6 rst_n = 1'b1;
    idle_cycles(3);
    present_sleep();
    expect_error(1'b0, "sleep in the reset low time");
    if (busy !== 1'b1) fail("busy low in the reset low time");
    while (pin_pd !== 1'b1 && busy === 1'b1) @(negedge clk);
    expect_pd(1'b1, "sleep in the reset low time");
    present_wake();
    issue(1'b1, 1'b0, 1'b1, 1'b0, 2'd0, 2'd0);
    expect_error(1'b1, "write and sleep together");
    issue(1'b0, 1'b1, 1'b0, 1'b1, 2'd0, 2'd0);
    expect_error(1'b1, "read and wake together");
    read_when_awake(2'd0, 2'd1, refused);
    wait_idle();
    expect_rises(start_rises, 1, "reset while asleep");

    // reset in mid-read: CLK low at once, then the full read low time
    start_rises = rises;
    present(0, 1, 2'd2, 2'd2);
    idle_cycles(10);
    #4 rst_n = 1'b0;
    #2;
    if (pin_clk !== 1'b0) fail("mid-read reset: CLK still high");
    idle_cycles(2);
    #6 rst_n = 1'b1;
    @(negedge clk);
    repeat (RESET_LOW + SYNC_EDGES + 2) present(0, 1, 2'd1, 2'd1);
    read_when_awake(2'd1, 2'd1, refused);
    wait_idle();
    idle_cycles(2);
    expect_rises(start_rises, 2, "reset in mid-read");

    // random commands, sleeps, wakes and occasional resets
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      int draw;
      bit write;
      logic [3:0] several;
      draw    = {$random(seed)} % 10000;
      write   = {$random(seed)} % 2;
      several = 4'($random(seed));
      if (draw < 3) begin
        #({$random(seed)} % 9 + 1) rst_n = 1'b0;
        idle_cycles({$random(seed)} % 4 + 1);
        #({$random(seed)} % 9 + 1) rst_n = 1'b1;
        @(negedge clk);
      end else if (draw < 10) begin
        present_sleep();
      end else if (draw < 120 && (pin_pd === 1'b1 || draw < 30)) begin
        present_wake();
      end else if (draw < 200) begin
        if (several == 4'b0000 || several == 4'b0001 || several == 4'b0010 || several == 4'b0100 || several == 4'b1000)
          several = 4'b1111;
        issue(several[3], several[2], several[1], several[0], 2'($random(seed)), 2'($random(seed)));
      end else if (draw < 1000 || (draw < 4000 && busy === 1'b0)) begin
        present(write, !write, 2'($random(seed)), 2'($random(seed)));
      end else begin
        @(negedge clk);
      end
    end
    wait_idle();
    idle_cycles(2);
    report();
  end

  // A stimulus loop that waits for an edge that never comes still ends
  // with its figures.
  initial begin
    #(4 * RANDOM_CYCLES * CYCLE_NS);
    fail("stimulus did not finish");
    report();
  end

endmodule
