// Real-number model of the 2x2 cluster with its periphery

`timescale 1ns / 1ps

module taplog_model #(
    parameter real N_VT = 0.035,
    parameter real IS_A = 1.0e-15,
    parameter real LEAK_A = 0.0,
    parameter real CAP_F = 100.0e-15,
    parameter real KICK_V = 0.0,
    parameter real OFFSET_V = 0.0,
    parameter real DELAY_NS = 300.0,
    parameter real LOCK_NS = 20.0,
    parameter real BOTTOM_V = 0.05,
    parameter real STEP_V = 0.55 / 127.0,
    parameter real FALL_NS = 100.0,
    parameter real RISE_NS = 300.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_frame,
    input  logic       test_enable,
    input  logic [6:0] start_code,
    input  real        iph [4],
    input  real        tbus,
    input  logic       charge,
    input  real        charge_v [4],
    output logic [6:0] code,
    output logic       pxrst,
    output logic       cmpen,
    output logic       latch_strobe,
    output logic       latch_row,
    output logic       latch_col,
    output logic [6:0] latch_code,
    output real        vramp,
    output real        vpd [4]
);

  logic       testen;
  logic [1:0] ack_row;
  logic [1:0] ack_col;
  logic [1:0] req_row;
  logic [1:0] req_col;
  logic [3:0] row_pull;
  logic [3:0] column_pull;

  // Ramp DAC
  taplog_ramp #(.BOTTOM_V(BOTTOM_V), .STEP_V(STEP_V)) ramp (.code(code), .vramp(vramp));

  // Pixel (x, y) at index 2 * y + x
  for (genvar i = 0; i < 4; i++) begin : pixel
    localparam int ROW = i / 2;
    localparam int COLUMN = i % 2;

    taplog_pixel #(
        .N_VT(N_VT), .IS_A(IS_A), .LEAK_A(LEAK_A), .CAP_F(CAP_F), .KICK_V(KICK_V),
        .OFFSET_V(OFFSET_V), .DELAY_NS(DELAY_NS), .LOCK_NS(LOCK_NS)
    ) px (
        .iph(iph[i]),
        .vramp(vramp),
        .tbus(tbus),
        .pxrst(pxrst),
        .cmpen(cmpen),
        .testen(testen),
        .charge(charge),
        .charge_v(charge_v[i]),
        .ack_row(ack_row[ROW]),
        .ack_col(ack_col[COLUMN]),
        .row_pull(row_pull[i]),
        .column_pull(column_pull[i]),
        .vpd(vpd[i])
    );
  end

  // Row and column request lines
  for (genvar k = 0; k < 2; k++) begin : line
    taplog_request #(.FALL_NS(FALL_NS), .RISE_NS(RISE_NS)) row (
        .pull({row_pull[2 * k + 1], row_pull[2 * k]}),
        .request(req_row[k])
    );
    taplog_request #(.FALL_NS(FALL_NS), .RISE_NS(RISE_NS)) column (
        .pull({column_pull[k + 2], column_pull[k]}),
        .request(req_col[k])
    );
  end

  // Readout controller, the RTL itself
  readout_ctrl controller (
      .clk(clk),
      .rst_n(rst_n),
      .test_frame(test_frame),
      .test_enable(test_enable),
      .start_code(start_code),
      .req_row(req_row),
      .req_col(req_col),
      .code(code),
      .pxrst(pxrst),
      .cmpen(cmpen),
      .testen(testen),
      .ack_row(ack_row),
      .ack_col(ack_col),
      .latch_strobe(latch_strobe),
      .latch_row(latch_row),
      .latch_col(latch_col),
      .latch_code(latch_code),
      .pixel_code(),
      .pixel_valid(),
      .pixel_reads()
  );

endmodule
