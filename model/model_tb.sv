`timescale 1ns/1ps

module model_tb;

  // clock edges and reset as the transistor benches place them
  localparam real CYCLE         = 40.0;
  localparam real FIRST_EDGE    = 20.5;
  localparam real RESET_RELEASE = 100.0;
  localparam int  SIGNALS_MAX   = 1 << 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [10:0] ramp_len = 11'd1024;
  logic [4:0]  trim = 5'd16;
  logic        az, ramp_rst, tx, cmp, valid, over, under;
  logic [9:0]  code;
  logic [11:0] cds;

  ctrl conversion_logic (
    .clk, .rst_n, .start, .cmp, .ramp_len,
    .az, .ramp_rst, .tx, .code, .cds, .valid, .over, .under
  );

  channel_model channel (.az, .ramp_rst, .tx, .trim, .cmp);

  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(CYCLE / 2);
      clk = 1'b0;
      #(CYCLE / 2);
    end
  end

  // one conversion a line: signal in volts, then its ramp length in codes
  real    signals [SIGNALS_MAX];
  integer lengths [SIGNALS_MAX];
  integer count = 0;
  integer converted = 0;
  integer applied = 0;
  real    idle = 2e-6;
  real    reset_crossing = -1.0;
  string  path;

  task automatic read_signals();
    integer file, status, length;
    real level;
    if (!$value$plusargs("signals=%s", path))
      $fatal(1, "no +signals=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %0s", path);
    while (!$feof(file)) begin
      status = $fscanf(file, "%f %d\n", level, length);
      if (status == 2) begin
        if (count == SIGNALS_MAX)
          $fatal(1, "more than %0d conversions", SIGNALS_MAX);
        signals[count] = level;
        lengths[count] = length;
        count = count + 1;
      end else if (!$feof(file) || status != -1)
        $fatal(1, "%0s: line %0d is not a number", path, count + 1);
    end
    $fclose(file);
    if (count == 0)
      $fatal(1, "%0s holds no conversion", path);
  endtask

  initial begin
    integer value, first_edge;
    read_signals();
    ramp_len = lengths[0];
    if ($value$plusargs("trim=%d", value))
      trim = value;
    void'($value$plusargs("idle=%f", idle));
    channel.signal_v = signals[0];

    #(RESET_RELEASE) rst_n = 1'b1;

    // start from idle half a cycle before the edge that begins the pre-run
    first_edge = $rtoi((RESET_RELEASE * 1e-9 + idle) / (CYCLE * 1e-9)) + 1;
    #(FIRST_EDGE + first_edge * CYCLE - CYCLE / 2 - $realtime) start = 1'b1;

    // a missing valid ends the run
    #(CYCLE * 1200.0 * (count + 1));
    $fatal(1, "timed out after %0d of %0d conversions", converted, count);
  end

  // the next conversion's signal and length, once this one's tx has passed;
  // the logic takes ramp_len as the next conversion starts
  logic transferred = 1'b0;

  always @(posedge tx)
    transferred = 1'b1;

  always @(negedge tx)
    if (transferred) begin
      transferred = 1'b0;
      applied = applied + 1;
      if (applied < count) begin
        channel.signal_v = signals[applied];
        ramp_len = lengths[applied];
      end
    end

  always @(posedge cmp)
    if (conversion_logic.reset_window)
      reset_crossing = (channel.crossed_at - channel.ramp_release) / (CYCLE * 1e-9);

  always @(negedge clk)
    if (valid) begin
      // Icarus 13 misreads $isunknown of this concatenation, so the reduction is used
      if ((^{code, cds, over, under}) === 1'bx)
        $fatal(1, "unknown result in conversion %0d: code %b cds %b over %b under %b",
               converted + 1, code, cds, over, under);
      $display("conversion %0d signal_v %.9e code %0d cds %0d over %0d under %0d reset_count %0d reset_crossing %.4f",
               converted + 1, signals[converted], code, $signed(cds), over, under,
               conversion_logic.reset_count, reset_crossing);
      reset_crossing = -1.0;
      converted = converted + 1;
      if (converted == count) begin
        $display("done %0d conversions", converted);
        $finish;
      end
    end

endmodule
