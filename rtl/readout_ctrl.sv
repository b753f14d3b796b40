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

  typedef enum logic [1:0] {
    IDLE,
    ROW_ACK,
    COLUMN_ACK,
    RELEASE
  } state_t;

  // Frame state
  logic [8:0] cycle;
  logic       test_mode;
  logic       dwell;
  logic [8:0] cycle_next;
  logic       frame_end;
  logic       test_mode_next;
  logic       dwell_next;
  logic       pxrst_next;
  logic       cmpen_next;
  logic [6:0] code_next;
  logic       ramp_begin;
  logic       ramp_window;
  logic [6:0] ramp_code;

  // Arbiter state
  state_t     state;
  state_t     state_next;
  logic [1:0] row_seen;
  logic [1:0] column_seen;
  logic       hush;
  logic       pending;
  logic       row_select;
  logic       row_select_next;
  logic       column_select;
  logic       column_select_next;
  logic [1:0] ack_row_next;
  logic [1:0] ack_col_next;
  logic       take;
  logic [1:0][6:0] row_code;
  logic [3:0][6:0] stored_code;
  logic [3:0][1:0] read_count;
  logic [1:0] pixel_index;
  logic       row_first;
  logic       column_first;

  assign cycle_next = cycle + 9'd1;
  assign frame_end = (cycle == LAST_CYCLE);
  assign pending = (state != IDLE) || hush || (|row_seen);
  assign ramp_window = (cycle_next >= RAMP_CYCLE);
  assign ramp_code = cycle_next[6:0];
  assign row_first = (row_seen == 2'b10);
  assign column_first = (column_seen == 2'b10);

  // Frame sequencer
  always_comb begin
    test_mode_next = test_mode;
    dwell_next = dwell;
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
      pxrst <= 1'b0;
      cmpen <= 1'b0;
      code <= 7'd0;
    end else begin
      cycle <= frame_end ? 9'd0 : cycle_next;
      test_mode <= test_mode_next;
      dwell <= dwell_next;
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

  // Sample the request lines once
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_seen <= 2'b00;
      column_seen <= 2'b00;
    end else begin
      row_seen <= req_row;
      column_seen <= req_col;
    end
  end

  // Track each row's crossing code while its line is released. The code of
  // the last cycle before the sampled request rose is the crossing code.
  // A second pixel of a row that crosses while the row line is still held
  // low reads the code of the first one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      row_code <= '0;
    end else begin
      for (int r = 0; r < 2; r++) begin
        if (!row_seen[r]) begin
          row_code[r] <= code;
        end
      end
    end
  end

  // Handshake arbiter, lowest row and column first
  always_comb begin
    state_next = state;
    row_select_next = row_select;
    column_select_next = column_select;
    ack_row_next = ack_row;
    ack_col_next = ack_col;
    take = 1'b0;

    if (!hush) begin
      case (state)
        IDLE: begin
          if (cmpen && (|row_seen)) begin
            row_select_next = row_first;
            ack_row_next = row_first ? 2'b10 : 2'b01;
            state_next = ROW_ACK;
          end
        end
        ROW_ACK, RELEASE: begin
          if (|column_seen) begin
            take = 1'b1;
            column_select_next = column_first;
            ack_col_next = column_first ? 2'b10 : 2'b01;
            state_next = COLUMN_ACK;
          end else if (!row_seen[row_select]) begin
            ack_row_next = 2'b00;
            state_next = IDLE;
          end
        end
        COLUMN_ACK: begin
          if (!column_seen[column_select]) begin
            ack_col_next = 2'b00;
            state_next = RELEASE;
          end
        end
        default: begin
          state_next = IDLE;
        end
      endcase
    end

    // Drop every acknowledge at the end of the frame
    if (frame_end) begin
      state_next = IDLE;
      ack_row_next = 2'b00;
      ack_col_next = 2'b00;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      row_select <= 1'b0;
      column_select <= 1'b0;
      ack_row <= 2'b00;
      ack_col <= 2'b00;
      hush <= 1'b0;
    end else begin
      state <= state_next;
      row_select <= row_select_next;
      column_select <= column_select_next;
      ack_row <= ack_row_next;
      ack_col <= ack_col_next;
      // Ignore the sampled lines for one cycle after every acknowledge edge,
      // because they still show the pixel's state from before the edge.
      hush <= (ack_row_next != ack_row) || (ack_col_next != ack_col);
    end
  end

  // Latch code and address
  assign pixel_index = {row_select, column_select_next};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      latch_strobe <= 1'b0;
      latch_row <= 1'b0;
      latch_col <= 1'b0;
      latch_code <= 7'd0;
    end else begin
      latch_strobe <= take;
      if (take) begin
        latch_row <= row_select;
        latch_col <= column_select_next;
        latch_code <= row_code[row_select];
      end
    end
  end

  // Keep each pixel's result until the next ramp starts
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stored_code <= '0;
      pixel_valid <= 4'b0000;
      read_count <= '0;
    end else if (ramp_begin) begin
      stored_code <= '0;
      pixel_valid <= 4'b0000;
      read_count <= '0;
    end else if (take) begin
      stored_code[pixel_index] <= row_code[row_select];
      pixel_valid[pixel_index] <= 1'b1;
      if (read_count[pixel_index] != 2'd3) begin
        read_count[pixel_index] <= read_count[pixel_index] + 2'd1;
      end
    end
  end

  assign pixel_code = stored_code;
  assign pixel_reads = read_count;

endmodule
