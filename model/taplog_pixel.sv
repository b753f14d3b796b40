// Logarithmic pixel

`timescale 1ns / 1ps

module taplog_pixel #(
    parameter real N_VT = 0.035,
    parameter real IS_A = 1.0e-15,
    parameter real LEAK_A = 0.0,
    parameter real CAP_F = 100.0e-15,
    parameter real KICK_V = 0.0,
    parameter real OFFSET_V = 0.0,
    parameter real DELAY_NS = 300.0,
    parameter real LOCK_NS = 20.0,
    parameter real STEP_NS = 5.0
) (
    input  real  iph,
    input  real  vramp,
    input  real  tbus,
    input  logic pxrst,
    input  logic cmpen,
    input  logic testen,
    input  logic charge,
    input  real  charge_v,
    input  logic ack_row,
    input  logic ack_col,
    output logic row_pull,
    output logic column_pull,
    output real  vpd
);

  logic fire;
  logic fired = 1'b0;
  logic locked = 1'b0;
  logic lock_request;
  logic enable;

  // Diode node, shorted in reset and once locked, on the test bus while TESTEN
  taplog_pd #(
      .N_VT(N_VT), .IS_A(IS_A), .LEAK_A(LEAK_A), .CAP_F(CAP_F), .KICK_V(KICK_V),
      .STEP_NS(STEP_NS)
  ) diode (
      .iph(iph),
      .shorted(pxrst || locked),
      .forced(charge || testen),
      .force_v(charge ? charge_v : tbus),
      .kick(enable),
      .vpd(vpd)
  );

  // Comparator, on while CMPEN and not locked
  assign enable = cmpen && !locked;

  taplog_comparator #(
      .OFFSET_V(OFFSET_V), .DELAY_NS(DELAY_NS)
  ) comparator (
      .vramp(vramp),
      .vpd(vpd),
      .enable(enable),
      .fire(fire)
  );

  // Fire and lock latches, cleared by PXRST
  always @(posedge fire or posedge pxrst) begin
    if (pxrst) begin
      fired <= 1'b0;
    end else begin
      fired <= 1'b1;
    end
  end

  assign #(LOCK_NS, 0) lock_request = fired && !locked && ack_row && ack_col;

  always @(posedge lock_request or posedge pxrst) begin
    if (pxrst) begin
      locked <= 1'b0;
    end else begin
      locked <= 1'b1;
    end
  end

  // Open-drain pull-downs, the column one gated by ACK_ROW
  assign row_pull = fired && !locked;
  assign column_pull = fired && !locked && ack_row;

endmodule
