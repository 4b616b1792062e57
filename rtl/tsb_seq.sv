// =====================================================================
// tsb_seq.sv   access sequencer of the sample memory macro
// =====================================================================
`timescale 1ns/1ps

module tsb_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmd_write,
  input  logic       cmd_read,
  input  logic       cmd_sleep,
  input  logic       cmd_wake,
  input  logic [1:0] cmd_row,
  input  logic [1:0] cmd_channel,
  output logic       pin_clk,
  output logic       pin_wr,
  output logic       pin_rd,
  output logic [1:0] pin_d,
  output logic [1:0] pin_c,
  output logic       pin_pd,
  output logic       chan_hold,
  output logic       adc_track,
  output logic       adc_strobe,
  output logic       busy,
  output logic       error
);

  // -------------------------------------------------------------------
  // Cycle counts
  // -------------------------------------------------------------------
  localparam int WRITE_HIGH = 11;
  localparam int READ_HIGH  = 21;
  localparam int WRITE_LOW  = 6;
  localparam int READ_LOW   = 15;
  localparam int PIN_HOLD   = 2;
  localparam int RESET_LOW  = 15;

  // The CLK-low time is the pin hold, the rest, and the next access's
  // command and setup cycles, so busy ends two cycles before it does.
  localparam int WRITE_REST = WRITE_LOW - PIN_HOLD - 2;
  localparam int READ_REST  = READ_LOW - PIN_HOLD - 2;

  localparam logic [2:0] IDLE    = 3'd0;
  localparam logic [2:0] SETUP   = 3'd1;
  localparam logic [2:0] HIGH    = 3'd2;
  localparam logic [2:0] HOLD    = 3'd3;
  localparam logic [2:0] REST    = 3'd4;
  localparam logic [2:0] RECOVER = 3'd5;
  localparam logic [2:0] DOZE    = 3'd6;

  // Cycles from PD falling to the earliest CLK rise of a read (at least 2).
  // 5 us, about twice the slowest corner's measured wake time of 2.6 us.
  localparam int WAKE_CYCLES = 250;

  localparam int                    WAKE_WIDTH = $clog2(WAKE_CYCLES);
  localparam logic [WAKE_WIDTH-1:0] WAKE_LOAD  = WAKE_CYCLES - 2;

  // -------------------------------------------------------------------
  // Reset synchroniser
  // -------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // -------------------------------------------------------------------
  // Command decode
  // -------------------------------------------------------------------
  logic [2:0]            state;
  logic [4:0]            count;
  logic                  reading;
  logic [WAKE_WIDTH-1:0] wake_left;
  logic                  sleep_pending, sleep_next;
  logic [2:0]            commands;
  logic                  request, single, waking;
  logic                  accept_write, accept_read, accept_sleep, accept_wake, accept;

  assign commands = 3'(cmd_write) + 3'(cmd_read) + 3'(cmd_sleep) + 3'(cmd_wake);
  assign request  = commands != 3'd0;
  assign single   = commands == 3'd1;
  assign waking   = wake_left != '0;

  assign accept_write = single && cmd_write && !busy && !pin_pd;
  assign accept_read  = single && cmd_read && !busy && !pin_pd && !waking;
  assign accept_sleep = single && cmd_sleep && !pin_pd && !sleep_pending;
  assign accept_wake  = single && cmd_wake && pin_pd;
  assign accept       = accept_write || accept_read || accept_sleep || accept_wake;
  assign sleep_next   = sleep_pending || accept_sleep;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     error <= 1'b0;
    else if (request) error <= !accept;

  // -------------------------------------------------------------------
  // Power-down and wake count
  // -------------------------------------------------------------------
  // Reset leaves PD low and starts the wake count, because a reset while
  // asleep drops PD at once and the amplifier is not up for the next read.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      wake_left     <= WAKE_LOAD;
      sleep_pending <= 1'b0;
    end else begin
      if (accept_sleep)
        sleep_pending <= 1'b1;
      else if (state == DOZE)
        sleep_pending <= 1'b0;

      if (accept_wake)
        wake_left <= WAKE_LOAD;
      else if (waking)
        wake_left <= wake_left - 1'b1;
    end
  end

  // -------------------------------------------------------------------
  // Access sequence
  // -------------------------------------------------------------------
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= RECOVER;
      count      <= 5'(RESET_LOW - 1);
      reading    <= 1'b0;
      pin_clk    <= 1'b0;
      pin_wr     <= 1'b0;
      pin_rd     <= 1'b0;
      pin_d      <= 2'b00;
      pin_c      <= 2'b00;
      pin_pd     <= 1'b0;
      chan_hold  <= 1'b0;
      adc_track  <= 1'b0;
      adc_strobe <= 1'b0;
      busy       <= 1'b1;
    end else begin
      adc_strobe <= 1'b0;

      if (accept_wake) pin_pd <= 1'b0;

      case (state)
        IDLE:
          if (sleep_next) begin
            state <= DOZE;
            busy  <= 1'b1;
          end else if (accept_write || accept_read) begin
            state     <= SETUP;
            reading   <= cmd_read;
            pin_wr    <= cmd_write;
            pin_rd    <= cmd_read;
            pin_d     <= cmd_row;
            pin_c     <= cmd_read ? cmd_channel : 2'b00;
            chan_hold <= cmd_write;
            busy      <= 1'b1;
          end

        SETUP: begin
          state   <= HIGH;
          count   <= reading ? 5'(READ_HIGH - 1) : 5'(WRITE_HIGH - 1);
          pin_clk <= 1'b1;
        end

        HIGH: begin
          adc_track  <= reading && count > 5'd1;
          adc_strobe <= reading && count == 5'd1;
          if (count == 5'd0) begin
            state   <= HOLD;
            count   <= 5'(PIN_HOLD - 1);
            pin_clk <= 1'b0;
          end else begin
            count <= count - 5'd1;
          end
        end

        HOLD:
          if (count == 5'd0) begin
            state     <= REST;
            count     <= reading ? 5'(READ_REST - 1) : 5'(WRITE_REST - 1);
            pin_wr    <= 1'b0;
            pin_rd    <= 1'b0;
            pin_d     <= 2'b00;
            pin_c     <= 2'b00;
            chan_hold <= 1'b0;
          end else begin
            count <= count - 5'd1;
          end

        // A sleep taken during an access or the reset low time keeps busy
        // high, so PD rises in the cycle that the next CLK rise could take.
        REST, RECOVER:
          if (count == 5'd0) begin
            state <= IDLE;
            busy  <= sleep_next;
          end else begin
            count <= count - 5'd1;
          end

        DOZE: begin
          state  <= IDLE;
          pin_pd <= 1'b1;
          busy   <= 1'b0;
        end

        default: begin
          state   <= RECOVER;
          count   <= 5'(RESET_LOW - 1);
          pin_clk <= 1'b0;
          busy    <= 1'b1;
        end
      endcase
    end
  end

endmodule
