// wetwell-bias real-number plant

`timescale 1ns / 1ps

module wwb_plant #(
  parameter int START_CYCLES = 15
) (
  input  logic       clk,
  input  logic       en,
  input  logic       ref_ok,
  input  logic [4:0] code,
  input  logic       deepen,
  output logic       run,
  output logic       pump_req,
  output logic       boost
);

  localparam int MAX_DEPTHS = 32;

  // run condition
  string parameter_file;
  real temp_c;
  real load_a;
  real step_ns;
  real decimate_ns;

  // Parameters at the run's temperature, each from one block run of wwb/extract.py
  real params[string];
  int active_code;
  real vref;                          // codetable: VREF at the code, operating points
  real trip;                          // codetable: depth where the tap meets the falling trip
  real boost_offset;                  // sense: tap with BOOST low and high
  real hysteresis;                    // comparator static trips over the sense slope
  real delay_stop_ns;                 // comparator: 4 mV/us falling tap ramp
  real delay_start_ns;                // comparator: 0.25 mV/us rising tap ramp
  real transfer_delay_ns;             // pump_weak: clock edge to weak plate edge
  int depth_count;
  real depth_grid[MAX_DEPTHS];
  real charge_weak[MAX_DEPTHS];       // pump_weak: charge per transfer, BOOST low
  real charge_strong[MAX_DEPTHS];     // pump_boost less pump_weak
  real capacitance[MAX_DEPTHS];       // well: small signal at 10 kHz
  real leakage[MAX_DEPTHS];           // well: operating points

  // state
  bit started = 0;
  real depth;
  bit decision;
  bit armed;
  bit change_pending;
  real change_at_ns;
  int start_count;
  int transfers;

  // stop records
  real area;
  real stop_time_ns[$];
  real stop_area[$];
  real cycle_low[$];
  real cycle_high[$];
  real low_since_stop;
  real high_since_stop;
  int first_regulated;
  real first_stop_depth;
  real boost_stop_depth;
  int wave;
  real next_sample_ns;

  function automatic real lookup(string name);
    if (!params.exists(name)) $fatal(1, "model: parameter %s missing from %s", name, parameter_file);
    return params[name];
  endfunction

  function automatic bit is_number(string text);
    bit digit = 0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] >= "0" && text[i] <= "9") digit = 1;
      else if (!(text[i] inside {"+", "-", ".", "e", "E"})) return 0;
    end
    return digit;
  endfunction

  // Read every "name value" line; a line that gives no value stops the run.
  task automatic read_parameters();
    int fd;
    int fields;
    string line;
    string name;
    string text;
    fd = $fopen(parameter_file, "r");
    if (fd == 0) $fatal(1, "model: can't open %s", parameter_file);
    while ($fgets(line, fd) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %s", name, text);
      if (fields != 2 || !is_number(text)) $fatal(1, "model: unreadable line in %s: %s", parameter_file, line);
      params[name] = text.atoreal();
    end
    $fclose(fd);
  endtask

  // Interpolate a parameter between the block runs' temperatures.
  // Leakage is interpolated on a log scale, because junction currents grow exponentially with temperature.
  function automatic real at_temperature(string name, bit logarithmic = 0);
    int count;
    int index;
    real low_temp;
    real high_temp;
    real low_value;
    real high_value;
    real share;
    count = int'(lookup("temps"));
    if (count == 1) return lookup($sformatf("%s_0", name));
    index = 0;
    while (index < count - 2 && temp_c > lookup($sformatf("temp_%0d", index + 1))) index++;
    low_temp = lookup($sformatf("temp_%0d", index));
    high_temp = lookup($sformatf("temp_%0d", index + 1));
    low_value = lookup($sformatf("%s_%0d", name, index));
    high_value = lookup($sformatf("%s_%0d", name, index + 1));
    share = (temp_c - low_temp) / (high_temp - low_temp);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    if (logarithmic && low_value > 0.0 && high_value > 0.0)
      return low_value * ((high_value / low_value) ** share);
    return low_value + share * (high_value - low_value);
  endfunction

  // Interpolate a table linearly in depth, held flat beyond its ends.
  function automatic real at_depth(real values[MAX_DEPTHS], real where);
    int index;
    real share;
    if (where <= depth_grid[0]) return values[0];
    if (where >= depth_grid[depth_count - 1]) return values[depth_count - 1];
    index = 0;
    while (where > depth_grid[index + 1]) index++;
    share = (where - depth_grid[index]) / (depth_grid[index + 1] - depth_grid[index]);
    return values[index] + share * (values[index + 1] - values[index]);
  endfunction

  function automatic real leakage_at(real where);
    return at_depth(leakage, where);
  endfunction

  // The trip follows the applied code at once. The reference's own settling after a code
  // step is not modelled, so the trip leads the transistors' by that settling time.
  task automatic select_code(int applied);
    active_code = applied;
    vref = at_temperature($sformatf("vref_%0d", applied));
    trip = at_temperature($sformatf("trip_%0d", applied));
  endtask

  // Read the parameters at the temperature, starting at the given code
  task automatic prepare(string file, int first_code, real temperature);
    parameter_file = file;
    temp_c = temperature;
    read_parameters();
    select_code(first_code);
    boost_offset = at_temperature("boost_offset");
    hysteresis = at_temperature("hysteresis");
    delay_stop_ns = at_temperature("delay_stop") * 1e9;
    delay_start_ns = at_temperature("delay_start") * 1e9;
    transfer_delay_ns = at_temperature("transfer_delay") * 1e9;
    depth_count = int'(lookup("depths"));
    if (depth_count < 2 || depth_count > MAX_DEPTHS) $fatal(1, "model: %0d depths in the tables", depth_count);
    for (int k = 0; k < depth_count; k++) begin
      depth_grid[k] = lookup($sformatf("depth_%0d", k));
      charge_weak[k] = at_temperature($sformatf("charge_weak_%0d", k));
      charge_strong[k] = at_temperature($sformatf("charge_strong_%0d", k));
      capacitance[k] = at_temperature($sformatf("capacitance_%0d", k));
      leakage[k] = at_temperature($sformatf("leakage_%0d", k), 1);
      if (k > 0 && depth_grid[k] <= depth_grid[k - 1]) $fatal(1, "model: depths must rise");
      if (capacitance[k] <= 0.0) $fatal(1, "model: capacitance at depth %g is not positive", depth_grid[k]);
    end
  endtask

  // Set the well, the load and the clock gate's state before the run
  task automatic set_state(real load, real start_depth, bit boost_at_start, bit running, real step);
    load_a = load;
    step_ns = step;
    run = running;
    depth = running ? start_depth : 0.0;
    boost = boost_at_start || !running;
    decision = depth < start_level();
    pump_req = decision;
    armed = 0;
    start_count = 0;
    area = 0.0;
    low_since_stop = depth;
    high_since_stop = depth;
    first_regulated = -1;
    first_stop_depth = -1.0;
    boost_stop_depth = -1.0;
    wave = 0;
    next_sample_ns = 0.0;
  endtask

  task automatic open_wave(string file, real decimate);
    decimate_ns = decimate;
    wave = $fopen(file, "w");
    if (wave == 0) $fatal(1, "model: can't write %s", file);
    $fdisplay(wave, "time_us,depth_v,pump_req,boost");
  endtask

  task automatic close_wave();
    if (wave != 0) $fclose(wave);
  endtask

  task automatic start();
    started = 1;
  endtask

  // Sense: the comparator stops the pump at the trip, BOOST moves it shallow
  function automatic real stop_level();
    return boost ? trip - boost_offset : trip;
  endfunction

  // Sense: the pump restarts one hysteresis shallower
  function automatic real start_level();
    return stop_level() - hysteresis;
  endfunction

  // Well: dV/dt = -(I_leak(V, T) + I_load) / C(V, T)
  function automatic real relaxation(real where);
    return (at_depth(leakage, where) + load_a) / at_depth(capacitance, where);
  endfunction

  // Pump: dV = Q(V, T) / C(V, T) per transfer, the strong half only under BOOST
  function automatic real transfer_step(real where);
    real charge;
    charge = at_depth(charge_weak, where);
    if (boost) charge += at_depth(charge_strong, where);
    return charge / at_depth(capacitance, where);
  endfunction

  // Record a pump stop and the extremes of the cycle it closes; an armed stop clears BOOST
  task automatic record_stop(real now_ns);
    if (boost && armed) begin
      boost_stop_depth = depth;
      boost = 0;
    end else if (!boost && first_regulated < 0) begin
      first_regulated = stop_time_ns.size();
      first_stop_depth = depth;
    end
    stop_time_ns.push_back(now_ns);
    stop_area.push_back(area);
    cycle_low.push_back(low_since_stop);
    cycle_high.push_back(high_since_stop);
    low_since_stop = depth;
    high_since_stop = depth;
  endtask

  // Clock gate start delay: RUN rises at the START_CYCLES-th falling CLK edge with EN and
  // REF_OK high, and falls at once with either. While RUN is low the clamp holds the well
  // at VSS and the BOOST latch is set.
  always @(negedge clk or negedge en or negedge ref_ok) begin
    if (!(en && ref_ok)) begin
      start_count = 0;
      if (run) begin
        run = 0;
        boost = 1;
        armed = 0;
        depth = 0.0;
      end
    end else if (!run && started) begin
      start_count++;
      if (start_count >= START_CYCLES) run = 1;
    end
  end

  // Integrate the well between transfers
  always begin
    real now_ns;
    wait (started);
    #(step_ns);
    now_ns = $realtime;
    if (int'(code) != active_code) select_code(int'(code));

    // BOOST latch forced set while RUN is low or DEEPEN is high
    if (!run || deepen) begin
      boost = 1;
      armed = 0;
    end

    area += depth * step_ns * 1e-9;
    if (run) depth -= relaxation(depth) * step_ns * 1e-9;
    else depth = 0.0;
    if (depth < low_since_stop) low_since_stop = depth;
    if (depth > high_since_stop) high_since_stop = depth;

    // comparator with hysteresis at the well
    if (decision && depth >= stop_level()) decision = 0;
    else if (!decision && depth <= start_level()) decision = 1;

    // Pass the decision to PUMP_REQ after the comparator delay. A decision reversed
    // within the delay is dropped, as the comparator's output never gets there.
    if (decision == pump_req) change_pending = 0;
    else if (!change_pending) begin
      change_pending = 1;
      change_at_ns = now_ns + (decision ? delay_start_ns : delay_stop_ns);
    end
    if (change_pending && now_ns >= change_at_ns) begin
      change_pending = 0;
      pump_req = decision;
      if (!pump_req) record_stop(now_ns);
    end

    // arm the BOOST latch once the comparator asks for charge
    if (pump_req && run && !deepen) armed = 1;

    if (wave != 0 && now_ns >= next_sample_ns) begin
      $fdisplay(wave, "%.4f,%.6f,%0d,%0d", now_ns * 1e-3, depth, pump_req, boost);
      next_sample_ns += decimate_ns;
    end
  end

  // Clock gate: PUMP_REQ latched at either edge advances the pump by one transfer
  always @(clk) begin
    if (started && run && $realtime > 0 && pump_req) begin
      real step;
      step = transfer_step(depth);
      #(transfer_delay_ns);
      if (run) begin
        depth += step;
        if (depth > high_since_stop) high_since_stop = depth;
        transfers++;
      end
    end
  end

endmodule
