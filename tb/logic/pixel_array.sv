// Behavioural 2x2 pixel array

`timescale 1ns / 1ps

module pixel_array #(
    parameter int  DECISION_NS = 300,
    parameter int  LINE_FALL_NS = 100,
    parameter int  LINE_RISE_NS = 300,
    parameter real LOCK_NS = 20.0,
    parameter real ACK_COL_FALL_NS = 0.0
) (
    input  logic [6:0] code,
    input  logic       cmpen,
    input  logic       pxrst,
    input  logic [1:0] ack_row,
    input  logic [1:0] ack_col,
    output logic [1:0] req_row,
    output logic [1:0] req_col
);

  // Crossing code of pixel (x, y) at index 2 * y + x, or -1 for a dark pixel.
  // The comparator fires while that code or a higher one is on the ramp.
  int crossing [4];

  initial begin
    for (int i = 0; i < 4; i++) begin
      crossing[i] = -1;
    end
  end

  logic [3:0] above;
  logic [3:0] trip;
  logic [3:0] fired = 4'b0000;
  logic [3:0] locked = 4'b0000;
  logic [3:0] lock_request;
  logic [3:0] row_pull;
  logic [3:0] column_pull;
  logic [3:0] row_pull_late;
  logic [3:0] column_pull_late;
  logic [1:0] column_ack;

  // ACK_COL as the pixels see it. Its fall can arrive late against ACK_ROW,
  // as it does where the two wires are skewed.
  for (genvar k = 0; k < 2; k++) begin : column
    assign #(0, ACK_COL_FALL_NS) column_ack[k] = ack_col[k];
  end

  for (genvar i = 0; i < 4; i++) begin : pixel
    localparam int ROW = i / 2;
    localparam int COLUMN = i % 2;

    // Delays of this pixel, which a case may change
    real decision = DECISION_NS;
    real row_fall = LINE_FALL_NS;
    real column_fall = LINE_FALL_NS;

    // Comparator with its decision delay
    assign above[i] = cmpen && (crossing[i] >= 0) && (int'(code) >= crossing[i]);
    assign #(decision, 0) trip[i] = above[i];

    // Fire and lock latches, cleared by PXRST
    always @(posedge trip[i] or posedge pxrst) begin
      if (pxrst) begin
        fired[i] <= 1'b0;
      end else begin
        fired[i] <= 1'b1;
      end
    end

    // Lock stack of ACK_ROW, ACK_COL and the request in series
    assign #(LOCK_NS, 0) lock_request[i] = fired[i] && !locked[i] && ack_row[ROW]
        && column_ack[COLUMN];

    always @(posedge lock_request[i] or posedge pxrst) begin
      if (pxrst) begin
        locked[i] <= 1'b0;
      end else begin
        locked[i] <= 1'b1;
      end
    end

    // Open-drain pull-downs, the column one gated by ACK_ROW
    assign row_pull[i] = fired[i] && !locked[i];
    assign column_pull[i] = fired[i] && !locked[i] && ack_row[ROW];
    assign #(row_fall, 0) row_pull_late[i] = row_pull[i];
    assign #(column_fall, 0) column_pull_late[i] = column_pull[i];
  end

  // Wired lines seen through the receivers, which invert them. A pull-up
  // edge arrives LINE_RISE_NS after the last pull-down lets go.
  for (genvar k = 0; k < 2; k++) begin : line
    assign #(0, LINE_RISE_NS) req_row[k] = row_pull_late[2 * k] || row_pull_late[2 * k + 1];
    assign #(0, LINE_RISE_NS) req_col[k] = column_pull_late[k] || column_pull_late[k + 2];
  end

endmodule
