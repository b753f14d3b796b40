// Frame bench of the model

`timescale 1ns / 1ps

module taplog_model_tb;

  parameter real N_VT = 0.035;
  parameter real IS_A = 1.0e-15;
  parameter real LEAK_A = 0.0;
  parameter real CAP_F = 100.0e-15;
  parameter real KICK_V = 0.0;
  parameter real OFFSET_V = 0.0;
  parameter real DELAY_NS = 300.0;
  parameter real LOCK_NS = 20.0;
  parameter real BOTTOM_V = 0.05;
  parameter real STEP_V = 0.55 / 127.0;
  parameter real FALL_NS = 100.0;
  parameter real RISE_NS = 300.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test_frame = 1'b0;
  logic       test_enable = 1'b0;
  logic [6:0] start_code = 7'd0;
  real        iph [4];
  real        charge_v [4];
  real        tbus = 0.0;
  logic       charge = 1'b0;
  logic [6:0] code;
  logic       pxrst;
  logic       cmpen;
  logic       latch_strobe;
  logic       latch_row;
  logic       latch_col;
  logic [6:0] latch_code;
  real        vramp;
  real        vpd [4];
  int         start;
  int         cycles;
  real        value;

  taplog_model #(
      .N_VT(N_VT), .IS_A(IS_A), .LEAK_A(LEAK_A), .CAP_F(CAP_F), .KICK_V(KICK_V),
      .OFFSET_V(OFFSET_V), .DELAY_NS(DELAY_NS), .LOCK_NS(LOCK_NS), .BOTTOM_V(BOTTOM_V),
      .STEP_V(STEP_V), .FALL_NS(FALL_NS), .RISE_NS(RISE_NS)
  ) dut (.*);

  // 1 MHz clock, rising edges at 0.5 us and every microsecond after
  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end

  // Print each read as the read port strobes it
  always @(negedge clk) begin
    if (latch_strobe) begin
      $display("read %0d %0d %0d at %0t", latch_col, latch_row, latch_code, $time);
    end
  end

  initial begin
    for (int i = 0; i < 4; i++) begin
      if (!$value$plusargs($sformatf("iph%0d=%%f", i), value)) begin
        $fatal(1, "photocurrent of pixel %0d missing", i);
      end
      iph[i] = value;
      charge_v[i] = 0.0;
    end
    if (!$value$plusargs("cycles=%d", cycles)) begin
      cycles = 520;
    end

    // A short frame: a test frame whose bench sets each diode node in the cycle
    // after PXRST, as the transistor bench does, with TESTEN off
    if ($value$plusargs("start=%d", start)) begin
      test_frame = 1'b1;
      start_code = start[6:0];
      for (int i = 0; i < 4; i++) begin
        if (!$value$plusargs($sformatf("charge%0d=%%f", i), value)) begin
          $fatal(1, "charge level of pixel %0d missing", i);
        end
        charge_v[i] = value;
      end
    end
    if ($value$plusargs("tbus=%f", tbus)) begin
      test_frame = 1'b1;
      test_enable = 1'b1;
    end

    rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #1500;
    if (test_frame && !test_enable) begin
      charge = 1'b1;
      #600 charge = 1'b0;
    end

    // Make every later frame a normal one, because a second test frame would
    // start from shorted nodes that no bench charges
    test_frame = 1'b0;
    test_enable = 1'b0;
    #(cycles * 1000.0 - ($time - 200.0));
    $display("done at %0t", $time);
    $finish;
  end

endmodule
