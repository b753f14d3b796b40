// Readout controller testbench

`timescale 1ns / 1ps

module readout_ctrl_tb;

  parameter int DECISION_NS = 300;
  parameter int LINE_FALL_NS = 100;
  parameter int LINE_RISE_NS = 300;
  parameter int LOCK_NS = 20;

  localparam int FRAME_CYCLES = 512;
  localparam int RAMP_START = 384;
  localparam int CYCLE_LIMIT = 80 * FRAME_CYCLES;

  // Controller and pixel array
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test_frame = 1'b0;
  logic        test_enable = 1'b0;
  logic [6:0]  start_code = 7'd0;
  logic [1:0]  req_row;
  logic [1:0]  req_col;
  logic [6:0]  code;
  logic        pxrst;
  logic        cmpen;
  logic        testen;
  logic [1:0]  ack_row;
  logic [1:0]  ack_col;
  logic        latch_strobe;
  logic        latch_row;
  logic        latch_col;
  logic [6:0]  latch_code;
  logic [27:0] pixel_code;
  logic [3:0]  pixel_valid;
  logic [7:0]  pixel_reads;

  readout_ctrl dut (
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
      .pixel_code(pixel_code),
      .pixel_valid(pixel_valid),
      .pixel_reads(pixel_reads)
  );

  pixel_array #(
      .DECISION_NS(DECISION_NS),
      .LINE_FALL_NS(LINE_FALL_NS),
      .LINE_RISE_NS(LINE_RISE_NS),
      .LOCK_NS(LOCK_NS)
  ) array (
      .code(code),
      .cmpen(cmpen),
      .pxrst(pxrst),
      .ack_row(ack_row),
      .ack_col(ack_col),
      .req_row(req_row),
      .req_col(req_col)
  );

  // 1 MHz clock
  always #500 clk = !clk;

  // Bench state
  string  case_name = "reset";
  int     failures = 0;
  int     unknown_bits = 0;
  bit     count_unknown = 1'b0;
  int     tick = 0;
  int     frame_cycle = FRAME_CYCLES - 1;
  int     frame_tick = 0;
  bit     frame_test = 1'b0;
  int     frame_start_code = 0;
  bit     frame_fault = 1'b0;
  bit     ramp_over = 1'b0;
  int     ramp_end_cycle = -1;
  int     last_ramp_end = -1;
  int     last_code = 0;
  logic   frame_testen = 1'b0;
  int     reads [$];
  int     got [$];
  int     case_tick = 0;
  int     want [4];
  int     other [4];

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", case_name, what);
  endtask

  function automatic string pixel_name(input int index);
    return $sformatf("pixel (%0d,%0d)", index % 2, index / 2);
  endfunction

  // Fields of a read entry
  function automatic int entry_pixel(input int entry);
    return (entry / 256) % 4;
  endfunction

  function automatic int entry_code(input int entry);
    return entry % 256;
  endfunction

  function automatic int entry_tick(input int entry);
    return entry / 1024;
  endfunction

  task automatic expect_codes(input int a, input int b, input int c, input int d);
    want[0] = a;
    want[1] = b;
    want[2] = c;
    want[3] = d;
    for (int i = 0; i < 4; i++) begin
      other[i] = -1;
    end
  endtask

  function automatic int unknown_count();
    logic [63:0] outputs;
    int n;
    outputs = {code, pxrst, cmpen, testen, ack_row, ack_col, latch_strobe, latch_row,
               latch_col, latch_code, pixel_code, pixel_valid, pixel_reads};
    n = 0;
    for (int k = 0; k < 64; k++) begin
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        n++;
      end
    end
    return n;
  endfunction

  // Count unknown output bits on both clock edges
  always @(posedge clk or negedge clk) begin
    #1;
    if (count_unknown) begin
      unknown_bits += unknown_count();
    end
  end

  // Check the frame sequence once a cycle
  task automatic timing_fault(input string what);
    if (!frame_fault) begin
      fail($sformatf("cycle %0d: %s", frame_cycle, what));
    end
    frame_fault = 1'b1;
  endtask

  task automatic check_cycle();
    int want_code;
    bit want_cmpen;
    if (pxrst !== (frame_cycle == 0)) begin
      timing_fault($sformatf("PXRST is %b", pxrst));
    end
    if (!frame_test) begin
      want_cmpen = (frame_cycle >= RAMP_START);
      want_code = want_cmpen ? frame_cycle - RAMP_START : 0;
      if (cmpen !== want_cmpen || code !== want_code) begin
        timing_fault($sformatf("CMPEN %b code %0d in a normal frame", cmpen, code));
      end
    end else if (frame_cycle == 0) begin
      if (cmpen !== 1'b0 || code !== frame_start_code) begin
        timing_fault($sformatf("CMPEN %b code %0d at a test frame start", cmpen, code));
      end
    end else if (ramp_over) begin
      if (cmpen !== 1'b0 || code !== 0) begin
        timing_fault($sformatf("CMPEN %b code %0d after the test ramp", cmpen, code));
      end
    end else if (cmpen !== 1'b1) begin
      ramp_over = 1'b1;
      ramp_end_cycle = frame_cycle;
      if (frame_cycle == 1 || last_code != 127 || code !== 0) begin
        timing_fault($sformatf("test ramp stopped at code %0d", last_code));
      end
    end else if (!(code == last_code || (frame_cycle > 1 && code == last_code + 1))) begin
      timing_fault($sformatf("test code went from %0d to %0d", last_code, code));
    end
    if (!$onehot0(ack_row) || !$onehot0(ack_col) || (ack_col != 2'b00 && ack_row == 2'b00)) begin
      timing_fault($sformatf("acknowledges row %b column %b", ack_row, ack_col));
    end
    if (cmpen !== 1'b1 && (ack_row !== 2'b00 || ack_col !== 2'b00)) begin
      timing_fault("acknowledge outside the ramp");
    end
    last_code = code;
  endtask

  always @(posedge clk) begin
    #1;
    tick++;
    if (tick > CYCLE_LIMIT) begin
      $display("bench stopped: cycle limit reached");
      $fatal(1);
    end
    if (rst_n !== 1'b1) begin
      frame_cycle = FRAME_CYCLES - 1;
    end else begin
      if (pxrst === 1'b1) begin
        if (frame_cycle != FRAME_CYCLES - 1) begin
          fail($sformatf("PXRST in cycle %0d", frame_cycle + 1));
        end
        frame_cycle = 0;
        frame_tick = tick;
        frame_test = test_frame;
        frame_start_code = start_code;
        frame_fault = 1'b0;
        ramp_over = 1'b0;
        last_ramp_end = ramp_end_cycle;
        ramp_end_cycle = -1;
      end else begin
        frame_cycle++;
      end
      if (frame_cycle == 1) begin
        frame_testen = testen;
      end
      check_cycle();
    end
    // Pack tick, pixel and code into one entry, because Icarus keeps no
    // queues of structures
    if (latch_strobe === 1'b1) begin
      reads.push_back(1024 * tick + 256 * {latch_row, latch_col} + latch_code);
    end
  end

  // TESTEN may move only inside the PXRST pulse
  always @(testen) begin
    if (rst_n === 1'b1 && pxrst !== 1'b1) begin
      fail("TESTEN changed outside PXRST");
    end
  end

  // Run one frame from its first cycle to the middle of the next frame's
  // first cycle, where the last possible latch has been strobed
  task automatic run_frame(input bit test, input int first_code, input bit enable_test,
                           input int a, input int b, input int c, input int d);
    while (frame_cycle != FRAME_CYCLES - 1) begin
      @(negedge clk);
    end
    test_frame = test;
    start_code = first_code[6:0];
    test_enable = enable_test;
    @(negedge clk);
    test_frame = 1'b0;
    array.crossing[0] = a;
    array.crossing[1] = b;
    array.crossing[2] = c;
    array.crossing[3] = d;
    case_tick = frame_tick;
    do begin
      @(negedge clk);
    end while (frame_cycle != 0);
    for (int i = 0; i < 4; i++) begin
      array.crossing[i] = -1;
    end
    got.delete();
    foreach (reads[k]) begin
      if (entry_tick(reads[k]) > case_tick && entry_tick(reads[k]) <= frame_tick) begin
        got.push_back(reads[k]);
      end
    end
  endtask

  // Frame cycle in which a read was latched
  function automatic int latch_cycle(input int entry);
    return entry_tick(entry) - 1 - case_tick;
  endfunction

  // Compare every pixel's reads and readback with the expected code, or
  // with an alternative code where one is allowed, or -1 for no read
  task automatic check_pixels();
    int count;
    int value;
    for (int i = 0; i < 4; i++) begin
      count = 0;
      value = -1;
      foreach (got[k]) begin
        if (entry_pixel(got[k]) == i) begin
          count++;
          value = entry_code(got[k]);
        end
      end
      if (want[i] < 0) begin
        if (count != 0 || pixel_valid[i] !== 1'b0) begin
          fail($sformatf("%s read %0d times, expected none", pixel_name(i), count));
        end
      end else begin
        if (count != 1 || pixel_reads[2*i+:2] !== 2'd1) begin
          fail($sformatf("%s read %0d times (count %0d), expected once", pixel_name(i), count,
                         pixel_reads[2*i+:2]));
        end else if (value != want[i] && value != other[i]) begin
          fail($sformatf("%s read code %0d, expected %0d", pixel_name(i), value, want[i]));
        end else if (pixel_valid[i] !== 1'b1 || pixel_code[7*i+:7] !== value) begin
          fail($sformatf("%s readback %b/%0d differs from its latch %0d", pixel_name(i),
                         pixel_valid[i], pixel_code[7*i+:7], value));
        end
      end
    end
  endtask

  // Latency of a lone pixel from its crossing cycle to its latch
  task automatic check_latency();
    int latency;
    foreach (got[k]) begin
      latency = latch_cycle(got[k]) - (RAMP_START + want[entry_pixel(got[k])]);
      if (latency > 3) begin
        fail($sformatf("%s latched %0d cycles after its crossing",
                       pixel_name(entry_pixel(got[k])), latency));
      end
    end
  endtask

  // Cases
  int first_latency = 0;
  int cycles_per_read = 0;
  int cycles_row_change = 0;
  int equal_119_lost = 0;
  string early_list = "";

  initial begin
    int fails_before;

    $display("bench: decision %0d ns, line fall %0d ns, line rise %0d ns, lock %0d ns",
             DECISION_NS, LINE_FALL_NS, LINE_RISE_NS, LOCK_NS);

    // Reset with the clock running
    #100;
    rst_n = 1'b0;
    count_unknown = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    // Four separated crossings in the first frame
    case_name = "separated crossings";
    expect_codes(38, 93, 107, 66);
    run_frame(0, 0, 0, want[0], want[1], want[2], want[3]);
    count_unknown = 1'b0;
    check_pixels();
    check_latency();
    $display("case %s: %0d reads, %0d unknown output bits", case_name, got.size(), unknown_bits);

    // Test frames with the ramp held while a request waits
    case_name = "test frame, all at 81";
    expect_codes(81, 81, 81, 81);
    run_frame(1, 76, 1, want[0], want[1], want[2], want[3]);
    check_pixels();
    if (frame_testen !== 1'b1) fail("TESTEN did not follow test_enable");
    if (last_ramp_end < 0) fail("test ramp did not stop before the frame end");
    $display("case %s: %0d reads, last latch in cycle %0d, ramp stopped in cycle %0d", case_name,
             got.size(), got.size() > 0 ? latch_cycle(got[got.size() - 1]) : -1, last_ramp_end);

    case_name = "test frame, (1,1) at 80";
    expect_codes(81, 81, 81, 80);
    run_frame(1, 76, 1, want[0], want[1], want[2], want[3]);
    check_pixels();
    $display("case %s: %0d reads", case_name, got.size());

    case_name = "test_enable apart from test_frame";
    run_frame(0, 0, 1, -1, -1, -1, -1);
    if (frame_testen !== 1'b1) fail("TESTEN low in a normal frame with test_enable");
    run_frame(1, 120, 0, -1, -1, -1, -1);
    if (frame_testen !== 1'b0) fail("TESTEN high in a test frame without test_enable");
    $display("case %s: done", case_name);

    // Crossings at the top of the ramp
    for (int c = 124; c <= 127; c++) begin
      case_name = $sformatf("lone pixel at %0d", c);
      expect_codes(c, -1, -1, -1);
      run_frame(0, 0, 0, want[0], want[1], want[2], want[3]);
      check_latency();
      if (c > 124) want[0] = -1;
      check_pixels();
      $display("case %s: %0d reads", case_name, got.size());
    end
    case_name = "crossings at 124 to 127";
    run_frame(0, 0, 0, 124, 125, 126, 127);
    expect_codes(124, -1, -1, -1);
    check_pixels();
    $display("case %s: %0d reads", case_name, got.size());

    // Two pixels of one row
    case_name = "one row at 40 and 48";
    expect_codes(40, 48, -1, -1);
    run_frame(0, 0, 0, want[0], want[1], want[2], want[3]);
    check_pixels();
    $display("case %s: %0d reads", case_name, got.size());

    case_name = "one row, second pixel swept";
    fails_before = failures;
    for (int c = 41; c <= 60; c++) begin
      expect_codes(40, c, -1, -1);
      other[1] = 40;
      run_frame(0, 0, 0, want[0], want[1], want[2], want[3]);
      check_pixels();
      if (pixel_valid[1] === 1'b1 && pixel_code[13:7] == 40) begin
        early_list = $sformatf("%s %0d", early_list, c);
      end
    end
    $display("case %s: %0d failures, read at the row's earlier code when crossing at%s",
             case_name, failures - fails_before, early_list);

    // Equal crossings
    case_name = "four at 66";
    expect_codes(66, 66, 66, 66);
    run_frame(0, 0, 0, want[0], want[1], want[2], want[3]);
    check_pixels();
    if (got.size() == 4) begin
      for (int k = 0; k < 4; k++) begin
        if (entry_pixel(got[k]) != k) begin
          fail($sformatf("read %0d went to %s", k, pixel_name(entry_pixel(got[k]))));
        end
      end
      first_latency = latch_cycle(got[0]) - (RAMP_START + 66);
      cycles_per_read = latch_cycle(got[1]) - latch_cycle(got[0]);
      cycles_row_change = latch_cycle(got[2]) - latch_cycle(got[1]);
      $display("case %s: latches in cycles %0d %0d %0d %0d", case_name, latch_cycle(got[0]),
               latch_cycle(got[1]), latch_cycle(got[2]), latch_cycle(got[3]));
    end else begin
      $display("case %s: %0d reads", case_name, got.size());
    end

    case_name = "four at 119";
    run_frame(0, 0, 0, 119, 119, 119, 119);
    equal_119_lost = 4 - got.size();
    for (int i = 0; i < 4; i++) begin
      want[i] = pixel_valid[i] === 1'b1 ? 119 : -1;
    end
    check_pixels();
    $display("case %s: %0d reads, %0d lost", case_name, got.size(), equal_119_lost);

    // Reset in the middle of a read
    case_name = "reset during a read";
    while (frame_cycle != FRAME_CYCLES - 1) @(negedge clk);
    @(negedge clk);
    array.crossing[0] = 70;
    while (ack_col === 2'b00) @(negedge clk);
    count_unknown = 1'b1;
    rst_n = 1'b0;
    #1;
    if ({code, pxrst, cmpen, testen, ack_row, ack_col, latch_strobe} !== 16'd0) begin
      fail("outputs not at their reset values");
    end
    array.crossing[0] = -1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    expect_codes(-1, 55, -1, -1);
    run_frame(0, 0, 0, want[0], want[1], want[2], want[3]);
    count_unknown = 1'b0;
    check_pixels();
    $display("case %s: %0d reads after reset", case_name, got.size());

    $display("figure failures = %0d", failures);
    $display("figure unknown_outputs = %0d", unknown_bits);
    $display("figure equal_119_lost = %0d", equal_119_lost);
    $display("figure cycles_per_read = %0d", cycles_per_read);
    $display("figure cycles_row_change = %0d", cycles_row_change);
    $display("figure read_latency = %0d", first_latency);
    $display("bench complete");
    $finish;
  end

endmodule
