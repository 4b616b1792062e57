// =====================================================================
// tsb_seq.sv   access sequencer of the sample memory macro
// =====================================================================
`timescale 1ns/1ps

module tsb_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmd_write,
  input  logic       cmd_read,
  input  logic [1:0] cmd_row,
  input  logic [1:0] cmd_channel,
  output logic       pin_clk,
  output logic       pin_wr,
  output logic       pin_rd,
  output logic [1:0] pin_d,
  output logic [1:0] pin_c,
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
  logic request, accept;

  assign request = cmd_write | cmd_read;
  assign accept  = request && !busy && !(cmd_write && cmd_read);

  // -------------------------------------------------------------------
  // Access sequence
  // -------------------------------------------------------------------
  logic [2:0] state;
  logic [4:0] count;
  logic       reading;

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
      chan_hold  <= 1'b0;
      adc_track  <= 1'b0;
      adc_strobe <= 1'b0;
      busy       <= 1'b1;
      error      <= 1'b0;
    end else begin
      adc_strobe <= 1'b0;

      if (request && !accept) error <= 1'b1;

      case (state)
        IDLE:
          if (accept) begin
            state     <= SETUP;
            reading   <= cmd_read;
            pin_wr    <= cmd_write;
            pin_rd    <= cmd_read;
            pin_d     <= cmd_row;
            pin_c     <= cmd_read ? cmd_channel : 2'b00;
            chan_hold <= cmd_write;
            busy      <= 1'b1;
            error     <= 1'b0;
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

        REST, RECOVER:
          if (count == 5'd0) begin
            state <= IDLE;
            busy  <= 1'b0;
          end else begin
            count <= count - 5'd1;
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
