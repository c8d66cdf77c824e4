`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD = 40.0;
  localparam real HALF   = PERIOD / 2;
  localparam real TIE    = 0.0015;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [10:0] ramp_len = 11'd1024;
  logic [4:0]  trim = 5'd16;
  logic        az, ramp_rst, tx, valid, over, under;
  logic [9:0]  code;
  logic [11:0] cds;

  // comparator: the model, which the bench may mask, drive high, or glitch
  logic model_cmp, cmp;
  logic cmp_mask = 1'b0, cmp_drive = 1'b0, cmp_glitch = 1'b0, cmp_drop = 1'b0;

  assign cmp = ((model_cmp && !cmp_mask) || cmp_drive || cmp_glitch) && !cmp_drop;

  channel_model channel (.az, .ramp_rst, .tx, .trim, .cmp(model_cmp));

  ctrl dut (.clk, .rst_n, .start, .cmp, .ramp_len,
            .az, .ramp_rst, .tx, .code, .cds, .valid, .over, .under);

  always #(HALF) clk = !clk;

  // bookkeeping
  int failures = 0;
  bit verbose = $test$plusargs("verbose");
  int checks = 0;
  int generation = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL %s at %0t ps", what, $time);
  endtask

  task automatic check_time(input string what, input realtime got, input realtime expected);
    if (got < expected - 0.001 || got > expected + 0.001)
      fail($sformatf("%s: at %.3f ns, expected %.3f ns", what, got, expected));
  endtask

  function automatic int clamped(input logic [10:0] length);
    if (length == 0)
      return 1;
    if (length > 1088)
      return 1088;
    return length;
  endfunction

  // conversion plans, taken in order as each conversion opens az
  // A window's mode is the model, a rise driven at an offset from the ramp's
  // release (a negative offset never rises), or stuck high from before the
  // release. A pulse is a high glitch (positive width) or a drop (negative
  // width) placed from the release of its window.
  localparam int MODEL = 0, DRIVEN = 1, STUCK = 2;
  localparam int NONE = 0, RESET = 1, SIGNAL = 2;

  real   plan_signal_v[$];
  int    plan_reset_mode[$], plan_signal_mode[$];
  real   plan_reset_at[$], plan_signal_at[$];
  int    plan_pulse_window[$];
  real   plan_pulse_at[$], plan_pulse_width[$];
  string plan_name[$];

  task automatic plan(input string name, input real signal_v,
                      input int reset_mode = MODEL, input real reset_at = 0.0,
                      input int signal_mode = MODEL, input real signal_at = 0.0,
                      input int pulse_window = NONE, input real pulse_at = 0.0,
                      input real pulse_width = 0.0);
    plan_name.push_back(name);
    plan_signal_v.push_back(signal_v);
    plan_reset_mode.push_back(reset_mode);
    plan_reset_at.push_back(reset_at);
    plan_signal_mode.push_back(signal_mode);
    plan_signal_at.push_back(signal_at);
    plan_pulse_window.push_back(pulse_window);
    plan_pulse_at.push_back(pulse_at);
    plan_pulse_width.push_back(pulse_width);
  endtask

  task automatic clear_plans();
    plan_name.delete();
    plan_signal_v.delete();
    plan_reset_mode.delete();
    plan_reset_at.delete();
    plan_signal_mode.delete();
    plan_signal_at.delete();
    plan_pulse_window.delete();
    plan_pulse_at.delete();
    plan_pulse_width.delete();
  endtask

  // cmp as the logic saw it, from the opening of az
  realtime cmp_time[$];
  bit      cmp_value[$];
  bit      cmp_before;

  always @(cmp) begin
    cmp_time.push_back($realtime);
    cmp_value.push_back(cmp);
  end

  // The logic samples cmp before anything that the same edge sets off, so a
  // change at a sampling instant reads as the old level. A change within a
  // picosecond after an inner sample may fall either way in the event order,
  // and late takes it as the new level.
  function automatic bit sampled(input realtime at, input bit late);
    bit level;
    level = cmp_before;
    for (int index = 0; index < cmp_time.size(); index++)
      if (cmp_time[index] < at - 0.0005 || (late && cmp_time[index] < at + TIE))
        level = cmp_value[index];
    return level;
  endfunction

  // A decision is the start of the high run that holds the window's last two
  // samples; a run from the first sample is an input below the ramp's start.
  task automatic judge(input realtime opening, input int length, input bit late,
                       output int count, output bit decided, output bit low);
    int run;
    run = -1;
    for (int index = 0; index <= 2 * length; index++)
      if (sampled(opening + index * HALF, late && index > 0 && index < 2 * length)) begin
        if (run < 0)
          run = index;
      end else begin
        run = -1;
      end
    decided = (run >= 0) && (run < 2 * length);
    count   = decided ? run : 2 * length;
    low     = decided && (run == 0);
  endtask

  function automatic int result_cds(input int reset_count, input int signal_count);
    return (signal_count - reset_count + 1) >>> 1;
  endfunction

  // pulses and driven decisions of a plan, timed from the opening of az
  event    drive_plan;
  realtime drive_az_open;
  int      drive_gen, drive_length;
  int      drive_reset_mode, drive_signal_mode, drive_pulse_window;
  real     drive_reset_at, drive_signal_at, drive_pulse_at, drive_pulse_width;

  always @(drive_plan) begin : driver
    realtime reset_release, reset_end, signal_release, signal_end;
    reset_release  = drive_az_open + 1.5 * PERIOD;
    reset_end      = reset_release + 64 * PERIOD;
    signal_release = reset_end + PERIOD;
    signal_end     = signal_release + drive_length * PERIOD;
    fork
      if (drive_reset_mode != MODEL) begin
        cmp_mask = 1'b1;
        if (drive_reset_mode == STUCK)
          #(reset_release - 10.0 - $realtime) cmp_drive = (drive_gen == generation);
        else if (drive_reset_at >= 0.0)
          #(reset_release + drive_reset_at - $realtime) cmp_drive = (drive_gen == generation);
        #(reset_end + 1.0 - $realtime);
        if (drive_gen == generation) begin
          cmp_drive = 1'b0;
          cmp_mask = 1'b0;
        end
      end
      if (drive_signal_mode != MODEL) begin
        #(reset_end + 2.0 - $realtime);
        if (drive_gen == generation) begin
          cmp_mask = 1'b1;
          if (drive_signal_mode == STUCK)
            #(signal_release - 10.0 - $realtime) cmp_drive = (drive_gen == generation);
          else if (drive_signal_at >= 0.0)
            #(signal_release + drive_signal_at - $realtime) cmp_drive = (drive_gen == generation);
          #(signal_end + 1.0 - $realtime);
          cmp_drive = 1'b0;
          cmp_mask = 1'b0;
        end
      end
      if (drive_pulse_window != NONE) begin
        #((drive_pulse_window == RESET ? reset_release : signal_release) + drive_pulse_at - $realtime);
        if (drive_gen != generation) begin
        end else if (drive_pulse_width > 0.0) begin
          cmp_glitch = 1'b1;
          #(drive_pulse_width) cmp_glitch = 1'b0;
        end else begin
          cmp_drop = 1'b1;
          #(-drive_pulse_width) cmp_drop = 1'b0;
        end
      end
    join
  end

  // start as the logic must take it
  // From idle a conversion begins on the first rising edge that finds start
  // high, its pre-run on that same edge. At the edge that ends a signal ramp,
  // start high continues back to back with the pre-run one cycle later. After
  // rst_n is released, the third rising edge is the first to take start.
  realtime prerun_due = -1.0;
  int      length_due = 0;
  bit      idle = 1'b0;
  realtime idle_from = 0.0;
  int      release_edges = 0;
  realtime valid_due = -1.0;

  always @(posedge clk) begin
    if (rst_n && release_edges > 0) begin
      release_edges--;
      if (release_edges == 0) begin
        idle = 1'b1;
        idle_from = $realtime - 1.0;
      end
    end
    if (idle && $realtime > idle_from && start) begin
      prerun_due = $realtime;
      length_due = clamped(ramp_len);
      idle = 1'b0;
    end
    if (prerun_due >= 0.0 && $realtime > prerun_due + HALF) begin
      fail($sformatf("no conversion began at %.3f ns", prerun_due));
      prerun_due = -1.0;
    end
    if (valid_due >= 0.0 && $realtime > valid_due + HALF) begin
      fail($sformatf("no valid at %.3f ns", valid_due));
      valid_due = -1.0;
    end
  end

  // held in reset and idle
  always @(negedge clk) begin
    if (!rst_n || release_edges > 0 || (idle && prerun_due < 0.0))
      if (!(az && ramp_rst && !tx))
        fail("az and ramp_rst not held, or tx raised, in reset or idle");
    if (!rst_n && valid)
      fail("valid in reset");
  end

  always @(negedge rst_n) begin
    generation++;
    prerun_due = -1.0;
    valid_due = -1.0;
    idle = 1'b0;
    release_edges = 0;
    cmp_mask = 1'b0;
    cmp_drive = 1'b0;
    #0.001;
    if (!(az && ramp_rst && !tx && !valid))
      fail("reset did not act at once");
  end

  always @(posedge rst_n) release_edges = 3;

  always @(posedge valid) begin
    if (valid_due < 0.0)
      fail("valid without a finished conversion");
    else
      check_time("valid", $realtime, valid_due);
    valid_due = -1.0;
  end

  // tx strobes
  realtime tx_rise[$], tx_fall[$];

  always @(posedge tx) tx_rise.push_back($realtime);
  always @(negedge tx) tx_fall.push_back($realtime);

  // one conversion from its pre-run to its result
  // The follower hands each result to the result check at the end of the signal
  // ramp, as the next conversion's pre-run comes before the result.
  event    result_due;
  string   result_name;
  real     result_signal_v;
  int      result_length, result_gen;
  bit      result_model_only;
  int      reset_count[2], signal_count[2];
  bit      reset_decided[2], signal_decided[2], reset_low[2], signal_low[2];

  always begin : follower
    do @(negedge ramp_rst); while (!(az && rst_n));
    follow();
  end

  task follow();
    realtime prerun, az_open, reset_release, reset_end, signal_release, signal_end;
    string   name;
    real     signal_v;
    int      length, gen;

    prerun = $realtime;
    length = length_due;
    gen = generation;
    if (prerun_due < 0.0)
      fail("a conversion began unasked");
    else
      check_time("pre-run", prerun, prerun_due);
    prerun_due = -1.0;

    @(negedge az or negedge rst_n);
    if (gen != generation) return;
    az_open = $realtime;
    check_time("az opens", az_open, prerun + 7.5 * PERIOD);
    cmp_time.delete();
    cmp_value.delete();
    cmp_before = cmp;

    name = "model";
    signal_v = 0.0;
    drive_reset_mode = MODEL;
    drive_signal_mode = MODEL;
    drive_pulse_window = NONE;
    if (plan_name.size() > 0) begin
      name = plan_name.pop_front();
      signal_v = plan_signal_v.pop_front();
      drive_reset_mode = plan_reset_mode.pop_front();
      drive_reset_at = plan_reset_at.pop_front();
      drive_signal_mode = plan_signal_mode.pop_front();
      drive_signal_at = plan_signal_at.pop_front();
      drive_pulse_window = plan_pulse_window.pop_front();
      drive_pulse_at = plan_pulse_at.pop_front();
      drive_pulse_width = plan_pulse_width.pop_front();
      drive_az_open = az_open;
      drive_gen = gen;
      drive_length = length;
      -> drive_plan;
    end
    result_model_only = (drive_reset_mode == MODEL) && (drive_signal_mode == MODEL);
    channel.signal_v = signal_v;

    // ramps
    @(posedge ramp_rst or negedge rst_n);
    if (gen != generation) return;
    check_time("stage reset before the reset ramp", $realtime, prerun + 8 * PERIOD);
    @(negedge ramp_rst or negedge rst_n);
    if (gen != generation) return;
    reset_release = $realtime;
    check_time("reset ramp release", reset_release, prerun + 9 * PERIOD);
    @(posedge ramp_rst or negedge rst_n);
    if (gen != generation) return;
    reset_end = $realtime;
    check_time("reset ramp end", reset_end, reset_release + 64 * PERIOD);
    @(negedge ramp_rst or negedge rst_n);
    if (gen != generation) return;
    signal_release = $realtime;
    check_time("signal ramp release", signal_release, reset_end + PERIOD);
    @(posedge ramp_rst or posedge az or negedge rst_n);
    if (gen != generation) return;
    signal_end = $realtime;
    check_time("signal ramp end", signal_end, signal_release + length * PERIOD);

    // tx once, in the last cycle but one of the reset ramp
    while (tx_rise.size() > 0 && tx_rise[0] < az_open) void'(tx_rise.pop_front());
    while (tx_fall.size() > 0 && tx_fall[0] < az_open) void'(tx_fall.pop_front());
    if (tx_rise.size() != 1 || tx_fall.size() != 1)
      fail($sformatf("%0d tx strobes in a conversion", tx_rise.size()));
    else begin
      check_time("tx rise", tx_rise[0], reset_release + 62 * PERIOD);
      check_time("tx fall", tx_fall[0], reset_release + 63 * PERIOD);
    end
    tx_rise.delete();
    tx_fall.delete();

    // the next conversion or idle
    if (start) begin
      prerun_due = signal_end + PERIOD;
      length_due = clamped(ramp_len);
    end else begin
      idle = 1'b1;
      idle_from = signal_end;
    end

    // expected result, both readings of a change at a sampling instant
    for (int late = 0; late < 2; late++) begin
      judge(reset_release, 64, late[0], reset_count[late], reset_decided[late], reset_low[late]);
      judge(signal_release, length, late[0], signal_count[late], signal_decided[late], signal_low[late]);
    end
    valid_due = signal_end + 2 * PERIOD;
    result_name = name;
    result_signal_v = signal_v;
    result_length = length;
    result_gen = gen;
    -> result_due;
  endtask

  always @(result_due) begin : result_check
    int  expect_cds, expect_code;
    bit  expect_over, expect_under, matched;
    real slope, ideal;

    #(2 * PERIOD + 0.001);
    if (result_gen == generation) begin
      if (!valid)
        fail($sformatf("%s: no valid", result_name));
      matched = 1'b0;
      for (int reading = 0; reading < 4; reading++) begin
        expect_cds = result_cds(reset_count[reading % 2], signal_count[reading / 2]);
        expect_code = (expect_cds < 0 || signal_low[reading / 2]) ? 0
                    : (expect_cds > 1023) ? 1023 : expect_cds;
        expect_over = !signal_decided[reading / 2] || expect_cds > 1023;
        expect_under = !reset_decided[reading % 2] || reset_low[reading % 2]
                       || signal_low[reading / 2] || expect_cds < 0;
        if ($signed(cds) == expect_cds && code == expect_code && over == expect_over
            && under == expect_under)
          matched = 1'b1;
      end
      checks++;
      if (verbose)
        $display("%0t ps %s: cds %0d code %0d over %0d under %0d", $time, result_name, $signed(cds),
                 code, over, under);
      if (!matched)
        fail($sformatf("%s: signal %.6f V ramp_len %0d gave cds %0d code %0d over %0d under %0d, expected cds %0d code %0d over %0d under %0d",
                       result_name, result_signal_v, result_length, $signed(cds), code, over, under,
                       expect_cds, expect_code, expect_over, expect_under));

      // against the model's own parameters, for undisturbed conversions in range
      slope = channel.slope_trim0 + trim * channel.slope_per_code;
      ideal = channel.pixel_gain * result_signal_v / (slope * PERIOD * 1e-9);
      if (result_model_only && matched && !over && !under)
        if ($signed(cds) <= ideal - 1.0 || $signed(cds) >= ideal + 1.0)
          fail($sformatf("%s: cds %0d for an ideal %.3f codes", result_name, $signed(cds), ideal));

      @(posedge clk);
      #0.001;
      if (result_gen == generation && valid)
        fail("valid longer than one cycle");
    end
  end

  // stimulus helpers
  task automatic wait_idle();
    while (!(idle && prerun_due < 0.0 && valid_due < 0.0)) @(posedge clk);
    repeat (3) @(posedge clk);
  endtask

  task automatic single(input logic [10:0] length);
    @(negedge clk);
    ramp_len = length;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait_idle();
  endtask

  task automatic wait_prerun();
    do @(negedge ramp_rst); while (!az);
  endtask

  integer seed = 20261221;
  real    reset_offsets[7]  = '{5.0, 25.0, 64 * PERIOD - 75.0, 64 * PERIOD - 55.0,
                               64 * PERIOD - 35.0, 64 * PERIOD - 15.0, -1.0};
  real    signal_offsets[7] = '{5.0, 25.0, 128 * PERIOD - 75.0, 128 * PERIOD - 55.0,
                               128 * PERIOD - 35.0, 128 * PERIOD - 15.0, -1.0};
  real    short_offsets[5]  = '{5.0, 15.0, 25.0, 35.0, -1.0};

  initial begin
    real signal_v, top, lsb;
    int  phases[$];
    int  margin;

    // release from reset off the clock edges
    #(2.5 * PERIOD + 0.3) rst_n = 1'b1;
    if (channel.noise_cds != 0.0 || channel.ramp_droop != 0.0)
      $fatal(1, "the bench needs +noise_cds=0 and a ramp without droop");
    repeat (4) @(posedge clk);
    if (!idle)
      fail("not idle after reset");

    // from idle, then back to back at the default length
    plan("dark from idle", 0.0);
    plan("20 mV back to back", 0.020);
    plan("256 mV back to back", 0.256);
    @(negedge clk);
    ramp_len = 11'd1024;
    start = 1'b1;
    repeat (2) wait_prerun();
    wait_prerun();
    @(negedge clk);
    start = 1'b0;
    wait_idle();

    // random codes over the span at ramp_len 1088
    for (int index = 0; index < 120; index++) begin
      signal_v = 0.530 * $dist_uniform(seed, 0, 1000000) / 1000000.0;
      plan($sformatf("random %0d", index), signal_v);
    end
    @(negedge clk);
    ramp_len = 11'd1088;
    start = 1'b1;
    repeat (120) wait_prerun();
    @(negedge clk);
    start = 1'b0;
    wait_idle();

    // every ramp_len class from idle; the top signal stays 5 codes inside
    // what the reset count leaves of the ramp
    margin = reset_count[0] / 2 + 5;
    for (int index = 0; index < 8; index++) begin
      int length;
      length = (index == 0) ? 0 : (index == 1) ? 1 : (index == 2) ? 2 : (index == 3) ? 64
             : (index == 4) ? 1024 : (index == 5) ? 1088 : (index == 6) ? 1089 : 2047;
      lsb = (channel.slope_trim0 + trim * channel.slope_per_code) * PERIOD * 1e-9 / channel.pixel_gain;
      top = (clamped(length) > margin) ? lsb * (clamped(length) - margin) : 0.0;
      plan($sformatf("ramp_len %0d dark", length), 0.0);
      single(length);
      plan($sformatf("ramp_len %0d 20 mV", length), 0.020);
      single(length);
      plan($sformatf("ramp_len %0d top", length), top);
      single(length);
      plan($sformatf("ramp_len %0d beyond", length), top + 30 * lsb);
      single(length);
    end

    // cmp stuck high in a window: an input below the ramp's start
    plan("stuck high in the signal window", 0.1, MODEL, 0.0, STUCK);
    single(11'd128);
    plan("stuck high in the reset window", 0.01, STUCK);
    single(11'd128);
    plan("stuck high in both windows", 0.01, STUCK, 0.0, STUCK);
    single(11'd128);

    // glitches and bounces before, after and at the edges of the decision
    plan("10 ns glitch over a sample before the signal decision", 0.010, MODEL, 0.0, MODEL, 0.0,
         SIGNAL, 5 * PERIOD - 5.0, 10.0);
    single(11'd128);
    plan("10 ns glitch before a 5-code signal", 5 * lsb, MODEL, 0.0, MODEL, 0.0,
         SIGNAL, 3 * PERIOD - 5.0, 10.0);
    single(11'd128);
    plan("10 ns glitch over a sample before the reset decision", 0.010, MODEL, 0.0, MODEL, 0.0,
         RESET, 3 * PERIOD + HALF - 5.0, 10.0);
    single(11'd128);
    plan("bounce after the signal decision", 0.0, MODEL, 0.0, DRIVEN, 50 * PERIOD + 7.0,
         SIGNAL, 51 * PERIOD - 3.0, -30.0);
    single(11'd128);
    plan("glitch at the last signal sample alone", 0.0, MODEL, 0.0, DRIVEN, -1.0,
         SIGNAL, 128 * PERIOD - 3.0, 3.5);
    single(11'd128);
    plan("glitch over the first signal sample", 0.010, MODEL, 0.0, MODEL, 0.0,
         SIGNAL, -3.0, 8.0);
    single(11'd128);

    // rises in the ramp-reset cycles before each window
    plan("rise in the stage-reset cycle", 0.010, MODEL, 0.0, MODEL, 0.0, RESET, -HALF - 5.0, 10.0);
    single(11'd128);
    plan("rise in the ramp-reset cycle", 0.010, MODEL, 0.0, MODEL, 0.0, SIGNAL, -HALF - 5.0, 10.0);
    single(11'd128);
    plan("high through the ramp-reset cycle", 0.010, MODEL, 0.0, MODEL, 0.0, SIGNAL, -PERIOD + 2.0, PERIOD - 4.0);
    single(11'd128);

    // driven decisions at the first and last half codes of each window
    foreach (reset_offsets[index]) begin
      plan($sformatf("reset decision %.0f ns into its ramp", reset_offsets[index]), 0.0,
           DRIVEN, reset_offsets[index]);
      single(11'd128);
      plan($sformatf("signal decision %.0f ns into its ramp", signal_offsets[index]), 0.0,
           MODEL, 0.0, DRIVEN, signal_offsets[index]);
      single(11'd128);
    end
    foreach (short_offsets[index]) begin
      plan($sformatf("signal decision %.0f ns into a one-code ramp", short_offsets[index]), 0.0,
           MODEL, 0.0, DRIVEN, short_offsets[index]);
      single(11'd1);
    end
    plan("stuck high in a one-code ramp", 0.0, MODEL, 0.0, STUCK);
    single(11'd1);

    // start dropped, and dropped and raised, in every phase of a 64-code
    // conversion; cycles count from the pre-run at 2, and 140 to 142 are the
    // next conversion's first cycles, which carry this one's result
    phases = '{2, 5, 9, 10, 11, 40, 72, 73, 74, 75, 76, 100, 138, 139, 140, 141, 142};
    foreach (phases[index]) begin
      for (int raise = 0; raise < 2; raise++) begin
        plan($sformatf("start low in cycle %0d, first", phases[index]), 0.003);
        plan($sformatf("start low in cycle %0d, second", phases[index]), 0.004);
        plan($sformatf("start low in cycle %0d, third", phases[index]), 0.005);
        @(negedge clk);
        ramp_len = 11'd64;
        start = 1'b1;
        wait_prerun();
        #((phases[index] - 2) * PERIOD + HALF - 0.5);
        start = 1'b0;
        if (raise) begin
          #(PERIOD) start = 1'b1;
          #(150 * PERIOD) start = 1'b0;
        end
        wait_idle();
        clear_plans();
      end
    end

    // start raised from idle at points through the clock cycle
    for (int index = 0; index < 8; index++) begin
      @(posedge clk);
      #(index * 5.0 + 0.3);
      plan($sformatf("start from idle %.1f ns after an edge", index * 5.0 + 0.3), 0.002);
      ramp_len = 11'd64;
      start = 1'b1;
      wait_prerun();
      @(negedge clk);
      start = 1'b0;
      wait_idle();
    end

    // rst_n asserted mid-conversion and released near a rising edge, with
    // start held high and with start low
    phases = '{5, 40, 80, 140, 141};
    foreach (phases[index]) begin
      for (int held = 0; held < 2; held++) begin
        plan("aborted", 0.01);
        @(negedge clk);
        ramp_len = 11'd64;
        start = 1'b1;
        wait_prerun();
        #((phases[index] - 2) * PERIOD + 7.0);
        if (!held) start = 1'b0;
        rst_n = 1'b0;
        clear_plans();
        plan($sformatf("after a reset in cycle %0d", phases[index]), 0.006);
        repeat (2) @(posedge clk);
        // released 0.1 ns before or after a rising edge
        #(PERIOD - (held ? 0.1 : -0.1));
        rst_n = 1'b1;
        if (!held) #(3.0) start = 1'b1;
        wait_prerun();
        @(negedge clk);
        start = 1'b0;
        wait_idle();
      end
    end

    // a reset pulse shorter than a cycle
    plan("aborted by a short reset", 0.01);
    @(negedge clk);
    ramp_len = 11'd64;
    start = 1'b1;
    wait_prerun();
    #(50 * PERIOD + 3.0) rst_n = 1'b0;
    clear_plans();
    plan("after a short reset", 0.006);
    #(11.0) rst_n = 1'b1;
    wait_prerun();
    @(negedge clk);
    start = 1'b0;
    wait_idle();

    if (plan_name.size() != 0)
      fail($sformatf("%0d planned conversions never ran", plan_name.size()));
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #(60e6);
    $fatal(1, "the logic bench did not finish");
  end

endmodule
