// wetwell-bias real-number model

`timescale 1ns / 1ps

module wwb_model;

  localparam real HALF_PERIOD_NS = 500.0;

  // run condition
  string parameter_file;
  string wave_file;
  int code;
  real temp_c;
  real load_a;
  real start_depth;
  int boost_at_start;
  real duration_us;
  real step_ns;
  real decimate_ns;
  int cycles_wanted;

  bit clk = 0;
  bit enabled = 1;
  bit deepen = 0;
  logic [4:0] applied_code;
  logic run;
  logic pump_req;
  logic boost;

  // The plant starts regulating at once, as after the clock gate's start delay.
  wwb_plant plant (
    .clk     (clk),
    .en      (enabled),
    .ref_ok  (enabled),
    .code    (applied_code),
    .deepen  (deepen),
    .run     (run),
    .pump_req(pump_req),
    .boost   (boost)
  );

  function automatic real option_real(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  function automatic int option_int(string name, int fallback);
    int value;
    if ($value$plusargs({name, "=%d"}, value)) return value;
    return fallback;
  endfunction

  // Start the run
  initial begin
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "model: +params=FILE is required");
    if (!$value$plusargs("wave=%s", wave_file)) wave_file = "";
    code = option_int("code", -1);
    if (code < 0) $fatal(1, "model: +code=N is required");
    temp_c = option_real("temp", 27.0);
    load_a = option_real("load", 0.0);
    start_depth = option_real("start", 0.0);
    boost_at_start = option_int("boost", 0);
    duration_us = option_real("duration", 1000.0);
    step_ns = option_real("step", 10.0);
    decimate_ns = option_real("decimate", 1000.0);
    cycles_wanted = option_int("cycles", 0);

    plant.prepare(parameter_file, code, temp_c);
    applied_code = code[4:0];
    plant.set_state(load_a, start_depth, boost_at_start != 0, 1, step_ns);
    if (wave_file != "") plant.open_wave(wave_file, decimate_ns);
    $display("model: code %0d, %.1f C, load %.3g A", code, temp_c, load_a);
    $display("vref_v = %.6f", plant.vref);
    $display("trip_v = %.6f", plant.trip);
    $display("hysteresis_mv = %.4f", plant.hysteresis * 1e3);
    $display("leakage_na = %.5f", plant.leakage_at(plant.trip) * 1e9);
    plant.start();

    #(duration_us * 1e3);
    finish_run();
  end

  // 1 MHz clock, first rising edge at 0.5 us
  always #(HALF_PERIOD_NS) clk = ~clk;

  // Figures over whole limit cycles from the first stop with BOOST low
  task automatic finish_run();
    int first;
    int last;
    int cycles;
    real window_ns;
    real mean;
    real low;
    real high;
    plant.close_wave();
    first = plant.first_regulated;
    if (first >= 0) $display("first_stop_v = %.6f", plant.first_stop_depth);
    $display("final_depth_v = %.6f", plant.depth);
    $display("transfers = %0d", plant.transfers);
    $display("stops = %0d", plant.stop_time_ns.size());
    if (plant.boost_stop_depth >= 0.0) $display("boost_stop_v = %.6f", plant.boost_stop_depth);
    if (first < 0 || plant.stop_time_ns.size() - first < 2) begin
      $display("model: fewer than two pump stops with BOOST low, no limit cycle to measure");
      $finish;
    end else begin
      last = plant.stop_time_ns.size() - 1;
      if (cycles_wanted > 0 && first + cycles_wanted < last) last = first + cycles_wanted;
      cycles = last - first;
      window_ns = plant.stop_time_ns[last] - plant.stop_time_ns[first];
      mean = (plant.stop_area[last] - plant.stop_area[first]) / (window_ns * 1e-9);
      low = plant.cycle_low[first + 1];
      high = plant.cycle_high[first + 1];
      for (int i = first + 2; i <= last; i++) begin
        if (plant.cycle_low[i] < low) low = plant.cycle_low[i];
        if (plant.cycle_high[i] > high) high = plant.cycle_high[i];
      end
      $display("cycles = %0d", cycles);
      $display("mean_depth_v = %.6f", mean);
      $display("ripple_mv = %.4f", (high - low) * 1e3);
      $display("period_us = %.4f", window_ns * 1e-3 / cycles);
      $display("window_start_us = %.4f", plant.stop_time_ns[first] * 1e-3);
      $finish;
    end
  endtask

endmodule
