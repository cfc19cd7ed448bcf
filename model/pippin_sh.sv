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
  input  logic       RANGE,
  output real        VOUT
);

  // ---------------------------------------------------------------- ranges
  localparam int RANGE18 = 0;         // RANGE low, VOUT = held input
  localparam int RANGE12 = 1;         // RANGE high, VOUT near 2/3 of it
  localparam int RANGES  = 2;
  localparam int GIVEN   = 17;        // scalars in the parameter file

  // ---------------------------------------------------------------- parameters
  // sampler, either range
  real track_tau_ns;          // hold node through switch and source resistor
  real aperture_ns;           // falling clock edge to the switch opening
  real noise_ktc_v;           // rms, hold capacitor

  // output, one entry a range
  real gain[RANGES];                  // VOUT against the hold node
  real settle_tau_ns[RANGES];
  real slew_rise_v_per_ns[RANGES];
  real slew_fall_v_per_ns[RANGES];
  real offset_v[RANGES];              // untrimmed, at the table's middle level
  real trim_step_v[RANGES];           // mean step, (2 code - 31) half steps
  real noise_buffer_v[RANGES];        // rms at VOUT, estimated from .noise
  real noise_divider_v[RANGES];       // rms, kT/C of the load behind the divider
  real noise_output_v[RANGES];

  // static table against the input, one column a quantity
  localparam int PEDESTAL  = 0;       // V
  localparam int NONLINEAR = 1;       // V, zero at the middle level
  localparam int DROOP     = 2;       // V/ns
  int  levels[RANGES];
  real level_v[RANGES][MAX_LEVELS];
  real level_step_v[RANGES];
  real column[RANGES][3][MAX_LEVELS];

  int  seed = 1;

  // ---------------------------------------------------------------- state
  int   r;                    // range in use
  real  hold_v;               // hold capacitor
  real  output_noise_v;
  real  target_v;
  real  move_v;
  real  limit_v;
  real  track_weight;         // per step
  real  settle_weight[RANGES];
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
    string given[$];
    int    file, count, k, n;
    real   value, v, pedestal, nonlinear, droop;

    if (!$value$plusargs("pippin_params=%s", path))
      fail("no +pippin_params=FILE");
    void'($value$plusargs("pippin_seed=%d", seed));
    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open ", path});

    gain[RANGE18]            = 1.0;
    noise_divider_v[RANGE18] = 0.0;
    levels[RANGE18]          = 0;
    levels[RANGE12]          = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s", key);
      if (count != 1)
        break;
      if (key == "level" || key == "range12_level") begin
        n = key == "level" ? RANGE18 : RANGE12;
        count = $fscanf(file, "%f %f %f %f", v, pedestal, nonlinear, droop);
        if (count != 4 || levels[n] == MAX_LEVELS)
          fail({"bad ", key, " line"});
        if (levels[n] > 0 && v <= level_v[n][levels[n] - 1])
          fail({key, "s do not rise"});
        level_v[n][levels[n]]           = v;
        column[n][PEDESTAL][levels[n]]  = pedestal * 1e-3;
        column[n][NONLINEAR][levels[n]] = nonlinear * 1e-3;
        column[n][DROOP][levels[n]]     = droop * 1e-6;
        levels[n]++;
      end else begin
        count = $fscanf(file, "%f", value);
        if (count != 1)
          fail({"no value for ", key});
        foreach (given[k])
          if (given[k] == key)
            fail({"repeated parameter ", key});
        given.push_back(key);
        if      (key == "track_tau_ns")               track_tau_ns                = value;
        else if (key == "aperture_ns")                aperture_ns                 = value;
        else if (key == "noise_ktc_uv")               noise_ktc_v                 = value * 1e-6;
        else if (key == "settle_tau_ns")              settle_tau_ns[RANGE18]      = value;
        else if (key == "slew_rise_v_per_us")         slew_rise_v_per_ns[RANGE18] = value * 1e-3;
        else if (key == "slew_fall_v_per_us")         slew_fall_v_per_ns[RANGE18] = value * 1e-3;
        else if (key == "offset_mv")                  offset_v[RANGE18]           = value * 1e-3;
        else if (key == "trim_step_mv")               trim_step_v[RANGE18]        = value * 1e-3;
        else if (key == "noise_buffer_uv")            noise_buffer_v[RANGE18]     = value * 1e-6;
        else if (key == "range12_gain")               gain[RANGE12]               = value;
        else if (key == "range12_settle_tau_ns")      settle_tau_ns[RANGE12]      = value;
        else if (key == "range12_slew_rise_v_per_us") slew_rise_v_per_ns[RANGE12] = value * 1e-3;
        else if (key == "range12_slew_fall_v_per_us") slew_fall_v_per_ns[RANGE12] = value * 1e-3;
        else if (key == "range12_offset_mv")          offset_v[RANGE12]           = value * 1e-3;
        else if (key == "range12_trim_step_mv")       trim_step_v[RANGE12]        = value * 1e-3;
        else if (key == "range12_noise_buffer_uv")    noise_buffer_v[RANGE12]     = value * 1e-6;
        else if (key == "range12_noise_divider_uv")   noise_divider_v[RANGE12]    = value * 1e-6;
        else                                          fail({"unknown parameter ", key});
      end
    end
    $fclose(file);

    if (given.size() != GIVEN)
      fail($sformatf("%0d of %0d parameters given", given.size(), GIVEN));
    if (track_tau_ns <= 0)
      fail("the track time constant is not positive");
    if (aperture_ns < 0)
      fail("the aperture delay is negative");
    if (noise_ktc_v < 0)
      fail("a noise figure is negative");
    if (gain[RANGE12] <= 0)
      fail("the 1.2 V range's gain is not positive");

    for (n = 0; n < RANGES; n++) begin
      if (levels[n] < 2)
        fail("fewer than two table levels in a range");
      if (settle_tau_ns[n] <= 0 || slew_rise_v_per_ns[n] <= 0 || slew_fall_v_per_ns[n] <= 0)
        fail("a time constant or slew rate is not positive");
      if (noise_buffer_v[n] < 0 || noise_divider_v[n] < 0)
        fail("a noise figure is negative");
      level_step_v[n] = (level_v[n][levels[n] - 1] - level_v[n][0]) / (levels[n] - 1);
      for (k = 1; k < levels[n]; k++)
        if ($abs(level_v[n][k] - level_v[n][k - 1] - level_step_v[n]) > 1e-6)
          fail("table levels are not evenly spaced");
      settle_weight[n] = 1.0 - $exp(-STEP_NS / settle_tau_ns[n]);

      // The divider's thermal noise adds to the buffer's at VOUT.
      noise_output_v[n] = $sqrt(noise_buffer_v[n] ** 2 + noise_divider_v[n] ** 2);
    end
    track_weight   = 1.0 - $exp(-STEP_NS / track_tau_ns);
    aperture_steps = $rtoi(aperture_ns / STEP_NS + 0.5);
  end

  // ---------------------------------------------------------------- behaviour
  initial begin
    hold_v         = 0.0;
    output_noise_v = 0.0;
    VOUT           = 0.0;
  end

  // The table levels are evenly spaced, so the position is found by
  // division. Interpolation is written out here because a function call a
  // step doubles the run time in Icarus.
  always #(STEP_NS) begin
    if (RANGE === 1'b1)
      r = RANGE12;
    else if (RANGE === 1'b0)
      r = RANGE18;
    else
      fail("RANGE is unknown");

    // table position of the held voltage, clamped to the ends
    position = (hold_v - level_v[r][0]) / level_step_v[r];
    if (position < 0)
      position = 0;
    if (position > levels[r] - 1)
      position = levels[r] - 1;
    below = $rtoi(position);
    if (below > levels[r] - 2)
      below = levels[r] - 2;
    share = position - below;

    pedestal_v     = column[r][PEDESTAL][below]  + share * (column[r][PEDESTAL][below + 1]  - column[r][PEDESTAL][below]);
    nonlinear_v    = column[r][NONLINEAR][below] + share * (column[r][NONLINEAR][below + 1] - column[r][NONLINEAR][below]);
    droop_v_per_ns = column[r][DROOP][below]     + share * (column[r][DROOP][below + 1]     - column[r][DROOP][below]);

    // sample once the switch opens, a little after the falling edge
    if (CLK)
      switch_on = 1'b1;
    else if (clk_last)
      countdown = aperture_steps;
    if (!CLK && switch_on) begin
      if (countdown == 0) begin
        hold_v         = hold_v + pedestal_v + noise_ktc_v * normal();
        output_noise_v = noise_output_v[r] * normal();
        switch_on      = 1'b0;
      end else
        countdown--;
    end

    // track through the switch, or droop
    if (switch_on)
      hold_v = hold_v + (VIN - hold_v) * track_weight;
    else
      hold_v = hold_v + droop_v_per_ns * STEP_NS;

    // output error, through the divider in the 1.2 V range
    target_v = gain[r] * hold_v + offset_v[r] + trim_step_v[r] * (TRIM - 15.5) + nonlinear_v;
    if (!switch_on)
      target_v = target_v + output_noise_v;

    // slew, then settle
    move_v  = (target_v - VOUT) * settle_weight[r];
    limit_v = (move_v > 0 ? slew_rise_v_per_ns[r] : slew_fall_v_per_ns[r]) * STEP_NS;
    if (move_v > limit_v)
      move_v = limit_v;
    else if (move_v < -limit_v)
      move_v = -limit_v;
    VOUT = VOUT + move_v;

    clk_last = CLK;
  end

endmodule
