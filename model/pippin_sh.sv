// -----------------------------------------------------------------------------
// pippin_sh.sv  timed real-number model of the sample-and-hold
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pippin_sh #(
  parameter real STEP_NS    = 10.0,
  parameter int  MAX_LEVELS = 64,
  parameter int  GRID       = 2048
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
  localparam int GIVEN   = 19;        // scalars in the parameter file

  // ---------------------------------------------------------------- parameters
  // sampler, either range
  real track_tau_ns;          // hold node through switch and source resistor
  real aperture_ns;           // falling clock edge to the switch opening
  real noise_ktc_v;           // rms, hold capacitor

  // output, one entry a range
  real gain[RANGES];                  // VOUT against the hold node
  real settle_tau_ns[RANGES];         // the buffer's own loop
  real filter_tau_ns[RANGES];         // RC of the load behind the range's resistors
  real slew_rise_v_per_ns[RANGES];
  real slew_fall_v_per_ns[RANGES];
  real offset_v[RANGES];              // untrimmed, at the table's middle level
  real trim_step_v[RANGES];           // mean step, (2 code - 31) half steps
  real noise_buffer_v[RANGES];        // rms at VOUT, estimated from .noise
  real noise_resistor_v[RANGES];      // rms, resistors' kT/C that .noise left out
  real noise_output_v[RANGES];

  // static table against the input, one column a quantity
  localparam int PEDESTAL  = 0;       // V
  localparam int NONLINEAR = 1;       // V, zero at the middle level
  localparam int DROOP     = 2;       // V/ns
  localparam int COLUMNS   = 3;
  int  levels[RANGES];
  real level_v[RANGES][MAX_LEVELS];
  real column[RANGES][COLUMNS][MAX_LEVELS];

  // the same table on an even grid, for interpolation without a search
  real grid_start_v[RANGES];
  real grid_step_v[RANGES];
  real grid[RANGES][COLUMNS][GRID];

  int  seed = 1;

  // ---------------------------------------------------------------- state
  int   r;                    // range in use
  real  hold_v;               // hold capacitor
  real  buffer_v;             // BUF, ahead of the range's resistors
  real  output_noise_v;
  real  target_v;
  real  move_v;
  real  limit_v;
  real  track_weight;         // per step
  real  settle_weight[RANGES];
  real  filter_weight[RANGES];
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
    int    file, count, k, n, c, g;
    real   value, v, pedestal, nonlinear, droop, share_v;

    if (!$value$plusargs("pippin_params=%s", path))
      fail("no +pippin_params=FILE");
    void'($value$plusargs("pippin_seed=%d", seed));
    file = $fopen(path, "r");
    if (file == 0)
      fail({"cannot open ", path});

    // The 1.2 V range's settling is taken at VOUT, behind the divider, so
    // its time constant already holds the divider's pole.
    gain[RANGE18]            = 1.0;
    filter_tau_ns[RANGE12]   = 0.0;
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
        else if (key == "filter_tau_ns")              filter_tau_ns[RANGE18]      = value;
        else if (key == "slew_rise_v_per_us")         slew_rise_v_per_ns[RANGE18] = value * 1e-3;
        else if (key == "slew_fall_v_per_us")         slew_fall_v_per_ns[RANGE18] = value * 1e-3;
        else if (key == "offset_mv")                  offset_v[RANGE18]           = value * 1e-3;
        else if (key == "trim_step_mv")               trim_step_v[RANGE18]        = value * 1e-3;
        else if (key == "noise_buffer_uv")            noise_buffer_v[RANGE18]     = value * 1e-6;
        else if (key == "noise_filter_uv")            noise_resistor_v[RANGE18]   = value * 1e-6;
        else if (key == "range12_gain")               gain[RANGE12]               = value;
        else if (key == "range12_settle_tau_ns")      settle_tau_ns[RANGE12]      = value;
        else if (key == "range12_slew_rise_v_per_us") slew_rise_v_per_ns[RANGE12] = value * 1e-3;
        else if (key == "range12_slew_fall_v_per_us") slew_fall_v_per_ns[RANGE12] = value * 1e-3;
        else if (key == "range12_offset_mv")          offset_v[RANGE12]           = value * 1e-3;
        else if (key == "range12_trim_step_mv")       trim_step_v[RANGE12]        = value * 1e-3;
        else if (key == "range12_noise_buffer_uv")    noise_buffer_v[RANGE12]     = value * 1e-6;
        else if (key == "range12_noise_divider_uv")   noise_resistor_v[RANGE12]   = value * 1e-6;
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
      if (filter_tau_ns[n] < 0)
        fail("a filter time constant is negative");
      if (noise_buffer_v[n] < 0 || noise_resistor_v[n] < 0)
        fail("a noise figure is negative");
      settle_weight[n] = 1.0 - $exp(-STEP_NS / settle_tau_ns[n]);
      filter_weight[n] = filter_tau_ns[n] > 0 ? 1.0 - $exp(-STEP_NS / filter_tau_ns[n]) : 1.0;

      // Resample the table once onto an even grid, so that each step finds
      // its place by division. A search or a function call a step would
      // double the run time in Icarus.
      grid_start_v[n] = level_v[n][0];
      grid_step_v[n]  = (level_v[n][levels[n] - 1] - level_v[n][0]) / (GRID - 1);
      k = 0;
      for (g = 0; g < GRID; g++) begin
        v = grid_start_v[n] + g * grid_step_v[n];
        while (k < levels[n] - 2 && v > level_v[n][k + 1])
          k++;
        share_v = (v - level_v[n][k]) / (level_v[n][k + 1] - level_v[n][k]);
        for (c = 0; c < COLUMNS; c++)
          grid[n][c][g] = column[n][c][k] + share_v * (column[n][c][k + 1] - column[n][c][k]);
      end

      // The resistors' thermal noise adds to the buffer's at VOUT.
      noise_output_v[n] = $sqrt(noise_buffer_v[n] ** 2 + noise_resistor_v[n] ** 2);
    end
    track_weight   = 1.0 - $exp(-STEP_NS / track_tau_ns);
    aperture_steps = $rtoi(aperture_ns / STEP_NS + 0.5);
  end

  // ---------------------------------------------------------------- behaviour
  initial begin
    hold_v         = 0.0;
    buffer_v       = 0.0;
    output_noise_v = 0.0;
    VOUT           = 0.0;
  end

  // Interpolation is written out here because a function call a step
  // doubles the run time in Icarus.
  always #(STEP_NS) begin
    if (RANGE === 1'b1)
      r = RANGE12;
    else if (RANGE === 1'b0)
      r = RANGE18;
    else
      fail("RANGE is unknown");

    // table position of the held voltage, clamped to the ends
    position = (hold_v - grid_start_v[r]) / grid_step_v[r];
    if (position < 0)
      position = 0;
    if (position > GRID - 1)
      position = GRID - 1;
    below = $rtoi(position);
    if (below > GRID - 2)
      below = GRID - 2;
    share = position - below;

    pedestal_v     = grid[r][PEDESTAL][below]  + share * (grid[r][PEDESTAL][below + 1]  - grid[r][PEDESTAL][below]);
    nonlinear_v    = grid[r][NONLINEAR][below] + share * (grid[r][NONLINEAR][below + 1] - grid[r][NONLINEAR][below]);
    droop_v_per_ns = grid[r][DROOP][below]     + share * (grid[r][DROOP][below + 1]     - grid[r][DROOP][below]);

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

    // buffer, slew then settle
    move_v  = (target_v - buffer_v) * settle_weight[r];
    limit_v = (move_v > 0 ? slew_rise_v_per_ns[r] : slew_fall_v_per_ns[r]) * STEP_NS;
    if (move_v > limit_v)
      move_v = limit_v;
    else if (move_v < -limit_v)
      move_v = -limit_v;
    buffer_v = buffer_v + move_v;

    // first-order RC of the resistors and the load
    VOUT = VOUT + (buffer_v - VOUT) * filter_weight[r];

    clk_last = CLK;
  end

endmodule
