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
  localparam logic [11:0] RESET_WINDOW = 12'd128;

  // comparator synchronisers, one per clock edge
  logic cmp_rise_meta, cmp_rise;
  logic cmp_fall_meta, cmp_fall;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_rise_meta <= 1'b0;
      cmp_rise      <= 1'b0;
    end else begin
      cmp_rise_meta <= cmp;
      cmp_rise      <= cmp_rise_meta;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      az_opening <= 1'b0;
    else
      az_opening <= busy && (cycle == AZ_OPEN);
  end

  assign az       = !(az_opened || az_opening);
  assign ramp_rst = !ramp_run;

  // decision search
  // Each rising edge takes two samples in time order, the rising-edge one
  // taken half a cycle before the falling-edge one. A window's first sample
  // never counts as a decision, so a comparator that is already high is
  // flagged instead of read as a code.
  logic        reset_window, signal_window, window;
  logic        window_open;
  logic [11:0] half;
  logic        previous_low;
  logic        decided;
  logic        hit_first, hit_second, hit;
  logic [11:0] hit_half;

  assign reset_window  = busy && (cycle >= RESET_FIRST) && (cycle <= RESET_LAST);
  assign signal_window = busy && (cycle > SIGNAL_RESET) && (cycle <= signal_last);
  assign window        = reset_window || signal_window;
  assign window_open   = busy && ((cycle == STAGE_RESET) || (cycle == SIGNAL_RESET));

  assign hit_first  = window && !decided && previous_low && cmp_rise;
  assign hit_second = window && !decided && !cmp_rise && cmp_fall;
  assign hit        = hit_first || hit_second;
  assign hit_half   = hit_first ? half : half + 12'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      half         <= 12'd0;
      previous_low <= 1'b0;
      decided      <= 1'b0;
    end else if (window_open) begin
      half         <= 12'd0;
      previous_low <= 1'b0;
      decided      <= 1'b0;
    end else if (window) begin
      half         <= half + 12'd2;
      previous_low <= !cmp_fall;
      decided      <= decided || hit;
    end
  end

  // counts
  logic [11:0] reset_count, signal_count, signal_final;
  logic        reset_missed, signal_missed;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_count  <= 12'd0;
      signal_count <= 12'd0;
      reset_missed <= 1'b0;
    end else begin
      if (busy && cycle == STAGE_RESET)
        reset_count <= RESET_WINDOW;
      else if (reset_window && hit)
        reset_count <= hit_half;

      if (busy && cycle == SIGNAL_RESET)
        signal_count <= {length, 1'b0};
      else if (signal_window && hit)
        signal_count <= hit_half;

      if (busy && cycle == RESET_LAST)
        reset_missed <= !(decided || hit);
    end
  end

  assign signal_final  = (signal_window && hit) ? hit_half : signal_count;
  assign signal_missed = !(decided || hit);

  // cds result, half rounds toward +inf
  logic signed [12:0] difference;
  logic        [11:0] rounded;
  logic               above, below;

  assign difference = $signed({1'b0, signal_final}) - $signed({1'b0, reset_count}) + 13'sd1;
  assign rounded    = 12'(difference >>> 1);
  assign below      = rounded[11];
  assign above      = !below && rounded[10];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 10'd0;
      cds   <= 12'd0;
      valid <= 1'b0;
      over  <= 1'b0;
      under <= 1'b0;
    end else begin
      valid <= finish;
      if (finish) begin
        cds   <= rounded;
        code  <= below ? 10'd0 : above ? 10'd1023 : rounded[9:0];
        over  <= signal_missed || above;
        under <= reset_missed || below;
      end
    end
  end

endmodule
