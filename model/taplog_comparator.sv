// Pixel comparator

`timescale 1ns / 1ps

module taplog_comparator #(
    parameter real OFFSET_V = 0.0,
    parameter real DELAY_NS = 300.0
) (
    input  real  vramp,
    input  real  vpd,
    input  logic enable,
    output logic fire
);

  // The output goes high DELAY_NS after the ramp passes the node by the offset,
  // and falls at once when the comparator is disabled.
  logic above;

  assign above = enable && (vramp - vpd > OFFSET_V);
  assign #(DELAY_NS, 0) fire = above;

endmodule
