// Photodiode node

`timescale 1ns / 1ps

module taplog_pd #(
    parameter real N_VT = 0.035,
    parameter real IS_A = 1.0e-15,
    parameter real LEAK_A = 0.0,
    parameter real CAP_F = 100.0e-15,
    parameter real KICK_V = 0.0,
    parameter real STEP_NS = 5.0
) (
    input  real  iph,
    input  logic shorted,
    input  logic forced,
    input  real  force_v,
    input  logic kick,
    output real  vpd
);

  // C dV/dt = Iph - Ileak - IS (exp(V / n Vt) - 1)
  // With u = exp(-V / n Vt) the node equation is linear in u:
  // du/dt = -(Inet / (C n Vt)) (u - IS / Inet), Inet = Iph - Ileak + IS,
  // so each step takes the exact solution and stays stable at 10 uA.
  real v = 0.0;
  real inet;
  real u;
  real u_final;

  assign vpd = v;

  always begin
    #(STEP_NS);
    if (shorted) begin
      v = 0.0;
    end else if (forced) begin
      v = force_v;
    end else begin
      inet = iph - LEAK_A + IS_A;
      if (inet < IS_A * 1.0e-6) begin
        inet = IS_A * 1.0e-6;
      end
      u = $exp(-v / N_VT);
      u_final = IS_A / inet;
      u = u_final + (u - u_final) * $exp(-inet * STEP_NS * 1.0e-9 / (CAP_F * N_VT));
      v = -N_VT * $ln(u);
    end
  end

  // CMPEN's charge injection on a floating node
  always @(posedge kick) begin
    if (!shorted && !forced) begin
      v = v + KICK_V;
    end
  end

endmodule
