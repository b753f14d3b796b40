// Model pixel array of the logic bench

`timescale 1ns / 1ps

module model_array #(
    parameter real N_VT = 0.035,
    parameter real IS_A = 1.0e-12,
    parameter real LEAK_A = 0.0,
    parameter real CAP_F = 100.0e-15,
    parameter real KICK_V = 0.0,
    parameter real OFFSET_V = 0.0,
    parameter real BOTTOM_V = 0.05,
    parameter real STEP_V = 0.55 / 127.0,
    parameter real NODE_STEP_NS = 250.0,
    parameter real DECISION_NS = 300.0,
    parameter real LINE_FALL_NS = 100.0,
    parameter real LINE_RISE_NS = 300.0,
    parameter real LOCK_NS = 20.0,
    parameter real ACK_COL_FALL_NS = 0.0,
    parameter int  LATE_PIXEL = -1,
    parameter real LATE_DECISION_NS = DECISION_NS,
    parameter real LATE_ROW_FALL_NS = LINE_FALL_NS,
    parameter real LATE_COLUMN_FALL_NS = LINE_FALL_NS
) (
    input  logic [6:0] code,
    input  logic       pxrst,
    input  logic       cmpen,
    input  logic       testen,
    input  logic [1:0] ack_row,
    input  logic [1:0] ack_col,
    input  real        iph [4],
    input  real        tbus [4],
    output logic [1:0] req_row,
    output logic [1:0] req_col,
    output logic [3:0] row_pull,
    output real        vramp
);

  logic [3:0] column_pull;
  logic [1:0] column_ack;

  // Ramp DAC
  taplog_ramp #(.BOTTOM_V(BOTTOM_V), .STEP_V(STEP_V)) ramp (.code(code), .vramp(vramp));

  // ACK_COL as the pixels see it. Its fall can arrive late against ACK_ROW,
  // as it does where the two wires are skewed.
  for (genvar k = 0; k < 2; k++) begin : skew
    assign #(0, ACK_COL_FALL_NS) column_ack[k] = ack_col[k];
  end

  // Pixel (x, y) at index 2 * y + x
  for (genvar i = 0; i < 4; i++) begin : pixel
    localparam int ROW = i / 2;
    localparam int COLUMN = i % 2;
    localparam real DELAY_NS = (i == LATE_PIXEL) ? LATE_DECISION_NS : DECISION_NS;

    real vpd;

    taplog_pixel #(
        .N_VT(N_VT), .IS_A(IS_A), .LEAK_A(LEAK_A), .CAP_F(CAP_F), .KICK_V(KICK_V),
        .OFFSET_V(OFFSET_V), .DELAY_NS(DELAY_NS), .LOCK_NS(LOCK_NS),
        .STEP_NS(NODE_STEP_NS)
    ) px (
        .iph(iph[i]),
        .vramp(vramp),
        .tbus(tbus[i]),
        .pxrst(pxrst),
        .cmpen(cmpen),
        .testen(testen),
        .charge(1'b0),
        .charge_v(0.0),
        .ack_row(ack_row[ROW]),
        .ack_col(column_ack[COLUMN]),
        .row_pull(row_pull[i]),
        .column_pull(column_pull[i]),
        .vpd(vpd)
    );
  end

  // Row and column request lines
  for (genvar k = 0; k < 2; k++) begin : line
    localparam bit LATE_ROW = (LATE_PIXEL >= 0) && (LATE_PIXEL / 2 == k);
    localparam bit LATE_COLUMN = (LATE_PIXEL >= 0) && (LATE_PIXEL % 2 == k);

    taplog_request #(
        .FALL_NS(LATE_ROW ? LATE_ROW_FALL_NS : LINE_FALL_NS), .RISE_NS(LINE_RISE_NS)
    ) row (
        .pull({row_pull[2 * k + 1], row_pull[2 * k]}),
        .request(req_row[k])
    );

    taplog_request #(
        .FALL_NS(LATE_COLUMN ? LATE_COLUMN_FALL_NS : LINE_FALL_NS), .RISE_NS(LINE_RISE_NS)
    ) column (
        .pull({column_pull[k + 2], column_pull[k]}),
        .request(req_col[k])
    );
  end

endmodule
