// -----------------------------------------------------------------------------
// pippin_sh.sv  timed real-number model of the sample-and-hold
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pippin_sh #(
  parameter real STEP_NS    = 10.0,
  parameter int  MAX_LEVELS = 64
) (
  input  real        VIN,
  input  logic       CLK,
  input  logic [4:0] TRIM,
  output real        VOUT
);

  // ---------------------------------------------------------------- parameters
  real track_tau_ns;          // hold node through switch and source resistor
  real aperture_ns;           // falling clock edge to the switch opening
  real settle_tau_ns;         // 1 / (2 pi unity-gain frequency)
  real slew_rise_v_per_ns;
  real slew_fall_v_per_ns;
  real offset_v;              // untrimmed, at VDD / 2
  real trim_step_v;           // mean step, (2 code - 31) half steps
  real noise_ktc_v;           // rms
  real noise_buffer_v;        // rms

  // static table against the input, one column a quantity
  localparam int PEDESTAL  = 0;       // V
  localparam int NONLINEAR = 1;       // V, zero at VDD / 2
  localparam int DROOP     = 2;       // V/ns
  int  levels;
  real level_v[MAX_LEVELS];
  real column[3][MAX_LEVELS];

  int  seed = 1;

  // ---------------------------------------------------------------- state
  real  hold_v;               // hold capacitor
  real  buffer_noise_v;
  real  target_v;
  real  move_v;
  real  limit_v;
  real  track_weight;         // per step
  real  settle_weight;
  real  level_step_v;
  real  position;
  int   below;
  real  share;
  real  pedestal_v, nonlinear_v, droop_v_per_ns;
  logic clk_last = 1'b0;
  logic switch_on = 1'b1;
  int   aperture_steps;
  int   countdown;

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // ---------------------------------------------------------------- parameter file
  task automatic fail(input string message);
    $display("pippin_sh: %s", message);
    $fatal(1);
  endtask

  // The model benches write the file from block simulations at one corner.
  initial begin : load
    string path, key;
    int    file, count, found, k;
    real   value, v, pedestal, nonlinear, droop;

    if (!$value$plusargs("pippin_params=%s", path))
      fail("no +pippin_params=FILE");
    void'($value$plusargs("pippin_seed=%d", seed));
    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open ", path});

    levels = 0;
    found  = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1)
        break;
      if (key == "level") begin
        count = $fscanf(file, "%f %f %f %f", v, pedestal, nonlinear, droop);
        if (count != 4 || levels == MAX_LEVELS)
          fail("bad level line");
        if (levels > 0 && v <= level_v[levels - 1])
          fail("levels do not rise");
        level_v[levels]           = v;
        column[PEDESTAL][levels]  = pedestal * 1e-3;
        column[NONLINEAR][levels] = nonlinear * 1e-3;
        column[DROOP][levels]     = droop * 1e-6;
        levels++;
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1)
          fail({"no value for ", key});
        found++;
        if      (key == "track_tau_ns")       track_tau_ns       = value;
        else if (key == "aperture_ns")        aperture_ns        = value;
        else if (key == "settle_tau_ns")      settle_tau_ns      = value;
        else if (key == "slew_rise_v_per_us") slew_rise_v_per_ns = value * 1e-3;
        else if (key == "slew_fall_v_per_us") slew_fall_v_per_ns = value * 1e-3;
        else if (key == "offset_mv")          offset_v           = value * 1e-3;
        else if (key == "trim_step_mv")       trim_step_v        = value * 1e-3;
        else if (key == "noise_ktc_uv")       noise_ktc_v        = value * 1e-6;
        else if (key == "noise_buffer_uv")    noise_buffer_v     = value * 1e-6;
        else                                  fail({"unknown parameter ", key});
      end
    end
    $fclose(file);

    if (found != 9)
      fail($sformatf("%0d of 9 parameters given", found));
    if (levels < 2)
      fail("fewer than two table levels");
    if (track_tau_ns <= 0 || settle_tau_ns <= 0 || slew_rise_v_per_ns <= 0 || slew_fall_v_per_ns <= 0)
      fail("a time constant or slew rate is not positive");
    if (aperture_ns < 0)
      fail("the aperture delay is negative");

    level_step_v  = (level_v[levels - 1] - level_v[0]) / (levels - 1);
    for (k = 1; k < levels; k++)
      if ($abs(level_v[k] - level_v[k - 1] - level_step_v) > 1e-6)
        fail("table levels are not evenly spaced");
    track_weight  = 1.0 - $exp(-STEP_NS / track_tau_ns);
    settle_weight = 1.0 - $exp(-STEP_NS / settle_tau_ns);
    aperture_steps = $rtoi(aperture_ns / STEP_NS + 0.5);
  end

  // ---------------------------------------------------------------- behaviour
  initial begin
    hold_v         = 0.0;
    buffer_noise_v = 0.0;
    VOUT           = 0.0;
  end

  // The table levels are evenly spaced, so the position is found by
  // division. Interpolation is written out here because a function call a
  // step doubles the run time in Icarus.
  always #(STEP_NS) begin
    // table position of the held voltage, clamped to the ends
    position = (hold_v - level_v[0]) / level_step_v;
    if (position < 0)
      position = 0;
    if (position > levels - 1)
      position = levels - 1;
    below = $rtoi(position);
    if (below > levels - 2)
      below = levels - 2;
    share = position - below;

    pedestal_v     = column[PEDESTAL][below]  + share * (column[PEDESTAL][below + 1]  - column[PEDESTAL][below]);
    nonlinear_v    = column[NONLINEAR][below] + share * (column[NONLINEAR][below + 1] - column[NONLINEAR][below]);
    droop_v_per_ns = column[DROOP][below]     + share * (column[DROOP][below + 1]     - column[DROOP][below]);

    // sample once the switch opens, a little after the falling edge
    if (CLK)
      switch_on = 1'b1;
    else if (clk_last)
      countdown = aperture_steps;
    if (!CLK && switch_on) begin
      if (countdown == 0) begin
        hold_v         = hold_v + pedestal_v + noise_ktc_v * normal();
        buffer_noise_v = noise_buffer_v * normal();
        switch_on      = 1'b0;
      end else
        countdown--;
    end

    // track through the switch, or droop
    if (switch_on)
      hold_v = hold_v + (VIN - hold_v) * track_weight;
    else
      hold_v = hold_v + droop_v_per_ns * STEP_NS;

    // buffer error
    target_v = hold_v + offset_v + trim_step_v * (TRIM - 15.5) + nonlinear_v;
    if (!switch_on)
      target_v = target_v + buffer_noise_v;

    // slew, then settle
    move_v  = (target_v - VOUT) * settle_weight;
    limit_v = (move_v > 0 ? slew_rise_v_per_ns : slew_fall_v_per_ns) * STEP_NS;
    if (move_v > limit_v)
      move_v = limit_v;
    else if (move_v < -limit_v)
      move_v = -limit_v;
    VOUT = VOUT + move_v;

    clk_last = CLK;
  end

endmodule
