// Readout controller testbench

`timescale 1ns / 1ps

module readout_ctrl_tb;

  parameter int  DECISION_NS = 300;
  parameter int  LINE_FALL_NS = 100;
  parameter int  LINE_RISE_NS = 300;
  parameter real LOCK_NS = 20.0;
  parameter real ACK_COL_FALL_NS = 0.0;

  localparam int FRAME_CYCLES = 512;
  localparam int RAMP_START = 384;
  localparam int CYCLE_LIMIT = 200 * FRAME_CYCLES;

  // A row line that falls after the falling edge of its crossing cycle is
  // seen one cycle later
  localparam int SEEN_LATE = (DECISION_NS + LINE_FALL_NS >= 500) ? 1 : 0;

  // Frame end edge, counted in codes from the start of the ramp
  localparam int LAST_EDGE = 128;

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
      .LOCK_NS(LOCK_NS),
      .ACK_COL_FALL_NS(ACK_COL_FALL_NS)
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
  logic [1:0] ack_row_before = 2'b00;
  logic [1:0] ack_col_before = 2'b00;
  bit     reset_between = 1'b0;
  int     reads [$];
  int     got [$];
  int     case_tick = 0;
  int     want [4];
  int     other [4];
  logic [27:0] frame_code;
  logic [3:0]  frame_valid;
  logic [7:0]  frame_reads;

  // Following frame, set up by the frame before it
  bit     chained = 1'b0;
  bit     chain_test = 1'b0;
  int     chain_code = 0;
  bit     chain_enable = 1'b0;
  int     chain_crossing [4];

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

  // Whether a row whose pixels cross at a code is read before the frame
  // ends, with a number of rows served ahead of it. A row is acknowledged
  // one edge after its line is seen and read at the edge after that.
  function automatic bit served(input int crossing, input int ahead);
    return crossing + SEEN_LATE + 2 + 2 * ahead <= LAST_EDGE;
  endfunction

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
    end else if (frame_cycle <= 1) begin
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
      if (frame_cycle == 2 || last_code != 127 || code !== 0) begin
        timing_fault($sformatf("test ramp stopped at code %0d", last_code));
      end
    end else if (!(code == last_code || (frame_cycle > 2 && code == last_code + 1))) begin
      timing_fault($sformatf("test code went from %0d to %0d", last_code, code));
    end
    if (cmpen !== 1'b1 && (ack_row !== 2'b00 || ack_col !== 2'b00)) begin
      timing_fault("acknowledge outside the ramp");
    end
    last_code = code;
  endtask

  // Check the acknowledges after both clock edges.
  // ACK_COL may be high only while a row is acknowledged, and no edge may
  // move ACK_COL and ACK_ROW together, because a pixel of the next row
  // would lock through its lock stack in the skew between the two.
  task automatic check_acknowledges();
    if (!$onehot0(ack_row)) begin
      timing_fault($sformatf("ACK_ROW %b", ack_row));
    end
    if (ack_col !== 2'b00 && ack_row === 2'b00) begin
      timing_fault($sformatf("ACK_COL %b without ACK_ROW", ack_col));
    end
    if ((ack_col_before & ~ack_col) != 2'b00 && (ack_row & ~ack_row_before) != 2'b00) begin
      timing_fault($sformatf("one edge lowers ACK_COL %b to %b and raises ACK_ROW %b to %b",
                             ack_col_before, ack_col, ack_row_before, ack_row));
    end else if (ack_col !== ack_col_before && ack_row !== ack_row_before) begin
      timing_fault($sformatf("one edge moves ACK_COL %b to %b and ACK_ROW %b to %b",
                             ack_col_before, ack_col, ack_row_before, ack_row));
    end
  endtask

  always @(negedge rst_n) begin
    reset_between = 1'b1;
  end

  always @(posedge clk or negedge clk) begin
    #1;
    if (count_unknown) begin
      unknown_bits += unknown_count();
    end
    if (rst_n === 1'b1 && !reset_between) begin
      check_acknowledges();
    end
    reset_between = (rst_n !== 1'b1);
    ack_row_before = ack_row;
    ack_col_before = ack_col;
  end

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

  // Set up the frame that follows the next one, to run without a gap
  task automatic chain_frame(input bit test, input int first_code, input bit enable_test,
                             input int a, input int b, input int c, input int d);
    chained = 1'b1;
    chain_test = test;
    chain_code = first_code;
    chain_enable = enable_test;
    chain_crossing[0] = a;
    chain_crossing[1] = b;
    chain_crossing[2] = c;
    chain_crossing[3] = d;
  endtask

  // Run the frame under way to the middle of the next frame's second cycle,
  // where a read queued on the frame's last edge has been strobed. Take the
  // readback in the middle of the next frame's first cycle, before a test
  // frame clears it.
  task automatic finish_frame();
    bit following;
    case_tick = frame_tick;
    do begin
      @(negedge clk);
    end while (frame_cycle != FRAME_CYCLES - 1);
    following = chained;
    chained = 1'b0;
    if (following) begin
      test_frame = chain_test;
      start_code = chain_code[6:0];
      test_enable = chain_enable;
    end
    @(negedge clk);
    test_frame = 1'b0;
    frame_code = pixel_code;
    frame_valid = pixel_valid;
    frame_reads = pixel_reads;
    for (int i = 0; i < 4; i++) begin
      array.crossing[i] = following ? chain_crossing[i] : -1;
    end
    @(negedge clk);
    got.delete();
    foreach (reads[k]) begin
      if (entry_tick(reads[k]) > case_tick + 1 && entry_tick(reads[k]) <= frame_tick + 1) begin
        got.push_back(reads[k]);
      end
    end
  endtask

  // Set up a frame in its predecessor's last cycle, give it its crossings
  // in its first cycle, and run it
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
    finish_frame();
  endtask

  // Frame cycle in which a read was latched
  function automatic int latch_cycle(input int entry);
    return entry_tick(entry) - 1 - case_tick;
  endfunction

  function automatic int pixels_read();
    int n;
    n = 0;
    for (int i = 0; i < 4; i++) begin
      foreach (got[k]) begin
        if (entry_pixel(got[k]) == i) begin
          n++;
          break;
        end
      end
    end
    return n;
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
        if (count != 0 || frame_valid[i] !== 1'b0) begin
          fail($sformatf("%s read %0d times, expected none", pixel_name(i), count));
        end
      end else begin
        if (count != 1 || frame_reads[2*i+:2] !== 2'd1) begin
          fail($sformatf("%s read %0d times (count %0d), expected once", pixel_name(i), count,
                         frame_reads[2*i+:2]));
        end else if (value != want[i] && value != other[i]) begin
          fail($sformatf("%s read code %0d, expected %0d", pixel_name(i), value, want[i]));
        end else if (frame_valid[i] !== 1'b1 || frame_code[7*i+:7] !== value) begin
          fail($sformatf("%s readback %b/%0d differs from its latch %0d", pixel_name(i),
                         frame_valid[i], frame_code[7*i+:7], value));
        end
      end
    end
  endtask

  // Latency of a lone pixel from its crossing cycle to its latch
  task automatic check_latency();
    int latency;
    foreach (got[k]) begin
      latency = latch_cycle(got[k]) - (RAMP_START + want[entry_pixel(got[k])]);
      if (latency != 1 + SEEN_LATE) begin
        fail($sformatf("%s latched %0d cycles after its crossing, expected %0d",
                       pixel_name(entry_pixel(got[k])), latency, 1 + SEEN_LATE));
      end
    end
  endtask

  function automatic string latch_list();
    string text;
    text = "";
    foreach (got[k]) begin
      text = $sformatf("%s %0d", text, latch_cycle(got[k]));
    end
    return text;
  endfunction

  // Cases
  int first_latency = 0;
  int cycles_per_read = 0;
  int cycles_row_change = 0;
  int equal_119_lost = 0;
  int equal_lost = 0;
  int equal_unserved = 0;
  int equal_top_code = -1;
  string early_list = "";
  string miss_list = "";

  initial begin
    int fails_before;
    int lost;
    int promised;
    int reset_tick;
    int late_reads;

    $display("bench: decision %0d ns, line fall %0d ns, line rise %0d ns, lock %0.1f ns,",
             DECISION_NS, LINE_FALL_NS, LINE_RISE_NS, LOCK_NS,
             " ACK_COL falling %0.1f ns late", ACK_COL_FALL_NS);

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
    $display("case %s: %0d reads, latched in cycles%s, %0d unknown output bits", case_name,
             got.size(), latch_list(), unknown_bits);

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

    case_name = "test frame, one row at 81 and 82";
    expect_codes(81, 82, -1, -1);
    run_frame(1, 76, 1, want[0], want[1], want[2], want[3]);
    check_pixels();
    $display("case %s: %0d reads", case_name, got.size());

    // A comparator that decides 1.6 us after the step pulls its row line in
    // the second cycle of the code, after that cycle's falling edge
    case_name = "test frame, (1,1) at 81 deciding in 1.6 us";
    array.pixel[3].decision = 1600;
    expect_codes(-1, -1, -1, 81);
    run_frame(1, 76, 1, want[0], want[1], want[2], want[3]);
    check_pixels();
    $display("case %s: %0d reads", case_name, got.size());

    case_name = "test frame, all at 81, (1,1) deciding in 1.6 us";
    expect_codes(81, 81, 81, 81);
    run_frame(1, 76, 1, want[0], want[1], want[2], want[3]);
    check_pixels();
    array.pixel[3].decision = DECISION_NS;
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
      if (!served(c, 0)) want[0] = -1;
      check_pixels();
      if (served(c, 0)) begin
        $display("case %s: %0d reads", case_name, got.size());
      end else begin
        $display("case %s: %0d reads, beyond the last edge", case_name, got.size());
      end
    end

    case_name = "crossings at 124 to 127";
    expect_codes(124, 124, served(126, 0) ? 126 : -1, served(126, 0) ? 126 : -1);
    run_frame(0, 0, 0, 124, 125, 126, 127);
    check_pixels();
    $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());

    // Bursts on the frame's last edges, each followed straight away by a
    // test frame that clears the readback at the end of its first cycle
    for (int c = 123; c <= 124; c++) begin
      case_name = $sformatf("four at %0d before a test frame", c);
      expect_codes(c, c, served(c, 1) ? c : -1, served(c, 1) ? c : -1);
      chain_frame(1, 76, 1, 81, 81, 81, 81);
      run_frame(0, 0, 0, c, c, c, c);
      check_pixels();
      $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());
      case_name = $sformatf("test frame after four at %0d", c);
      expect_codes(81, 81, 81, 81);
      finish_frame();
      check_pixels();
      $display("case %s: %0d reads", case_name, got.size());
    end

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
      if (frame_valid[1] === 1'b1 && frame_code[13:7] == 40) begin
        early_list = $sformatf("%s %0d", early_list, c);
      end
    end
    $display("case %s: %0d failures, read at the row's earlier code when crossing at%s",
             case_name, failures - fails_before, early_list);

    // A pixel of the row under service that fires 495 ns after the burst
    // edge pulls its row line 5 ns before the falling edge and its column
    // line 5 ns after it. The row line was never seen high, so the pixel
    // reads the row's code.
    case_name = "(1,0) firing 495 ns into the burst of (0,0)";
    expect_codes(40, 40, -1, -1);
    fork
      begin
        @(posedge ack_col[0]);
        array.pixel[1].decision = 495;
        array.pixel[1].row_fall = 2;
        array.pixel[1].column_fall = 7;
        array.crossing[1] = code;
      end
    join_none
    run_frame(0, 0, 0, 40, -1, -1, -1);
    check_pixels();
    if (got.size() == 2 && latch_cycle(got[1]) - latch_cycle(got[0]) != 2) begin
      fail($sformatf("(1,0) latched %0d cycles after (0,0), expected 2",
                     latch_cycle(got[1]) - latch_cycle(got[0])));
    end
    array.pixel[1].decision = DECISION_NS;
    array.pixel[1].row_fall = LINE_FALL_NS;
    array.pixel[1].column_fall = LINE_FALL_NS;
    $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());

    // Equal crossings and throughput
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
      cycles_row_change = latch_cycle(got[2]) - latch_cycle(got[0]);
    end
    $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());

    case_name = "(0,0) and (0,1) at 119";
    expect_codes(119, -1, 119, -1);
    run_frame(0, 0, 0, want[0], want[1], want[2], want[3]);
    check_pixels();
    $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());

    // Every row that the frame's last edge can reach must be read. Rows
    // beyond it are listed with their lost reads.
    for (int c = 100; c <= 127; c++) begin
      case_name = $sformatf("four at %0d", c);
      expect_codes(served(c, 0) ? c : -1, served(c, 0) ? c : -1,
                   served(c, 1) ? c : -1, served(c, 1) ? c : -1);
      run_frame(0, 0, 0, c, c, c, c);
      check_pixels();
      lost = 4 - pixels_read();
      promised = 0;
      for (int i = 0; i < 4; i++) begin
        if (want[i] >= 0) promised++;
      end
      equal_lost += lost;
      if (lost == 0) equal_top_code = c;
      if (c == 119) equal_119_lost = lost;
      if (promised < 4) begin
        equal_unserved += lost;
        miss_list = $sformatf("%s %0d (%0d lost)", miss_list, c, lost);
      end
      if (promised == 4) begin
        $display("case %s: %0d reads, %0d lost", case_name, got.size(), lost);
      end else begin
        $display("case %s: %0d reads, %0d lost, beyond the last edge", case_name, got.size(),
                 lost);
      end
    end
    $display("listed misses, codes beyond the last edge:%s", miss_list);

    // Reset in the middle of a two-column burst
    case_name = "reset during a burst";
    while (frame_cycle != FRAME_CYCLES - 1) @(negedge clk);
    @(negedge clk);
    array.crossing[0] = 70;
    array.crossing[1] = 70;
    while (ack_col !== 2'b11) @(ack_col);
    #5;
    count_unknown = 1'b1;
    rst_n = 1'b0;
    reset_tick = tick;
    #1;
    if ({code, pxrst, cmpen, testen, ack_row, ack_col, latch_strobe, latch_row, latch_col,
         latch_code, pixel_code, pixel_valid, pixel_reads} !== '0) begin
      fail("outputs not at their reset values");
    end
    array.crossing[0] = -1;
    array.crossing[1] = -1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    expect_codes(-1, 55, -1, -1);
    run_frame(0, 0, 0, want[0], want[1], want[2], want[3]);
    count_unknown = 1'b0;
    check_pixels();
    late_reads = 0;
    foreach (reads[k]) begin
      if (entry_tick(reads[k]) > reset_tick && entry_tick(reads[k]) <= case_tick + 1) begin
        late_reads++;
      end
    end
    if (late_reads != 0) fail($sformatf("%0d reads strobed after reset", late_reads));
    $display("case %s: %0d reads after reset, %0d strobed from the queue", case_name,
             got.size(), late_reads);

    $display("figure failures = %0d", failures);
    $display("figure unknown_outputs = %0d", unknown_bits);
    $display("figure equal_119_lost = %0d", equal_119_lost);
    $display("figure equal_lost = %0d", equal_lost);
    $display("figure equal_unserved = %0d", equal_unserved);
    $display("figure equal_top_code = %0d", equal_top_code);
    $display("figure cycles_per_read = %0d", cycles_per_read);
    $display("figure cycles_row_change = %0d", cycles_row_change);
    $display("figure read_latency = %0d", first_latency);
    $display("bench complete");
    $finish;
  end

endmodule
