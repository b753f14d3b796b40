// Readout controller

`timescale 1ns / 1ps

module readout_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_frame,
    input  logic        test_enable,
    input  logic [6:0]  start_code,
    input  logic [1:0]  req_row,
    input  logic [1:0]  req_col,
    output logic [6:0]  code,
    output logic        pxrst,
    output logic        cmpen,
    output logic        testen,
    output logic [1:0]  ack_row,
    output logic [1:0]  ack_col,
    output logic        latch_strobe,
    output logic        latch_row,
    output logic        latch_col,
    output logic [6:0]  latch_code,
    output logic [27:0] pixel_code,
    output logic [3:0]  pixel_valid,
    output logic [7:0]  pixel_reads
);

  localparam logic [8:0] LAST_CYCLE = 9'd511;
  localparam logic [8:0] RAMP_CYCLE = 9'd384;
  localparam logic [6:0] TOP_CODE = 7'd127;

  // Frame state
  logic [8:0] cycle;
  logic       test_mode;
  logic       dwell;
  logic       settle;
  logic [8:0] cycle_next;
  logic       frame_end;
  logic       test_mode_next;
  logic       dwell_next;
  logic       settle_next;
  logic       pxrst_next;
  logic       cmpen_next;
  logic [6:0] code_next;
  logic       ramp_begin;
  logic       ramp_window;
  logic [6:0] ramp_code;

  // Arbiter state
  logic [1:0] row_seen;
  logic [1:0] column_seen;
  logic [1:0] row_late;
  logic       serving;
  logic       serving_next;
  logic       row_select;
  logic       row_select_next;
  logic       row_done;
  logic [1:0] row_first;
  logic       row_first_select;
  logic       pending;
  logic [1:0] ack_row_next;
  logic [1:0] burst;
  logic [1:0] column_raise;
  logic [1:0] column_raised;
  logic [1:0] column_dropped;
  logic       queued;
  logic [1:0][6:0] row_code;
  logic [6:0] burst_code;
  logic [3:0][6:0] stored_code;
  logic [3:0][1:0] read_count;

  assign cycle_next = cycle + 9'd1;
  assign frame_end = (cycle == LAST_CYCLE);
  assign pending = serving || (|row_seen);
  assign ramp_window = (cycle_next >= RAMP_CYCLE);
  assign ramp_code = cycle_next[6:0];

  // Frame sequencer
  always_comb begin
    test_mode_next = test_mode;
    dwell_next = dwell;
    settle_next = 1'b0;
    pxrst_next = 1'b0;
    cmpen_next = cmpen;
    code_next = code;

    if (frame_end) begin
      test_mode_next = test_frame;
      dwell_next = 1'b0;
      pxrst_next = 1'b1;
      cmpen_next = 1'b0;
      code_next = test_frame ? start_code : 7'd0;
    end else if (!test_mode) begin
      cmpen_next = ramp_window;
      code_next = ramp_window ? ramp_code : 7'd0;
    end else if (pxrst) begin
      // Leave one cycle between PXRST and CMPEN. With TESTEN low the diode
      // node then floats before the comparators enable, so that CMPEN's kick
      // lands on a floating node as in a normal frame and a bench can set the
      // node in that cycle. With TESTEN high the node settles on TBUS.
      settle_next = 1'b1;
    end else if (settle) begin
      cmpen_next = 1'b1;
    end else if (cmpen) begin
      // Hold each test code for two cycles and while any request waits.
      // A comparator that fires in the first cycle is then seen before the
      // code moves, so two pixels of one row that cross one code apart
      // keep their own codes.
      if (pending) begin
        dwell_next = 1'b0;
      end else if (!dwell) begin
        dwell_next = 1'b1;
      end else begin
        dwell_next = 1'b0;
        if (code == TOP_CODE) begin
          cmpen_next = 1'b0;
          code_next = 7'd0;
        end else begin
          code_next = code + 7'd1;
        end
      end
    end
  end

  assign ramp_begin = cmpen_next && !cmpen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= LAST_CYCLE;
      test_mode <= 1'b0;
      dwell <= 1'b0;
      settle <= 1'b0;
      pxrst <= 1'b0;
      cmpen <= 1'b0;
      code <= 7'd0;
    end else begin
      cycle <= frame_end ? 9'd0 : cycle_next;
      test_mode <= test_mode_next;
      dwell <= dwell_next;
      settle <= settle_next;
      pxrst <= pxrst_next;
      cmpen <= cmpen_next;
      code <= code_next;
    end
  end

  // Update TESTEN on the falling edge inside the PXRST pulse, so that it
  // changes only while the pixels are held cleared and never with a PXRST edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      testen <= 1'b0;
    end else if (pxrst) begin
      testen <= test_enable;
    end
  end

  // Sample the request lines on the falling edge. The last acknowledge edge
  // is then half a cycle back, longer than a line takes to fall (100 ns) or
  // rise (300 ns), so no sample shows a line from before that edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_seen <= 2'b00;
      column_seen <= 2'b00;
    end else begin
      row_seen <= req_row;
      column_seen <= req_col;
    end
  end

  // Sample the row lines again on the rising edge, for the code only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_late <= 2'b00;
    end else begin
      row_late <= req_row;
    end
  end

  // Track each row's crossing code. It freezes once the line is seen low at
  // a rising edge and the falling edge after it, so a line that a slow
  // comparator pulls after the falling edge of its cycle keeps that cycle's
  // code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_code <= '0;
    end else begin
      for (int r = 0; r < 2; r++) begin
        if (!(row_late[r] && row_seen[r])) begin
          row_code[r] <= code;
        end
      end
    end
  end

  // Burst arbiter, lowest row first
  assign burst = serving ? column_seen : 2'b00;
  assign row_done = !serving || (burst == 2'b00 && !row_seen[row_select]);
  assign row_first = row_seen[0] ? 2'b01 : {row_seen[1], 1'b0};
  assign row_first_select = !row_seen[0];

  always_comb begin
    serving_next = serving;
    row_select_next = row_select;
    ack_row_next = ack_row;

    // Move ACK_ROW only at an edge without a burst
    if (row_done) begin
      serving_next = cmpen && (|row_seen);
      row_select_next = row_first_select;
      ack_row_next = cmpen ? row_first : 2'b00;
    end

    // Drop every acknowledge at the end of the frame
    if (frame_end) begin
      serving_next = 1'b0;
      ack_row_next = 2'b00;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      serving <= 1'b0;
      row_select <= 1'b0;
      ack_row <= 2'b00;
    end else begin
      serving <= serving_next;
      row_select <= row_select_next;
      ack_row <= ack_row_next;
    end
  end

  // Raise ACK_COL at the burst edge and drop it at the next falling edge.
  // ACK_COL and ACK_ROW then never move on one edge, because a pixel of the
  // next row would lock unread through its lock stack in the skew between
  // them. Each flop changes on its own edge, so the XOR cannot glitch.
  // A burst on the frame's last edge is read but not acknowledged, because
  // PXRST clears the pixels there.
  assign column_raise = frame_end ? 2'b00 : burst;
  assign ack_col = column_raised ^ column_dropped;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      column_raised <= 2'b00;
    end else begin
      column_raised <= column_raised ^ column_raise;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      column_dropped <= 2'b00;
    end else begin
      column_dropped <= column_raised;
    end
  end

  // Read port, one read a cycle
  // The second read of a two-column burst goes out one cycle later with the
  // same row and code. A two-column burst ends its row, so the next burst is
  // at least two edges away and never meets a full queue.
  assign burst_code = row_code[row_select];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      latch_strobe <= 1'b0;
      latch_row <= 1'b0;
      latch_col <= 1'b0;
      latch_code <= 7'd0;
      queued <= 1'b0;
    end else begin
      latch_strobe <= (|burst) || queued;
      queued <= &burst;
      if (|burst) begin
        latch_row <= row_select;
        latch_col <= !burst[0];
        latch_code <= burst_code;
      end else if (queued) begin
        latch_col <= 1'b1;
      end
    end
  end

  // Write each burst to the readback, clear it when a ramp starts
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stored_code <= '0;
      pixel_valid <= 4'b0000;
      read_count <= '0;
    end else if (ramp_begin) begin
      stored_code <= '0;
      pixel_valid <= 4'b0000;
      read_count <= '0;
    end else begin
      for (int p = 0; p < 4; p++) begin
        if (burst[p % 2] && row_select == p / 2) begin
          stored_code[p] <= burst_code;
          pixel_valid[p] <= 1'b1;
          if (read_count[p] != 2'd3) begin
            read_count[p] <= read_count[p] + 2'd1;
          end
        end
      end
    end
  end

  assign pixel_code = stored_code;
  assign pixel_reads = read_count;

endmodule
