// Request lines

`timescale 1ns / 1ps

module taplog_request #(
    parameter real FALL_NS = 100.0,
    parameter real RISE_NS = 300.0
) (
    input  logic [1:0] pull,
    output logic       request
);

  // Wired pull-downs with the line's pull-up, seen through the receiver,
  // which inverts the line
  assign #(FALL_NS, RISE_NS) request = |pull;

endmodule
