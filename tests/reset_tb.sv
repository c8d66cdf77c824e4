`timescale 1ns/1ps

module reset_channel (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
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

  // comparator stand-in
  // cmp rises 300 ns after the ramp is released and falls with the ramp reset.
  logic ramp_free, ramp_free_late, cmp;

  assign ramp_free = !ramp_rst && !az;
  assign #300 ramp_free_late = ramp_free;
  assign cmp = ramp_free && ramp_free_late;

  ctrl channel_ctrl (.*);

endmodule

module reset_tb;

  localparam real PERIOD = 40.0;
  localparam int  CHANNELS = 2;

  logic        clk = 1'b0;
  logic        start = 1'b0;
  logic [10:0] ramp_len = 11'd64;

  // one channel starts with rst_n low from time zero, the other is reset
  // after a clock edge from the unknown state of power-up
  logic [CHANNELS-1:0] rst_n = 2'b10;
  logic [CHANNELS-1:0] checking = '0;
  string               names[CHANNELS] = '{"rst_n low from time zero", "rst_n asserted after an edge"};

  logic [CHANNELS-1:0] az, ramp_rst, tx, valid, over, under;
  logic [9:0]          code[CHANNELS];
  logic [11:0]         cds[CHANNELS];

  for (genvar index = 0; index < CHANNELS; index++) begin : channel
    reset_channel dut (
      .clk      (clk),
      .rst_n    (rst_n[index]),
      .start    (start),
      .ramp_len (ramp_len),
      .az       (az[index]),
      .ramp_rst (ramp_rst[index]),
      .tx       (tx[index]),
      .code     (code[index]),
      .cds      (cds[index]),
      .valid    (valid[index]),
      .over     (over[index]),
      .under    (under[index])
    );
  end

  always #(PERIOD / 2) clk = !clk;

  // unknown outputs
  int unknown_outputs = 0;
  int valid_count[CHANNELS] = '{0, 0};

  task automatic look(input int index, input string port, input bit unknown);
    if (checking[index] && unknown) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("unknown %s, %s, at %0t ps", port, names[index], $time);
    end
  endtask

  task automatic look_all(input int index);
    look(index, "az",       $isunknown(az[index]));
    look(index, "ramp_rst", $isunknown(ramp_rst[index]));
    look(index, "tx",       $isunknown(tx[index]));
    look(index, "code",     $isunknown(code[index]));
    look(index, "cds",      $isunknown(cds[index]));
    look(index, "valid",    $isunknown(valid[index]));
    look(index, "over",     $isunknown(over[index]));
    look(index, "under",    $isunknown(under[index]));
  endtask

  // sampled every nanosecond, half a nanosecond off the clock edges, so that
  // a value settling within a time step is not counted
  initial begin
    #0.5;
    forever begin
      for (int index = 0; index < CHANNELS; index++) look_all(index);
      #1;
    end
  end

  always @(posedge valid[0]) valid_count[0]++;
  always @(posedge valid[1]) valid_count[1]++;

  // Icarus gives a flop no event when rst_n starts low, so the first channel
  // is judged from its first rising edge. The second is judged from the
  // moment its rst_n falls.
  initial begin
    @(posedge clk);
    #1 checking[0] = 1'b1;
    @(posedge clk);
    #3 rst_n[1] = 1'b0;
    #0.001 checking[1] = 1'b1;
  end

  initial begin
    #(100 * PERIOD * 1000);
    $fatal(1, "reset test did not finish");
  end

  initial begin
    // release 100 ps before a rising edge with start held high
    repeat (4) @(negedge clk);
    start = 1'b1;
    #(PERIOD / 2 - 0.1) rst_n = 2'b11;

    // two conversions back to back
    while (valid_count[0] < 2 || valid_count[1] < 2) @(posedge clk);

    // reset in the middle of a conversion, released on a rising edge
    repeat (60) @(posedge clk);
    #7 rst_n = 2'b00;
    repeat (3) @(posedge clk);
    rst_n = 2'b11;
    repeat (30) @(negedge clk);
    start = 1'b0;
    while (valid_count[0] < 3 || valid_count[1] < 3) @(posedge clk);

    // reset in the idle state
    repeat (20) @(posedge clk);
    #13 rst_n = 2'b00;
    repeat (5) @(negedge clk);
    rst_n = 2'b11;
    repeat (20) @(posedge clk);

    if (valid_count[0] != 3 || valid_count[1] != 3)
      $fatal(1, "expected 3 results on each channel, got %0d and %0d", valid_count[0], valid_count[1]);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
