// Readout controller co-simulation wrapper

`timescale 1ns / 1ps

// d_cosim reorders named ports, so every signal travels in one of two vectors.
//
// | bit   | din         | bit   | dout         |
// |-------|-------------|-------|--------------|
// | 0     | clk         | 6:0   | code         |
// | 1     | rst_n       | 7     | pxrst        |
// | 2     | test_frame  | 8     | cmpen        |
// | 3     | test_enable | 9     | testen       |
// | 10:4  | start_code  | 11:10 | ack_row      |
// | 12:11 | req_row     | 13:12 | ack_col      |
// | 14:13 | req_col     | 14    | latch_strobe |
// |       |             | 15    | latch_row    |
// |       |             | 16    | latch_col    |
// |       |             | 23:17 | latch_code   |
module readout_ctrl_cosim (
    input  logic [14:0] din,
    output logic [23:0] dout
);

  logic [27:0] pixel_code;
  logic [3:0]  pixel_valid;
  logic [7:0]  pixel_reads;

  readout_ctrl controller (
      .clk(din[0]),
      .rst_n(din[1]),
      .test_frame(din[2]),
      .test_enable(din[3]),
      .start_code(din[10:4]),
      .req_row(din[12:11]),
      .req_col(din[14:13]),
      .code(dout[6:0]),
      .pxrst(dout[7]),
      .cmpen(dout[8]),
      .testen(dout[9]),
      .ack_row(dout[11:10]),
      .ack_col(dout[13:12]),
      .latch_strobe(dout[14]),
      .latch_row(dout[15]),
      .latch_col(dout[16]),
      .latch_code(dout[23:17]),
      .pixel_code(pixel_code),
      .pixel_valid(pixel_valid),
      .pixel_reads(pixel_reads)
  );

endmodule
