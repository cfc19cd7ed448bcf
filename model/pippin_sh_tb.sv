// -----------------------------------------------------------------------------
// pippin_sh_tb.sv  sine, ramp and step testbench for the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pippin_sh_tb;

  localparam real STEP_NS   = 10.0;
  localparam int  PERIOD    = 1000;   // ticks, 10 us
  localparam int  TRACK     = 300;    // ticks high
  localparam int  SETTLED   = 300;    // ticks from the falling edge to the sample
  localparam real PI        = 3.14159265358979;

  real        vin;
  logic       clk;
  logic [4:0] trim;
  logic       range_high;
  real        vout;

  pippin_sh #(.STEP_NS(STEP_NS)) dut (.VIN(vin), .CLK(clk), .TRIM(trim), .RANGE(range_high), .VOUT(vout));

  // ---------------------------------------------------------------- stimulus
  string stimulus, path, trace_path, range_name;
  real   vdd, frequency_hz, amplitude_v, start_v, stop_v;
  int    samples, code, file, trace;

  function automatic real source(input real t_ns);
    real first_ns, last_ns;
    if (stimulus == "sine")
      return vdd / 2 + amplitude_v * $sin(2 * PI * frequency_hz * t_ns * 1e-9);
    if (stimulus == "step")
      return t_ns < 2 * PERIOD * STEP_NS ? start_v : stop_v;
    first_ns = (PERIOD + TRACK) * STEP_NS;
    last_ns  = (samples * PERIOD + TRACK) * STEP_NS;
    if (t_ns <= first_ns)
      return start_v;
    if (t_ns >= last_ns)
      return stop_v;
    return start_v + (stop_v - start_v) * (t_ns - first_ns) / (last_ns - first_ns);
  endfunction

  task automatic need(input string name, input int found);
    if (!found) begin
      $display("pippin_sh_tb: no +%s", name);
      $fatal(1);
    end
  endtask

  // ---------------------------------------------------------------- run
  // The testbench moves 5 ns after the model's ticks, so neither reads a
  // value in the step that writes it. The model sees the falling edge one
  // step late and holds the input of the last step of track, which is the
  // input recorded with the sample.
  // The sine is centred at VDD / 2. The ramp reaches +start_v and +stop_v
  // at the first and the last falling edge, and the step moves from one to
  // the other at the start of the second sample's track. +range=1.2 selects
  // the 1.2 V range, and +trace=FILE records every step.
  initial begin : run
    int  tick, sample;
    real t_ns, edge_vin;

    need("stimulus", $value$plusargs("stimulus=%s", stimulus));
    need("vdd", $value$plusargs("vdd=%f", vdd));
    need("samples", $value$plusargs("samples=%d", samples));
    need("out", $value$plusargs("out=%s", path));
    if (stimulus == "sine") begin
      need("frequency_hz", $value$plusargs("frequency_hz=%f", frequency_hz));
      need("amplitude_v", $value$plusargs("amplitude_v=%f", amplitude_v));
    end else if (stimulus == "ramp" || stimulus == "step") begin
      need("start_v", $value$plusargs("start_v=%f", start_v));
      need("stop_v", $value$plusargs("stop_v=%f", stop_v));
    end else begin
      $display("pippin_sh_tb: unknown stimulus %s", stimulus);
      $fatal(1);
    end
    code = 16;
    void'($value$plusargs("trim=%d", code));
    range_name = "1.8";
    void'($value$plusargs("range=%s", range_name));
    if (range_name == "1.8")
      range_high = 1'b0;
    else if (range_name == "1.2")
      range_high = 1'b1;
    else begin
      $display("pippin_sh_tb: unknown range %s", range_name);
      $fatal(1);
    end

    file = $fopen(path, "w");
    if (file == 0) begin
      $display("pippin_sh_tb: cannot write %s", path);
      $fatal(1);
    end
    $fdisplay(file, "sample time_s vin_v held_v");

    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) begin
        $display("pippin_sh_tb: cannot write %s", trace_path);
        $fatal(1);
      end
      $fdisplay(trace, "time_s vin_v clk vout_v");
    end

    trim = code[4:0];
    clk  = 1'b1;
    vin  = source(0.0);
    #(STEP_NS / 2);

    // one warm-up period, then a sample a period
    sample = 0;
    for (tick = 0; tick < (samples + 1) * PERIOD; tick++) begin
      t_ns = $realtime;
      clk  = (tick % PERIOD) < TRACK;
      vin  = source(t_ns);
      if (tick % PERIOD == TRACK - 1)
        edge_vin = vin;
      if (trace != 0)
        $fdisplay(trace, "%.9e %.9e %0d %.9e", t_ns * 1e-9, vin, clk, vout);
      if (tick >= PERIOD && tick % PERIOD == TRACK + SETTLED) begin
        sample++;
        $fdisplay(file, "%0d %.9e %.9e %.9e", sample, t_ns * 1e-9, edge_vin, vout);
      end
      #(STEP_NS);
    end

    $fclose(file);
    if (trace != 0)
      $fclose(trace);
    if (sample != samples) begin
      $display("pippin_sh_tb: %0d of %0d samples written", sample, samples);
      $fatal(1);
    end
    $finish;
  end

endmodule
