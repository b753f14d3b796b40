// Readout controller testbench

`timescale 1ns / 1ps

module readout_ctrl_tb;

  // Timing set
  parameter real DECISION_NS = 300.0;
  parameter real LINE_FALL_NS = 100.0;
  parameter real LINE_RISE_NS = 300.0;
  parameter real LOCK_NS = 20.0;
  parameter real ACK_COL_FALL_NS = 0.0;
  parameter real OFFSET_V = 0.002;

  // One pixel with its own decision delay and line falls, for the cases
  // that need them
  parameter int  LATE_PIXEL = -1;
  parameter real LATE_DECISION_NS = DECISION_NS;
  parameter real LATE_ROW_FALL_NS = LINE_FALL_NS;
  parameter real LATE_COLUMN_FALL_NS = LINE_FALL_NS;

  // Diode and ramp
  localparam real N_VT = 0.035;
  localparam real IS_A = 1.0e-12;
  localparam real LEAK_A = 10.0e-12;
  localparam real CAP_F = 100.0e-15;
  localparam real KICK_V = 0.0;
  localparam real BOTTOM_V = 0.05;
  localparam real STEP_V = 0.55 / 127.0;
  localparam real NODE_STEP_NS = 250.0;

  // A pixel that must not cross sits above the ramp's top, at 0.645 V with
  // 100 uA in a normal frame and at 0.70 V on the bus in a test frame
  localparam real NONE_A = 100.0e-6;
  localparam real NONE_V = 0.70;

  localparam int FRAME_CYCLES = 512;
  localparam int RAMP_START = 384;
  localparam int CYCLE_LIMIT = 200 * FRAME_CYCLES;

  // A row line that falls after the falling edge of its crossing cycle is
  // seen one cycle later
  localparam int SEEN_LATE = (DECISION_NS + LINE_FALL_NS >= 500.0) ? 1 : 0;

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
  logic [3:0]  row_pull;
  real         vramp;
  real         iph [4];
  real         tbus [4];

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

  model_array #(
      .N_VT(N_VT), .IS_A(IS_A), .LEAK_A(LEAK_A), .CAP_F(CAP_F), .KICK_V(KICK_V),
      .OFFSET_V(OFFSET_V), .BOTTOM_V(BOTTOM_V), .STEP_V(STEP_V), .NODE_STEP_NS(NODE_STEP_NS),
      .DECISION_NS(DECISION_NS), .LINE_FALL_NS(LINE_FALL_NS), .LINE_RISE_NS(LINE_RISE_NS),
      .LOCK_NS(LOCK_NS), .ACK_COL_FALL_NS(ACK_COL_FALL_NS), .LATE_PIXEL(LATE_PIXEL),
      .LATE_DECISION_NS(LATE_DECISION_NS), .LATE_ROW_FALL_NS(LATE_ROW_FALL_NS),
      .LATE_COLUMN_FALL_NS(LATE_COLUMN_FALL_NS)
  ) array (
      .code(code),
      .pxrst(pxrst),
      .cmpen(cmpen),
      .testen(testen),
      .ack_row(ack_row),
      .ack_col(ack_col),
      .iph(iph),
      .tbus(tbus),
      .req_row(req_row),
      .req_col(req_col),
      .row_pull(row_pull),
      .vramp(vramp)
  );

  // 1 MHz clock
  always #500 clk = !clk;

  // Place each pixel at a code
  // The photocurrent, or in a test frame the bus level, puts the node half a
  // code below the level at which that code passes it. The settled node is
  // n Vt ln((Iph - Ileak) / IS + 1). The CMPEN kick is left out, because a
  // node recovers from it with C n Vt / Iph, under 9 us at every placed code.
  int placed [4];

  function automatic real node_level(input int crossing);
    return BOTTOM_V + (crossing - 0.5) * STEP_V - OFFSET_V;
  endfunction

  function automatic real photocurrent(input int crossing);
    if (crossing < 0) begin
      return NONE_A;
    end
    return IS_A * ($exp(node_level(crossing) / N_VT) - 1.0) + LEAK_A;
  endfunction

  function automatic real bus_level(input int crossing);
    return (crossing < 0) ? NONE_V : node_level(crossing);
  endfunction

  task automatic place(input int a, input int b, input int c, input int d);
    placed[0] = a;
    placed[1] = b;
    placed[2] = c;
    placed[3] = d;
    for (int i = 0; i < 4; i++) begin
      iph[i] = photocurrent(placed[i]);
      tbus[i] = bus_level(placed[i]);
    end
  endtask

  // Watch each pixel's crossing
  // A pixel's expected code is the first code at which the model's ramp
  // exceeds the model's node by the offset, read from the two voltages while
  // CMPEN is high.
  int reference [4];
  int frame_reference [4];

  function automatic int ramp_code(input real level);
    return $rtoi((level - BOTTOM_V) / STEP_V + 0.5);
  endfunction

  for (genvar i = 0; i < 4; i++) begin : watch
    always @(array.pixel[i].vpd or vramp or cmpen) begin
      if (cmpen === 1'b1 && reference[i] < 0 && vramp > array.pixel[i].vpd + OFFSET_V) begin
        reference[i] = ramp_code(vramp);
      end
    end
  end

  // Track the code at which each row line fell
  // A pixel that pulls its row line while another pixel of the row holds it,
  // or before any clock edge has seen the line released, is read with the
  // code at which that line fell. Each pixel's row code is taken from the
  // model's lines and ramp as that alternative.
  int row_segment [2];
  bit row_released [2];
  bit pull_waiting [4];
  int row_code [4];
  int frame_row_code [4];

  always @(posedge clk or negedge clk) begin
    for (int r = 0; r < 2; r++) begin
      if (req_row[r] !== 1'b1) row_released[r] = 1'b1;
    end
  end

  for (genvar r = 0; r < 2; r++) begin : row_line
    always @(posedge req_row[r]) begin
      if (row_released[r]) begin
        row_segment[r] = ramp_code(vramp);
        row_released[r] = 1'b0;
      end
      for (int i = 2 * r; i < 2 * r + 2; i++) begin
        if (pull_waiting[i]) begin
          row_code[i] = row_segment[r];
          pull_waiting[i] = 1'b0;
        end
      end
    end
  end

  for (genvar i = 0; i < 4; i++) begin : pull
    always @(posedge row_pull[i]) begin
      if (req_row[i / 2] === 1'b1) begin
        row_code[i] = row_segment[i / 2];
      end else begin
        pull_waiting[i] = 1'b1;
      end
    end
  end

  // Hand the frame's codes to the check at PXRST
  always @(posedge pxrst) begin
    for (int i = 0; i < 4; i++) begin
      frame_reference[i] = reference[i];
      frame_row_code[i] = row_code[i];
      reference[i] = -1;
      row_code[i] = -1;
      pull_waiting[i] = 1'b0;
    end
  end

  initial begin
    for (int i = 0; i < 4; i++) begin
      reference[i] = -1;
      row_code[i] = -1;
    end
    row_released[0] = 1'b1;
    row_released[1] = 1'b1;
    place(-1, -1, -1, -1);
  end

  // Bench state
  string  case_name = "reset";
  string  cases = "";
  int     failures = 0;
  int     unknown_bits = 0;
  bit     count_unknown = 1'b0;
  int     tick = 0;
  int     frame_cycle = FRAME_CYCLES - 1;
  int     frame_tick = 0;
  bit     frame_test = 1'b0;
  bit     checked_test = 1'b0;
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
  int     idle_from = 0;
  int     checked [4];
  bit     promised [4];
  bit     row_code_read [4];
  logic [27:0] frame_code;
  logic [3:0]  frame_valid;
  logic [7:0]  frame_reads;

  // Following frame, set up by the frame before it
  bit     chained = 1'b0;
  bit     started = 1'b0;
  bit     chain_test = 1'b0;
  int     chain_code = 0;
  bit     chain_enable = 1'b0;
  int     chain_placed [4];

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

  // Set up the frame that follows the one under way, to run without an idle
  // frame between the two
  task automatic chain_frame(input bit test, input int first_code, input bit enable_test,
                             input int a, input int b, input int c, input int d);
    chained = 1'b1;
    chain_test = test;
    chain_code = first_code;
    chain_enable = enable_test;
    chain_placed[0] = a;
    chain_placed[1] = b;
    chain_placed[2] = c;
    chain_placed[3] = d;
  endtask

  // Run the frame under way to the middle of the next frame's second cycle,
  // where a read queued on the frame's last edge has been strobed. Take the
  // readback in the middle of the next frame's first cycle, before a test
  // frame clears it. Every pixel that the frame placed is promised a read
  // unless the case takes the promise back. No pixel crosses in the idle
  // frame before a case that was not chained, so any read there fails.
  task automatic finish_frame();
    bit following;
    int idle_reads;
    case_tick = frame_tick;
    do begin
      @(negedge clk);
    end while (frame_cycle != FRAME_CYCLES - 1);
    checked_test = frame_test;
    for (int i = 0; i < 4; i++) begin
      checked[i] = placed[i];
      promised[i] = 1'b1;
    end
    following = chained;
    chained = 1'b0;
    started = following;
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
    if (following) begin
      place(chain_placed[0], chain_placed[1], chain_placed[2], chain_placed[3]);
    end else begin
      place(-1, -1, -1, -1);
    end
    @(negedge clk);
    got.delete();
    idle_reads = 0;
    foreach (reads[k]) begin
      if (entry_tick(reads[k]) > case_tick + 1 && entry_tick(reads[k]) <= frame_tick + 1) begin
        got.push_back(reads[k]);
      end else if (idle_from >= 0 && entry_tick(reads[k]) > idle_from
                   && entry_tick(reads[k]) <= case_tick + 1) begin
        idle_reads++;
      end
    end
    if (idle_reads != 0) fail($sformatf("%0d reads in the idle frame before", idle_reads));
    idle_from = frame_tick + 1;
  endtask

  // Set up a frame in its predecessor's last cycle, place its pixels in its
  // first cycle, and run it. A frame that was chained is under way already
  // and must match.
  task automatic run_frame(input bit test, input int first_code, input bit enable_test,
                           input int a, input int b, input int c, input int d);
    if (started) begin
      started = 1'b0;
      if (test !== frame_test || (test && first_code != frame_start_code)
          || enable_test !== test_enable || a != placed[0] || b != placed[1]
          || c != placed[2] || d != placed[3]) begin
        $display("bench stopped: chained frame differs from its case");
        $fatal(1);
      end
    end else begin
      while (frame_cycle != FRAME_CYCLES - 1) begin
        @(negedge clk);
      end
      test_frame = test;
      start_code = first_code[6:0];
      test_enable = enable_test;
      @(negedge clk);
      test_frame = 1'b0;
      place(a, b, c, d);
    end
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

  // Compare every pixel's reads and readback with its reference crossing.
  // A pixel must cross where it was placed and be read exactly once with
  // its crossing code. Two differences are limits of the readout and are
  // listed: a promise taken back (no request is served once CMPEN falls),
  // and a read at the row's code in a normal frame.
  int row_code_reads = 0;
  string row_code_list = "";

  task automatic check_pixels();
    int count;
    int value;
    int crossing;
    for (int i = 0; i < 4; i++) begin
      count = 0;
      value = -1;
      crossing = frame_reference[i];
      row_code_read[i] = 1'b0;
      foreach (got[k]) begin
        if (entry_pixel(got[k]) == i) begin
          count++;
          value = entry_code(got[k]);
        end
      end
      if (crossing != checked[i]) begin
        fail($sformatf("%s placed at code %0d crossed at %0d", pixel_name(i), checked[i],
                       crossing));
      end
      if (crossing < 0) begin
        if (count != 0 || frame_valid[i] !== 1'b0) begin
          fail($sformatf("%s read %0d times without crossing", pixel_name(i), count));
        end
      end else if (count == 0 && !promised[i]) begin
        if (frame_valid[i] !== 1'b0) begin
          fail($sformatf("%s valid in the readback without a read", pixel_name(i)));
        end
      end else if (count != 1 || frame_reads[2*i+:2] !== 2'd1) begin
        fail($sformatf("%s read %0d times (count %0d), expected once", pixel_name(i), count,
                       frame_reads[2*i+:2]));
      end else begin
        if (value != crossing) begin
          if (!checked_test && value == frame_row_code[i] && value < crossing) begin
            row_code_read[i] = 1'b1;
            row_code_reads++;
            if (row_code_list != "") row_code_list = {row_code_list, ","};
            row_code_list = $sformatf("%s %s crossing at %0d read at %0d", row_code_list,
                                      pixel_name(i), crossing, value);
          end else begin
            fail($sformatf("%s read code %0d, crossed at %0d (row code %0d)", pixel_name(i),
                           value, crossing, frame_row_code[i]));
          end
        end
        if (frame_valid[i] !== 1'b1 || frame_code[7*i+:7] !== value) begin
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
      latency = latch_cycle(got[k]) - (RAMP_START + frame_reference[entry_pixel(got[k])]);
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

  function automatic string crossing_list();
    return $sformatf("%0d %0d %0d %0d", frame_reference[0], frame_reference[1],
                     frame_reference[2], frame_reference[3]);
  endfunction

  // Figures and lists of the cases
  int first_latency = 0;
  int cycles_per_read = 0;
  int cycles_row_change = 0;
  int equal_119_lost = 0;
  int equal_lost = 0;
  int equal_unserved = 0;
  int equal_top_code = -1;
  string early_list = "";
  string miss_list = "";

  // Reset with the clock running
  task automatic reset_start();
    #100;
    rst_n = 1'b0;
    count_unknown = 1'b1;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic separated_crossings();
    case_name = "separated crossings";
    run_frame(0, 0, 0, 38, 93, 107, 66);
    count_unknown = 1'b0;
    check_pixels();
    check_latency();
    $display("case %s: crossings %s, %0d reads, latched in cycles%s, %0d unknown output bits",
             case_name, crossing_list(), got.size(), latch_list(), unknown_bits);
  endtask

  // Test frames with the ramp held while a request waits
  task automatic test_frames();
    case_name = "test frame, all at 81";
    run_frame(1, 76, 1, 81, 81, 81, 81);
    check_pixels();
    if (frame_testen !== 1'b1) fail("TESTEN did not follow test_enable");
    if (last_ramp_end < 0) fail("test ramp did not stop before the frame end");
    $display("case %s: %0d reads, last latch in cycle %0d, ramp stopped in cycle %0d", case_name,
             got.size(), got.size() > 0 ? latch_cycle(got[got.size() - 1]) : -1, last_ramp_end);

    case_name = "test frame, (1,1) at 80";
    run_frame(1, 76, 1, 81, 81, 81, 80);
    check_pixels();
    $display("case %s: crossings %s, %0d reads", case_name, crossing_list(), got.size());

    case_name = "test frame, one row at 81 and 82";
    run_frame(1, 76, 1, 81, 82, -1, -1);
    check_pixels();
    $display("case %s: crossings %s, %0d reads", case_name, crossing_list(), got.size());

    case_name = "test_enable apart from test_frame";
    run_frame(0, 0, 1, -1, -1, -1, -1);
    check_pixels();
    if (frame_testen !== 1'b1) fail("TESTEN low in a normal frame with test_enable");
    run_frame(1, 120, 0, -1, -1, -1, -1);
    check_pixels();
    if (frame_testen !== 1'b0) fail("TESTEN high in a test frame without test_enable");
    $display("case %s: done", case_name);
  endtask

  // A comparator that decides 1.6 us after the step pulls its row line in
  // the second cycle of the code, after that cycle's falling edge
  task automatic late_decision();
    case_name = "test frame, (1,1) at 81 deciding in 1.6 us";
    run_frame(1, 76, 1, -1, -1, -1, 81);
    count_unknown = 1'b0;
    check_pixels();
    $display("case %s: %0d reads, %0d unknown output bits", case_name, got.size(), unknown_bits);

    case_name = "test frame, all at 81, (1,1) deciding in 1.6 us";
    run_frame(1, 76, 1, 81, 81, 81, 81);
    check_pixels();
    $display("case %s: %0d reads", case_name, got.size());
  endtask

  // Crossings at the top of the ramp
  task automatic top_crossings();
    for (int c = 124; c <= 127; c++) begin
      case_name = $sformatf("lone pixel at %0d", c);
      if (c < 127) chain_frame(0, 0, 0, c + 1, -1, -1, -1);
      run_frame(0, 0, 0, c, -1, -1, -1);
      check_latency();
      promised[0] = served(c, 0);
      check_pixels();
      if (served(c, 0)) begin
        $display("case %s: %0d reads", case_name, got.size());
      end else begin
        $display("case %s: %0d reads, beyond the last edge", case_name, got.size());
      end
    end

    case_name = "crossings at 124 to 127";
    run_frame(0, 0, 0, 124, 125, 126, 127);
    promised[2] = served(126, 0);
    promised[3] = served(126, 0);
    check_pixels();
    $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());

    // Bursts on the frame's last edges, each followed straight away by a
    // test frame that clears the readback at the end of its second cycle
    for (int c = 123; c <= 124; c++) begin
      case_name = $sformatf("four at %0d before a test frame", c);
      chain_frame(1, 76, 1, 81, 81, 81, 81);
      run_frame(0, 0, 0, c, c, c, c);
      promised[2] = served(c, 1);
      promised[3] = served(c, 1);
      check_pixels();
      $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());
      case_name = $sformatf("test frame after four at %0d", c);
      run_frame(1, 76, 1, 81, 81, 81, 81);
      check_pixels();
      $display("case %s: %0d reads", case_name, got.size());
    end
  endtask

  // Two pixels of one row
  task automatic one_row();
    case_name = "one row at 40 and 48";
    run_frame(0, 0, 0, 40, 48, -1, -1);
    check_pixels();
    $display("case %s: crossings %s, %0d reads", case_name, crossing_list(), got.size());

    case_name = "one row, second pixel swept";
    for (int c = 41; c <= 60; c++) begin
      if (c < 60) chain_frame(0, 0, 0, 40, c + 1, -1, -1);
      run_frame(0, 0, 0, 40, c, -1, -1);
      check_pixels();
      if (row_code_read[1]) begin
        early_list = $sformatf("%s %0d", early_list, c);
      end
    end
    $display("case %s: read at the row's code when crossing at%s", case_name, early_list);
  endtask

  // A pixel of the row under service fires 495 ns after the burst edge.
  // Its row line falls 3 ns before the falling edge and its column line 2 ns
  // after it. The row line is never seen high, so the pixel reads the row's
  // code. (1,0) is placed at the code of the burst edge.
  task automatic late_fire();
    int burst;
    case_name = "(1,0) firing 495 ns into the burst of (0,0)";
    burst = 40 + 2 + ((DECISION_NS + LATE_ROW_FALL_NS >= 500.0) ? 1 : 0);
    run_frame(0, 0, 0, 40, burst, -1, -1);
    count_unknown = 1'b0;
    check_pixels();
    if (got.size() == 2) begin
      if (latch_cycle(got[0]) + 1 != RAMP_START + burst) begin
        fail($sformatf("(0,0) latched in cycle %0d, not at the edge before code %0d",
                       latch_cycle(got[0]), burst));
      end
      if (latch_cycle(got[1]) - latch_cycle(got[0]) != 2) begin
        fail($sformatf("(1,0) latched %0d cycles after (0,0), expected 2",
                       latch_cycle(got[1]) - latch_cycle(got[0])));
      end
    end
    $display("case %s: crossings %s, %0d reads, latched in cycles%s, %0d unknown output bits",
             case_name, crossing_list(), got.size(), latch_list(), unknown_bits);
  endtask

  // Equal crossings and throughput
  task automatic equal_crossings();
    int lost;
    int promised_count;

    case_name = "four at 66";
    run_frame(0, 0, 0, 66, 66, 66, 66);
    check_pixels();
    if (got.size() == 4) begin
      for (int k = 0; k < 4; k++) begin
        if (entry_pixel(got[k]) != k) begin
          fail($sformatf("read %0d went to %s", k, pixel_name(entry_pixel(got[k]))));
        end
      end
      first_latency = latch_cycle(got[0]) - (RAMP_START + frame_reference[0]);
      cycles_per_read = latch_cycle(got[1]) - latch_cycle(got[0]);
      cycles_row_change = latch_cycle(got[2]) - latch_cycle(got[0]);
    end
    $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());

    case_name = "(0,0) and (0,1) at 119";
    run_frame(0, 0, 0, 119, -1, 119, -1);
    check_pixels();
    $display("case %s: %0d reads, latched in cycles%s", case_name, got.size(), latch_list());

    // Every row that the frame's last edge can reach must be read. Rows
    // beyond it are listed with their lost reads.
    for (int c = 100; c <= 127; c++) begin
      case_name = $sformatf("four at %0d", c);
      if (c < 127) chain_frame(0, 0, 0, c + 1, c + 1, c + 1, c + 1);
      run_frame(0, 0, 0, c, c, c, c);
      promised[0] = served(c, 0);
      promised[1] = served(c, 0);
      promised[2] = served(c, 1);
      promised[3] = served(c, 1);
      check_pixels();
      lost = 4 - pixels_read();
      promised_count = 0;
      for (int i = 0; i < 4; i++) begin
        if (promised[i]) promised_count++;
      end
      equal_lost += lost;
      if (lost == 0) equal_top_code = c;
      if (c == 119) equal_119_lost = lost;
      if (promised_count < 4) begin
        equal_unserved += lost;
        miss_list = $sformatf("%s %0d (%0d lost)", miss_list, c, lost);
      end
      if (promised_count == 4) begin
        $display("case %s: %0d reads, %0d lost", case_name, got.size(), lost);
      end else begin
        $display("case %s: %0d reads, %0d lost, beyond the last edge", case_name, got.size(),
                 lost);
      end
    end
    $display("listed misses, codes beyond the last edge:%s", miss_list);
  endtask

  // Reset in the middle of a two-column burst
  task automatic reset_in_burst();
    int reset_tick;
    int late_reads;
    case_name = "reset during a burst";
    while (frame_cycle != FRAME_CYCLES - 1) @(negedge clk);
    @(negedge clk);
    place(70, 70, -1, -1);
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
    place(-1, -1, -1, -1);
    idle_from = -1;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    run_frame(0, 0, 0, -1, 55, -1, -1);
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
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", cases)) begin
      $fatal(1, "no case group given (+cases=main, late_decision or late_fire)");
    end
    $display("bench %s: decision %0.1f ns, line fall %0.1f ns, line rise %0.1f ns,", cases,
             DECISION_NS, LINE_FALL_NS, LINE_RISE_NS,
             " lock %0.1f ns, ACK_COL falling %0.1f ns late, offset %0.1f mV", LOCK_NS,
             ACK_COL_FALL_NS, 1.0e3 * OFFSET_V);
    if (LATE_PIXEL >= 0) begin
      $display("bench %s: %s deciding in %0.1f ns, its row line falling in %0.1f ns and its",
               cases, pixel_name(LATE_PIXEL), LATE_DECISION_NS, LATE_ROW_FALL_NS,
               " column line in %0.1f ns", LATE_COLUMN_FALL_NS);
    end

    // Reset, then run the group's cases
    reset_start();
    if (cases == "main") begin
      separated_crossings();
      test_frames();
      top_crossings();
      one_row();
      equal_crossings();
      reset_in_burst();
    end else if (cases == "late_decision" && LATE_PIXEL == 3) begin
      late_decision();
    end else if (cases == "late_fire" && LATE_PIXEL == 1) begin
      late_fire();
    end else begin
      $fatal(1, "case group %s does not fit late pixel %0d", cases, LATE_PIXEL);
    end
    if (row_code_list != "") begin
      $display("listed reads at the row's code:%s", row_code_list);
    end

    // Print the figures
    $display("figure failures = %0d", failures);
    $display("figure unknown_outputs = %0d", unknown_bits);
    $display("figure row_code_reads = %0d", row_code_reads);
    if (cases == "main") begin
      $display("figure equal_119_lost = %0d", equal_119_lost);
      $display("figure equal_lost = %0d", equal_lost);
      $display("figure equal_unserved = %0d", equal_unserved);
      $display("figure equal_top_code = %0d", equal_top_code);
      $display("figure cycles_per_read = %0d", cycles_per_read);
      $display("figure cycles_row_change = %0d", cycles_row_change);
      $display("figure read_latency = %0d", first_latency);
    end
    $display("bench complete");
    $finish;
  end

endmodule
