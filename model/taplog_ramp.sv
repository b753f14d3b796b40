// Ramp DAC

`timescale 1ns / 1ps

module taplog_ramp #(
    parameter real BOTTOM_V = 0.05,
    parameter real STEP_V = 0.55 / 127.0
) (
    input  logic [6:0] code,
    output real        vramp
);

  assign vramp = BOTTOM_V + code * STEP_V;

endmodule
