`timescale 1ns/1ps

module channel_model (
  input  logic       az,        // high: auto-zero switches closed
  input  logic       ramp_rst,  // high: ramp held at its reset level
  input  logic       tx,        // pixel transfer
  input  logic [4:0] trim,      // ramp trim code (a pin)
  output logic       cmp
);

  // typical defaults, as the model bench measured them at tt, 1.20 V and 27 C

  // ramp, slopes at the reset level
  real slope_trim0    = 10.515e3; // V/s at trim code 0
  real slope_per_code = 124.3;    // V/s a trim code
  real ramp_droop     = -1.9e-4;  // relative fall of the slope a volt of ramp, 1/V
  real ramp_reset     = 18e-6;    // V
  real ramp_delay     = 25.9e-9;  // s from ramp_rst falling to the start of the rise

  // comparator, referred to the pixel and the ramp through Cs = Cr
  real az_offset = 9.61e-3;       // rise of the ramp over its auto-zero level at the balance, V
  real t_i       = 0.894e-6;      // s from the summing node crossing to cmp rising
  real noise_cds = 126.5e-6;      // V rms after CDS; each decision draws noise_cds / sqrt(2)
  real pixel_gain = 1.0;          // Cs / Cr
  integer seed   = 1;

  // pixel source follower
  real pixel_reset = 0.8;         // V
  real pixel_r     = 20e3;        // ohm
  real pixel_c     = 1e-12;       // F
  real pixel_edge  = 50e-9;       // s

  // pixel fall at the next tx, written by the testbench
  real signal_v = 0.0;

  localparam real NS = 1e-9;
  localparam real NEVER = 1e30;

  function automatic real now();
    return $realtime * NS;
  endfunction

  // ramp
  // dv/dt = slope (1 - droop (v - ramp_reset)), so the rise and its inverse are closed forms
  logic ramp_running = 1'b0;
  real  ramp_release = 0.0;
  real  slope        = 0.0;

  function automatic real rise(input real elapsed);
    real x;
    if (elapsed <= 0.0)
      return 0.0;
    x = ramp_droop * slope * elapsed;
    if (x > -1e-9 && x < 1e-9)
      return slope * elapsed;
    return (1.0 - $exp(-x)) / ramp_droop;
  endfunction

  function automatic real rise_time(input real height);
    real x;
    if (height <= 0.0)
      return 0.0;
    x = ramp_droop * height;
    if (x > -1e-9 && x < 1e-9)
      return height / slope;
    if (x >= 1.0)
      return NEVER;
    return -$ln(1.0 - x) / (ramp_droop * slope);
  endfunction

  function automatic real ramp_at(input real time_s);
    if (!ramp_running)
      return ramp_reset;
    return ramp_reset + rise(time_s - ramp_release - ramp_delay);
  endfunction

  // pixel
  // each level change is a linear edge through the source follower's RC; an
  // edge two changes back is folded into the base, as changes are microseconds apart
  real pixel_base  = 0.8;
  real older_start = -1.0, older_step = 0.0;
  real newer_start = -1.0, newer_step = 0.0;

  function automatic real edge_response(input real elapsed);
    real tau;
    tau = pixel_r * pixel_c;
    if (elapsed <= 0.0)
      return 0.0;
    if (elapsed < pixel_edge)
      return (elapsed - tau * (1.0 - $exp(-elapsed / tau))) / pixel_edge;
    return 1.0 - tau / pixel_edge * ($exp(-(elapsed - pixel_edge) / tau) - $exp(-elapsed / tau));
  endfunction

  function automatic real pixel_at(input real time_s);
    return pixel_base + older_step * edge_response(time_s - older_start)
                      + newer_step * edge_response(time_s - newer_start);
  endfunction

  function automatic real pixel_final();
    return pixel_base + older_step + newer_step;
  endfunction

  function automatic real pixel_settled();
    return newer_start + pixel_edge + 12.0 * pixel_r * pixel_c;
  endfunction

  task automatic move_pixel(input real level);
    real step;
    step = level - pixel_final();
    if (step == 0.0)
      return;
    pixel_base  = pixel_base + older_step;
    older_start = newer_start;
    older_step  = newer_step;
    newer_start = now();
    newer_step  = step;
  endtask

  // comparator
  // the summing node, in volts of ramp, less the level at which it balances
  real ramp_stored  = 0.0;
  real pixel_stored = 0.8;
  real noise_draw   = 0.0;

  function automatic real distance(input real time_s);
    return ramp_at(time_s) - ramp_stored + pixel_gain * (pixel_at(time_s) - pixel_stored)
           - az_offset - noise_draw;
  endfunction

  // first time from start at which the summing node reaches its balance
  function automatic real crossing(input real start);
    real target, settled, candidate, step, low, high;
    if (!ramp_running)
      return NEVER;
    if (distance(start) >= 0.0)
      return start;

    target    = ramp_stored - pixel_gain * (pixel_final() - pixel_stored) + az_offset + noise_draw;
    candidate = ramp_release + ramp_delay + rise_time(target - ramp_reset);
    if (candidate < start)
      candidate = start;
    settled = pixel_settled();
    if (candidate >= settled)
      return candidate;

    // the pixel is still moving: search its settling time, then bisect
    step = 0.25 * pixel_r * pixel_c;
    low  = start;
    high = start + step;
    while (high < settled && distance(high) < 0.0) begin
      low  = high;
      high = high + step;
    end
    if (high >= settled) begin
      if (distance(settled) < 0.0)
        return (candidate > settled) ? candidate : settled;
      high = settled;
    end
    while (high - low > 1e-13) begin
      if (distance(0.5 * (low + high)) >= 0.0)
        high = 0.5 * (low + high);
      else
        low = 0.5 * (low + high);
    end
    return high;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  // decision
  // each decision is a numbered delayed write, so a stage reset cancels it by
  // moving the number on
  integer decision_id = 0;
  integer fired_id    = 0;
  real    crossed_at  = NEVER;

  task automatic stage_reset();
    cmp         = 1'b0;
    crossed_at  = NEVER;
    decision_id = decision_id + 1;
  endtask

  task automatic schedule();
    real at;
    if (crossed_at <= now())
      return;
    at = crossing(now());
    decision_id = decision_id + 1;
    crossed_at  = at;
    if (at < NEVER)
      fired_id <= #((at + t_i - now()) / NS) decision_id;
  endtask

  always @(fired_id)
    if (fired_id == decision_id && !az && !ramp_rst)
      cmp = 1'b1;

  // parameters from the command line, in SI units
  initial begin
    void'($value$plusargs("slope_trim0=%f", slope_trim0));
    void'($value$plusargs("slope_per_code=%f", slope_per_code));
    void'($value$plusargs("ramp_droop=%f", ramp_droop));
    void'($value$plusargs("ramp_reset=%f", ramp_reset));
    void'($value$plusargs("ramp_delay=%f", ramp_delay));
    void'($value$plusargs("az_offset=%f", az_offset));
    void'($value$plusargs("t_i=%f", t_i));
    void'($value$plusargs("noise_cds=%f", noise_cds));
    void'($value$plusargs("pixel_gain=%f", pixel_gain));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("pixel_reset=%f", pixel_reset));
    void'($value$plusargs("pixel_r=%f", pixel_r));
    void'($value$plusargs("pixel_c=%f", pixel_c));
    void'($value$plusargs("pixel_edge=%f", pixel_edge));
    pixel_base   = pixel_reset;
    pixel_stored = pixel_reset;
  end

  initial cmp = 1'b0;

  // switches and pixel
  always @(posedge az) begin
    stage_reset();
    move_pixel(pixel_reset);
  end

  always @(negedge az) begin
    ramp_stored  = ramp_at(now());
    pixel_stored = pixel_at(now());
    if (!ramp_rst)
      schedule();
  end

  always @(posedge ramp_rst) begin
    ramp_running = 1'b0;
    stage_reset();
  end

  always @(negedge ramp_rst) begin
    slope        = slope_trim0 + trim * slope_per_code;
    ramp_running = 1'b1;
    ramp_release = now();
    if (!az) begin
      noise_draw = noise_cds / $sqrt(2.0) * normal();
      schedule();
    end
  end

  always @(posedge tx) begin
    move_pixel(pixel_reset - signal_v);
    if (!az && !ramp_rst)
      schedule();
  end

endmodule
