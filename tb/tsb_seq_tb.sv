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
  localparam int RANDOM_CYCLES = 6000;
  localparam int SHOWN         = 20;
  localparam int FOREVER       = 32'h7fff_ffff;

  // -------------------------------------------------------------------
  // Device under test
  // -------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmd_write = 1'b0;
  logic       cmd_read = 1'b0;
  logic [1:0] cmd_row = 2'b00;
  logic [1:0] cmd_channel = 2'b00;
  logic       pin_clk, pin_wr, pin_rd, chan_hold, adc_track, adc_strobe, busy, error;
  logic [1:0] pin_d, pin_c;

  tsb_seq dut (.*);

  always #(CYCLE_NS / 2) clk = ~clk;

  wire [11:0] outputs = {pin_clk, pin_wr, pin_rd, pin_d, pin_c, chan_hold, adc_track, adc_strobe, busy, error};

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
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
    if (found > 0) begin
      unknown_outputs += found;
      if (unknown_outputs <= SHOWN) $display("UNKNOWN %t (%s): outputs %b", $time, where, outputs);
    end
  endfunction

  // -------------------------------------------------------------------
  // Reference model: each accepted command laid out on a cycle timeline
  // -------------------------------------------------------------------
  int         edge_index = 0;
  int         sync_edges = 0;
  int         recover_until = FOREVER;
  bit         access_live = 1'b0;
  int         access_start;
  bit         access_read;
  logic [1:0] access_row, access_channel;
  bit         model_error = 1'b0;
  logic [11:0] expected = 12'bx;

  function automatic logic [11:0] predict(input int cycle);
    int  high, low;
    bit  clk_high, pins_on, tracking, strobing, busy_now;
    logic [1:0] row, channel;
    high     = access_read ? READ_HIGH : WRITE_HIGH;
    low      = access_read ? READ_LOW : WRITE_LOW;
    clk_high = access_live && cycle >= access_start + 1 && cycle < access_start + 1 + high;
    pins_on  = access_live && cycle >= access_start && cycle < access_start + 1 + high + PIN_HOLD;
    tracking = access_live && access_read && cycle >= access_start + 2 && cycle < access_start + high;
    strobing = access_live && access_read && cycle == access_start + high;
    busy_now = cycle < recover_until || (access_live && cycle < access_start + 1 + high + low - 2);
    row      = pins_on ? access_row : 2'b00;
    channel  = pins_on && access_read ? access_channel : 2'b00;
    return {clk_high, pins_on && !access_read, pins_on && access_read, row, channel,
            pins_on && !access_read, tracking, strobing, busy_now, model_error};
  endfunction

  function automatic void model_reset();
    sync_edges    = 0;
    recover_until = FOREVER;
    access_live   = 1'b0;
    model_error   = 1'b0;
    expected      = predict(edge_index);
  endfunction

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    edge_index++;
    if (rst_n === 1'b1) begin
      if (sync_edges >= SYNC_EDGES) begin
        if (cmd_write || cmd_read) begin
          if (expected[1] || (cmd_write && cmd_read)) begin
            model_error = 1'b1;
          end else begin
            access_live    = 1'b1;
            access_start   = edge_index;
            access_read    = cmd_read;
            access_row     = cmd_row;
            access_channel = cmd_channel;
            model_error    = 1'b0;
          end
        end
      end else if (sync_edges == SYNC_EDGES - 1) begin
        recover_until = edge_index + RESET_LOW;
      end
      if (sync_edges < SYNC_EDGES) sync_edges++;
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
        fail($sformatf("outputs %b, model %b (clk wr rd d1 d0 c1 c0 hold track strobe busy error)",
                       outputs, expected));
    end
  end

  // -------------------------------------------------------------------
  // Pin timing monitor, from the waveforms alone
  // -------------------------------------------------------------------
  logic [11:0] last;
  logic [5:0]  held_pins;
  int  high_cycles = 0;
  int  low_cycles = 0;
  int  low_needed = RESET_LOW;
  int  hold_left = 0;
  int  rises = 0;
  int  edges_released = 0;
  int  busy_after_release = 0;
  bit  in_high = 1'b0;
  bit  read_access = 1'b0;
  bit  reset_since_check = 1'b0;
  bit  reset_at_edge = 1'b1;
  bit  counting_release = 1'b0;
  bit  accepted_at_edge = 1'b0;
  bit  refused_at_edge = 1'b0;
  bit  accepted_before = 1'b0;
  bit  idle_before = 1'b0;

  always @(negedge rst_n) begin
    reset_seen        = 1'b1;
    reset_since_check = 1'b1;
    edges_released    = 0;
    #1;
    count_unknown("reset asserted");
    if (pin_clk !== 1'b0) fail("CLK not low at once after reset");
    if (busy !== 1'b1) fail("busy not high at once after reset");
  end

  // Commands count only from the third edge after release, once the
  // reset synchroniser has let the sequencer go.
  always @(posedge clk) begin
    reset_at_edge    = rst_n !== 1'b1;
    edges_released   = reset_at_edge ? 0 : edges_released + 1;
    accepted_before  = accepted_at_edge;
    accepted_at_edge = edges_released > SYNC_EDGES && idle_before && (cmd_write ^ cmd_read);
    refused_at_edge  = edges_released > SYNC_EDGES && (cmd_write || cmd_read) && !accepted_at_edge;
  end

  always @(posedge clk) begin
    #(CYCLE_NS / 4);
    if (reset_seen && !reset_since_check && !reset_at_edge && rst_n === 1'b1) begin
      // access framing
      if (pin_clk && !last[11]) begin
        rises++;
        if (low_cycles < low_needed)
          fail($sformatf("CLK low %0d cycles before a rise, at least %0d", low_cycles, low_needed));
        if (!accepted_before) fail("CLK rose without an accepted command");
        if (last[10:5] !== outputs[10:5]) fail("pins changed as CLK rose (no setup cycle)");
        if (!(pin_wr ^ pin_rd)) fail("CLK rose without exactly one of WR and RD");
        if (pin_wr && !last[4]) fail("chan_hold not set in the setup cycle");
        in_high     = 1'b1;
        high_cycles = 1;
        held_pins   = outputs[10:5];
        read_access = pin_rd;
      end else if (pin_clk && in_high) begin
        high_cycles++;
        if (outputs[10:5] !== held_pins) fail("pins changed while CLK high");
      end else if (!pin_clk && last[11] && in_high) begin
        if (high_cycles != (read_access ? READ_HIGH : WRITE_HIGH))
          fail($sformatf("CLK high %0d cycles for a %s", high_cycles, read_access ? "read" : "write"));
        in_high    = 1'b0;
        low_cycles = 1;
        low_needed = read_access ? READ_LOW : WRITE_LOW;
        hold_left  = PIN_HOLD;
      end else if (!pin_clk) begin
        low_cycles++;
      end
      if (accepted_at_edge && (pin_clk || !(pin_wr ^ pin_rd))) fail("accepted command did not start a setup cycle");

      // pin hold after the fall
      if (hold_left > 0) begin
        if (outputs[10:5] !== held_pins) fail("pins changed within the hold after CLK fell");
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
      if (!refused_at_edge && !accepted_at_edge && error !== last[0]) fail("error changed without a command");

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
    end
    idle_before       = busy === 1'b0;
    reset_since_check = 1'b0;
    last              = outputs;
  end

  // -------------------------------------------------------------------
  // Stimulus tasks, inputs move at the falling clock edge
  // -------------------------------------------------------------------
  task automatic present(input bit write, input bit read, input logic [1:0] row, input logic [1:0] channel);
    cmd_write   = write;
    cmd_read    = read;
    cmd_row     = row;
    cmd_channel = channel;
    @(negedge clk);
    cmd_write   = 1'b0;
    cmd_read    = 1'b0;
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

  // -------------------------------------------------------------------
  // Scenarios
  // -------------------------------------------------------------------
  int seed = 20261224;
  int start_rises;

  initial begin
    // power-up reset before the first clock edge, so that no flop is
    // clocked out of an unknown state ahead of it
    $timeformat(-9, 0, " ns", 10);
    #1 rst_n = 1'b0;
    idle_cycles(3);
    #7 rst_n = 1'b1;
    wait_idle();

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
    wait_idle();
    idle_cycles(2);
    expect_rises(start_rises, 2, "reset in mid-read");

    // random commands, occasional resets
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      int draw;
      bit write;
      draw  = {$random(seed)} % 1000;
      write = {$random(seed)} % 2;
      if (draw < 3) begin
        #({$random(seed)} % 9 + 1) rst_n = 1'b0;
        idle_cycles({$random(seed)} % 4 + 1);
        #({$random(seed)} % 9 + 1) rst_n = 1'b1;
        @(negedge clk);
      end else if (draw < 20) begin
        present(1'b1, 1'b1, 2'($random(seed)), 2'($random(seed)));
      end else if (draw < 100 || (draw < 400 && busy === 1'b0)) begin
        present(write, !write, 2'($random(seed)), 2'($random(seed)));
      end else begin
        @(negedge clk);
      end
    end
    wait_idle();
    idle_cycles(2);

    $display("accesses = %0d", rises);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
