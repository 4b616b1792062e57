// =====================================================================
// tsb_seq_cosim.sv   tsb_seq on two vectors for ngspice d_cosim
// =====================================================================
`timescale 1ns/1ps

module tsb_seq_cosim (
  input  wire [9:0]  digital_in,
  output wire [12:0] digital_out
);

  tsb_seq sequencer (
    .clk         (digital_in[9]),
    .rst_n       (digital_in[8]),
    .cmd_write   (digital_in[7]),
    .cmd_read    (digital_in[6]),
    .cmd_sleep   (digital_in[5]),
    .cmd_wake    (digital_in[4]),
    .cmd_row     (digital_in[3:2]),
    .cmd_channel (digital_in[1:0]),
    .pin_clk     (digital_out[12]),
    .pin_wr      (digital_out[11]),
    .pin_rd      (digital_out[10]),
    .pin_d       (digital_out[9:8]),
    .pin_c       (digital_out[7:6]),
    .pin_pd      (digital_out[5]),
    .chan_hold   (digital_out[4]),
    .adc_track   (digital_out[3]),
    .adc_strobe  (digital_out[2]),
    .busy        (digital_out[1]),
    .error       (digital_out[0])
  );

endmodule
