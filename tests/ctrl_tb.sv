`timescale 1ns/1ps

module ctrl_tb;

  localparam real PERIOD = 40.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        cmp = 1'b0;
  logic [10:0] ramp_len = 11'd1024;
  logic        az, ramp_rst, tx, valid, over, under;
  logic [9:0]  code;
  logic [11:0] cds;

  ctrl dut (.*);

  always #(PERIOD / 2) clk = !clk;

  int failures = 0;

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // comparator stand-in
  // Each window's rising edge is placed a given number of half codes after
  // the ramp is released, 5 ns past a clock edge; -1 leaves the window
  // without a crossing. The output drops when ramp_rst pulls stage 1 back.
  int stuck_high = 0;
  int rise_reset = 20;
  int rise_signal = 200;
  int phase = 0;

  always @(posedge ramp_rst or posedge az)
    if (!stuck_high) cmp = 1'b0;

  always @(negedge ramp_rst) begin
    int half;
    if (az) begin
      phase = 0;
    end else begin
      phase++;
      half = (phase == 1) ? rise_reset : rise_signal;
      if (half >= 0) begin
        #(PERIOD / 2 * half + 5.0);
        if (!ramp_rst) cmp = 1'b1;
      end
    end
  end

  always @* if (stuck_high) cmp = 1'b1;

  // edge log
  realtime valid_time[$], az_fall_time[$], az_rise_time[$], tx_rise_time[$], tx_fall_time[$];
  realtime ramp_rise_time[$];

  always @(posedge valid)    valid_time.push_back($realtime);
  always @(negedge az)       az_fall_time.push_back($realtime);
  always @(posedge az)       az_rise_time.push_back($realtime);
  always @(posedge tx)       tx_rise_time.push_back($realtime);
  always @(negedge tx)       tx_fall_time.push_back($realtime);
  always @(posedge ramp_rst) ramp_rise_time.push_back($realtime);

  task automatic clear_log();
    valid_time.delete();
    az_fall_time.delete();
    az_rise_time.delete();
    tx_rise_time.delete();
    tx_fall_time.delete();
    ramp_rise_time.delete();
  endtask

  function automatic bit at(realtime measured, realtime expected);
    return (measured > expected - 0.01) && (measured < expected + 0.01);
  endfunction

  // start sampled on the next rising edge
  task automatic begin_conversion(input logic [10:0] length, output realtime sampled);
    @(negedge clk);
    ramp_len = length;
    start = 1'b1;
    @(posedge clk);
    sampled = $realtime;
  endtask

  task automatic wait_valid();
    @(posedge valid);
    #1;
  endtask

  // one conversion from idle with its result
  task automatic convert(input string name, input logic [10:0] length, input int cycles,
                         input int expect_cds, input bit expect_over, input bit expect_under);
    realtime sampled;
    clear_log();
    begin_conversion(length, sampled);
    @(negedge clk);
    start = 1'b0;
    wait_valid();
    check({name, ": start to valid"}, at(valid_time[0] - sampled, cycles * PERIOD));
    check({name, ": cds"}, $signed(cds) == expect_cds);
    check({name, ": code"}, code == ((expect_cds < 0) ? 0 : (expect_cds > 1023) ? 1023 : expect_cds));
    check({name, ": over"}, over == expect_over);
    check({name, ": under"}, under == expect_under);
    $display("%s: cds %0d code %0d over %0d under %0d", name, $signed(cds), code, over, under);
    @(posedge clk);
    #1 check({name, ": valid strobe"}, !valid);
    repeat (4) @(negedge clk);
  endtask

  initial begin
    realtime sampled, first;

    // reset state
    rst_n = 1'b0;
    #1;
    check("reset: az and ramp_rst held", az && ramp_rst && !tx && !valid);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check("idle: az and ramp_rst held", az && ramp_rst && !tx && !valid);

    // from idle, then back to back
    clear_log();
    begin_conversion(11'd1024, sampled);
    wait_valid();
    first = valid_time[0];
    check("from idle: 1100 cycles", at(first - sampled, 1100 * PERIOD));
    check("from idle: az opens on the falling edge in cycle 9",
          at(az_fall_time[0] - sampled, 7.5 * PERIOD));
    check("from idle: ramp_rst rises at cycle 10", at(ramp_rise_time[0] - sampled, 8 * PERIOD));
    check("from idle: tx in cycle 73",
          at(tx_rise_time[0] - sampled, 71 * PERIOD) && at(tx_fall_time[0] - sampled, 72 * PERIOD));
    check("from idle: cds", $signed(cds) == 90 && code == 90 && !over && !under);
    @(negedge clk);
    start = 1'b0;
    wait_valid();
    check("back to back: 1099 cycles", at(valid_time[1] - first, 1099 * PERIOD));
    check("back to back: az closes in cycle 1", at(first - az_rise_time[0], 2 * PERIOD));
    check("back to back: az opens on the falling edge in cycle 9",
          at(az_fall_time[1] - first, 6.5 * PERIOD));
    check("back to back: tx in cycle 73", at(tx_rise_time[1] - first, 70 * PERIOD));
    check("back to back: one tx a conversion", tx_rise_time.size() == 2);
    check("back to back: cds", $signed(cds) == 90 && !over && !under);
    repeat (1200) @(negedge clk);
    check("idle after start drops", valid_time.size() == 2 && az && ramp_rst);

    // half-code rounding, D_rst = 21
    rise_reset = 20;
    rise_signal = 17;
    convert("round -1.5", 11'd64, 1100 - 1024 + 64, -1, 1'b0, 1'b1);
    rise_signal = 19;
    convert("round -0.5", 11'd64, 1100 - 1024 + 64, 0, 1'b0, 1'b0);
    rise_signal = 23;
    convert("round +1.5", 11'd64, 1100 - 1024 + 64, 2, 1'b0, 1'b0);

    // missing decisions
    rise_signal = -1;
    convert("no signal decision", 11'd128, 1100 - 1024 + 128, 118, 1'b1, 1'b0);
    rise_reset = -1;
    rise_signal = 100;
    convert("no reset decision", 11'd128, 1100 - 1024 + 128, -13, 1'b0, 1'b1);

    // comparator stuck high
    stuck_high = 1;
    convert("stuck high 1024", 11'd1024, 1100, 0, 1'b0, 1'b1);
    convert("stuck high 128", 11'd128, 1100 - 1024 + 128, 0, 1'b0, 1'b1);
    stuck_high = 0;
    #1 cmp = 1'b0;

    // ramp_len limits
    rise_reset = 10;
    rise_signal = -1;
    convert("ramp_len 2047", 11'd2047, 1100 - 1024 + 1088, 1083, 1'b1, 1'b0);
    convert("ramp_len 1089", 11'd1089, 1100 - 1024 + 1088, 1083, 1'b1, 1'b0);
    rise_signal = 2100;
    convert("ramp_len 1088", 11'd1088, 1100 - 1024 + 1088, 1045, 1'b1, 1'b0);
    rise_signal = -1;
    convert("ramp_len 0", 11'd0, 1100 - 1024 + 1, -4, 1'b1, 1'b1);

    // reset during a conversion
    clear_log();
    begin_conversion(11'd1024, sampled);
    repeat (100) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 check("reset: returns to idle at once", az && ramp_rst && !tx && !valid);
    start = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (1200) @(negedge clk);
    check("reset: no result after reset", valid_time.size() == 0 && az && ramp_rst);

    if (failures == 0) $display("PASS");
    else $display("FAILED %0d checks", failures);
    $finish;
  end

endmodule
