`timescale 1ns/1ps

module ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cmp,
  input  logic [10:0] ramp_len,
  output logic        az,
  output logic        ramp_rst,
  output logic        tx,
  output logic [9:0]  code,
  output logic [11:0] cds,
  output logic        valid,
  output logic        over,
  output logic        under
);

  // sequence cycles, counted from the ramp reset that opens a conversion
  localparam logic [10:0] PRERUN_FIRST = 11'd2;
  localparam logic [10:0] AZ_OPEN      = 11'd9;
  localparam logic [10:0] STAGE_RESET  = 11'd10;
  localparam logic [10:0] RESET_FIRST  = 11'd11;
  localparam logic [10:0] TX_CYCLE     = 11'd73;
  localparam logic [10:0] RESET_LAST   = 11'd74;
  localparam logic [10:0] SIGNAL_RESET = 11'd75;
  localparam logic [10:0] LENGTH_MAX   = 11'd1088;

  // reset release
  // rst_n asserts every flop at once but is released through two flops, so
  // that the whole design leaves reset on the same rising edge.
  logic rst_meta_n, rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta_n <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta_n <= 1'b1;
      rst_sync_n <= rst_meta_n;
    end
  end

  // comparator synchronisers, one per clock edge
  logic cmp_rise_meta, cmp_rise;
  logic cmp_fall_meta, cmp_fall;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cmp_rise_meta <= 1'b0;
      cmp_rise      <= 1'b0;
    end else begin
      cmp_rise_meta <= cmp;
      cmp_rise      <= cmp_rise_meta;
    end
  end

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      cmp_fall_meta <= 1'b0;
      cmp_fall      <= 1'b0;
    end else begin
      cmp_fall_meta <= cmp;
      cmp_fall      <= cmp_fall_meta;
    end
  end

  // sequencer
  logic        busy, busy_next;
  logic [10:0] cycle, cycle_next;
  logic [10:0] length;
  logic [10:0] length_start;
  logic [10:0] signal_last;
  logic        finish;

  assign length_start = (ramp_len > LENGTH_MAX) ? LENGTH_MAX
                      : (ramp_len == 11'd0)     ? 11'd1
                      : ramp_len;
  assign signal_last  = SIGNAL_RESET + length;
  assign finish       = busy && (cycle == signal_last);

  always_comb begin
    busy_next  = busy;
    cycle_next = cycle + 11'd1;
    if (!busy) begin
      busy_next  = start;
      cycle_next = start ? PRERUN_FIRST : 11'd0;
    end else if (finish) begin
      busy_next  = start;
      cycle_next = start ? 11'd1 : 11'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      busy   <= 1'b0;
      cycle  <= 11'd0;
      length <= 11'd0;
    end else begin
      busy  <= busy_next;
      cycle <= cycle_next;
      if (start && (!busy || finish))
        length <= length_start;
    end
  end

  // switch drives
  // Every flop resets to zero, so a simulator that starts from zero with
  // rst_n already low (no reset edge) still begins in the reset state. az and
  // ramp_rst are kept inverted for that reason.
  // az opens in the middle of the last pre-run cycle through the falling-edge
  // flop. The two az flops never change on the same edge, so the nor cannot
  // glitch.
  logic az_opened, az_opening, ramp_run;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      az_opened <= 1'b0;
      ramp_run  <= 1'b0;
      tx        <= 1'b0;
    end else begin
      az_opened <= busy_next && (cycle_next > AZ_OPEN);
      ramp_run  <= busy_next && (cycle_next != 11'd1) && (cycle_next != STAGE_RESET)
                   && (cycle_next != SIGNAL_RESET);
      tx        <= busy_next && (cycle_next == TX_CYCLE);
    end
  end

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      az_opening <= 1'b0;
    else
      az_opening <= busy && (cycle == AZ_OPEN);
  end

  assign az       = !(az_opened || az_opening);
  assign ramp_rst = !ramp_run;

  // windows as the synchronisers see them
  // The window flags of a cycle go through the same two edges as the samples
  // of cmp taken in it, so each rising edge judges the two samples of one
  // ramp cycle, the rising-edge one first. A window's samples run from the
  // edge that releases its ramp to the edge that resets it, 2 x length + 1 in
  // all, and its last one is judged two cycles after the ramp has ended.
  logic reset_window, reset_seen, reset_seen_before;
  logic signal_window, signal_seen, signal_seen_before;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      reset_window       <= 1'b0;
      reset_seen         <= 1'b0;
      reset_seen_before  <= 1'b0;
      signal_window      <= 1'b0;
      signal_seen        <= 1'b0;
      signal_seen_before <= 1'b0;
    end else begin
      reset_window       <= busy_next && (cycle_next >= RESET_FIRST) && (cycle_next <= RESET_LAST);
      reset_seen         <= reset_window;
      reset_seen_before  <= reset_seen;
      signal_window      <= busy_next && (cycle_next > SIGNAL_RESET)
                            && (cycle_next <= SIGNAL_RESET + length);
      signal_seen        <= signal_window;
      signal_seen_before <= signal_seen;
    end
  end

  logic window_first, window_inner, reset_end, signal_end;

  assign window_first = (reset_seen && !reset_seen_before) || (signal_seen && !signal_seen_before);
  assign window_inner = (reset_seen && reset_seen_before) || (signal_seen && signal_seen_before);
  assign reset_end    = !reset_seen && reset_seen_before;
  assign signal_end   = !signal_seen && signal_seen_before;

  // decision search
  // A decision is the start of the last high run of cmp in its window, and
  // counts only when that run holds to the window's last two samples, since a
  // real decision keeps cmp high until stage 1 is reset. A glitch or a bounce
  // is therefore passed over. A run that holds from the first sample, taken as
  // the ramp is released, means an input below the ramp's start.
  logic [11:0] half, half_now;
  logic [11:0] rise_half, rise_now, rise_next;
  logic        high, high_now;
  logic        from_start, from_start_now, from_start_next;
  logic        decided;
  logic [11:0] count;

  assign half_now       = window_first ? 12'd0 : half;
  assign high_now       = window_first || high;
  assign rise_now       = window_first ? 12'd0 : rise_half;
  assign from_start_now = window_first || from_start;

  always_comb begin
    rise_next       = rise_now;
    from_start_next = from_start_now;
    if (cmp_rise && !high_now) begin
      rise_next       = half_now;
      from_start_next = 1'b0;
    end else if (cmp_fall && !cmp_rise) begin
      rise_next       = half_now + 12'd1;
      from_start_next = 1'b0;
    end
  end

  assign decided = high && cmp_rise;
  assign count   = decided ? rise_half : half;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      half       <= 12'd0;
      rise_half  <= 12'd0;
      high       <= 1'b0;
      from_start <= 1'b0;
    end else if (window_first || window_inner) begin
      half       <= half_now + 12'd2;
      rise_half  <= rise_next;
      high       <= cmp_fall;
      from_start <= from_start_next;
    end
  end

  // reset count
  logic [11:0] reset_count;
  logic        reset_missed, reset_low;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      reset_count  <= 12'd0;
      reset_missed <= 1'b0;
      reset_low    <= 1'b0;
    end else if (reset_end) begin
      reset_count  <= count;
      reset_missed <= !decided;
      reset_low    <= decided && from_start;
    end
  end

  // cds result, half rounds toward +inf
  logic signed [12:0] difference;
  logic        [11:0] rounded;
  logic               above, below, signal_low;

  assign difference = $signed({1'b0, count}) - $signed({1'b0, reset_count}) + 13'sd1;
  assign rounded    = 12'(difference >>> 1);
  assign below      = rounded[11];
  assign above      = !below && rounded[10];
  assign signal_low = decided && from_start;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code  <= 10'd0;
      cds   <= 12'd0;
      valid <= 1'b0;
      over  <= 1'b0;
      under <= 1'b0;
    end else begin
      valid <= signal_end;
      if (signal_end) begin
        cds   <= rounded;
        code  <= (below || signal_low) ? 10'd0 : above ? 10'd1023 : rounded[9:0];
        over  <= !decided || above;
        under <= reset_missed || reset_low || signal_low || below;
      end
    end
  end

endmodule
