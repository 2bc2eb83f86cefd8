// wetwell-bias control logic testbench

`timescale 1ns / 1ps

module wwb_ctrl_bench;

  localparam real HALF_PERIOD_NS = 500.0;
  localparam int DWELL_CYCLES = 16;
  localparam int BOOST_CODES = 4;
  localparam int RELEASE_CYCLES = 4;
  localparam int NO_MOVE = 1000;
  localparam real READY_AFTER_STOP_NS = 3500.0;
  localparam real READY_BEFORE_STOP_NS = 1500.0;
  localparam real BOOST_LOW_BEFORE_STOP_NS = 1500.0;
  localparam real POWER_ON_US = 1000.0;

  bit clk = 0;
  bit en = 1;
  bit ref_ok = 0;
  logic [4:0] trim = 5'd13;
  logic [4:0] code;
  logic deepen;
  logic ready;
  logic run;
  logic pump_req;
  logic boost;

  wwb_ctrl dut (
    .clk     (clk),
    .en      (en),
    .ref_ok  (ref_ok),
    .trim    (trim),
    .pump_req(pump_req),
    .boost   (boost),
    .code    (code),
    .deepen  (deepen),
    .ready   (ready)
  );

  wwb_plant plant (
    .clk     (clk),
    .en      (en),
    .ref_ok  (ref_ok),
    .code    (code),
    .deepen  (deepen),
    .run     (run),
    .pump_req(pump_req),
    .boost   (boost)
  );

  // results
  string case_name = "setup";
  int failures = 0;
  int case_failures;
  int case_moves;

  // observed state
  int cycle = 0;
  real last_posedge_ns = 0.0;
  int release_cycle = -NO_MOVE;
  logic [4:0] trim_at_release;
  logic [4:0] previous_code;
  logic [4:0] previous_trim;
  bit previous_ready = 0;
  int since_move = NO_MOVE;
  int last_direction = 0;
  int move_distance = 0;
  int range_low;
  int range_high;
  int deadline_cycle = 0;
  int deadline_trim;
  bit deadline_open = 0;
  int trim_changed_cycle = -NO_MOVE;
  real last_stop_ns = -1.0e9;
  bit last_stop_boost_low = 0;
  real boost_low_since_ns = 1.0e30;
  real expect_ready_at_ns = 0.0;
  logic [4:0] expected_ready_code;

  function automatic int min_of(int a, int b);
    return a < b ? a : b;
  endfunction

  function automatic int max_of(int a, int b);
    return a > b ? a : b;
  endfunction

  function automatic bit holding();
    return !(en && ref_ok);
  endfunction

  function automatic bit in_release_window();
    return !holding() && cycle - release_cycle <= RELEASE_CYCLES;
  endfunction

  function automatic void fail(string message);
    failures++;
    case_failures++;
    $display("FAIL %s at %.3f us: %s", case_name, $realtime * 1e-3, message);
  endfunction

  // Level checks count one failure when they start to fail, so a lasting fault gives one line.
  typedef enum int {
    RESET_CODE, RESET_READY, RESET_DEEPEN, RELEASE_CODE, RANGE, READY_STEP, DEEPEN_HIGH, DEEPEN_LOW, LEVEL_CHECKS
  } level_check_t;
  bit failing[LEVEL_CHECKS];

  function automatic void check_level(level_check_t which, bit bad, string message);
    if (bad && !failing[which]) fail(message);
    failing[which] = bad;
  endfunction

  // Clear the step state while the logic is held in reset
  function automatic void forget_steps();
    since_move = NO_MOVE;
    last_direction = 0;
    move_distance = 0;
    range_low = int'(trim);
    range_high = int'(trim);
    deadline_open = 0;
    expect_ready_at_ns = 0.0;
  endfunction

  // clock and edge count
  always #(HALF_PERIOD_NS) clk = ~clk;

  always @(posedge clk) begin
    cycle++;
    last_posedge_ns = $realtime;
  end

  always @(posedge en or posedge ref_ok) begin
    if (en && ref_ok) begin
      release_cycle = cycle;
      trim_at_release = trim;
    end
  end

  // Check READY, DEEPEN and the code 1 ps after EN or REF_OK falls
  always @(negedge en or negedge ref_ok) begin
    #0.001;
    if (holding()) begin
      if (ready) fail("READY still high after EN or REF_OK fell");
      if (deepen) fail("DEEPEN still high after EN or REF_OK fell");
      if (code != trim) fail($sformatf("code %0d is not TRIM %0d after EN or REF_OK fell", code, trim));
      forget_steps();
      previous_code = code;
    end
  end

  // Code changes away from a rising CLK edge are allowed only where the code follows TRIM.
  always @(code) begin
    real changed_ns;
    changed_ns = $realtime;
    #0.001;
    if (changed_ns != last_posedge_ns && !(code == trim && (holding() || in_release_window())))
      fail($sformatf("code changed to %0d between CLK edges", code));
  end

  // Edge events keep Verilator from turning these into combinational logic, which would
  // re-evaluate $realtime at any time.
  always @(posedge boost) boost_low_since_ns = 1.0e30;
  always @(negedge boost) boost_low_since_ns = $realtime;

  // A stop counts only with BOOST low before it, because the stop that ends BOOST clears it at once.
  always @(negedge pump_req) begin
    last_stop_ns = $realtime;
    last_stop_boost_low = boost_low_since_ns < $realtime;
    if ($realtime - boost_low_since_ns >= BOOST_LOW_BEFORE_STOP_NS && !holding()
        && !ready && cycle - release_cycle > RELEASE_CYCLES + 3 && code == trim
        && trim == previous_trim && since_move >= DWELL_CYCLES) begin
      expect_ready_at_ns = $realtime + READY_AFTER_STOP_NS;
      expected_ready_code = code;
    end
  end

  // Check the outputs in the middle of every CLK cycle
  always @(negedge clk) check_cycle();

  task automatic check_cycle();
    int step;
    bit expect_deepen;
    check_level(RESET_CODE, holding() && code != trim, $sformatf("code %0d is not TRIM %0d in reset", code, trim));
    check_level(RESET_READY, holding() && ready, "READY high in reset");
    check_level(RESET_DEEPEN, holding() && deepen, "DEEPEN high in reset");
    if (holding()) begin
      for (int which = RELEASE_CODE; which < LEVEL_CHECKS; which++) failing[which] = 0;
      forget_steps();
    end else begin
      check_level(RELEASE_CODE, in_release_window() && trim == trim_at_release && code != trim,
                  $sformatf("code %0d is not TRIM %0d right after release", code, trim));

      // The code change at this sample answers the TRIM that the last edge saw.
      if (code != previous_code && !(in_release_window() && trim != previous_trim && code == trim)) begin
        step = int'(code) - int'(previous_code);
        if (step != 1 && step != -1)
          fail($sformatf("code stepped from %0d to %0d", previous_code, code));
        else if (previous_trim == previous_code || (step > 0) != (previous_trim > previous_code))
          fail($sformatf("code moved from %0d to %0d, away from TRIM %0d", previous_code, code, previous_trim));
        if (since_move + 1 < DWELL_CYCLES)
          fail($sformatf("code moved to %0d only %0d cycles after the last move", code, since_move + 1));
        last_direction = step > 0 ? 1 : -1;
        move_distance = int'(previous_trim) - int'(previous_code);
        since_move = 0;
        case_moves++;
        expect_ready_at_ns = 0.0;
      end else if (since_move < NO_MOVE) begin
        since_move++;
      end

      check_level(RANGE, !in_release_window() && (int'(code) < range_low || int'(code) > range_high),
                  $sformatf("code %0d lies outside %0d to %0d, the code applied when TRIM changed and TRIM",
                            code, range_low, range_high));
      if (deadline_open && int'(code) == deadline_trim) begin
        deadline_open = 0;
      end else if (deadline_open && cycle > deadline_cycle) begin
        fail($sformatf("code %0d has not reached TRIM %0d by its deadline", code, deadline_trim));
        deadline_open = 0;
      end

      // READY
      check_level(READY_STEP, ready && (code != previous_trim || since_move < DWELL_CYCLES),
                  $sformatf("READY high during a step (code %0d, TRIM %0d, %0d cycles after the last move)",
                            code, previous_trim, since_move));
      if (ready && trim_changed_cycle == cycle - 1)
        fail("READY still high at the first edge after a TRIM change");
      if (ready && !previous_ready && !(last_stop_boost_low && $realtime - last_stop_ns > READY_BEFORE_STOP_NS
                                        && $realtime - last_stop_ns <= READY_AFTER_STOP_NS + HALF_PERIOD_NS))
        fail("READY rose without a pump stop with BOOST low 1.5 to 4 us before");
      if (expect_ready_at_ns > 0.0 && $realtime >= expect_ready_at_ns) begin
        if (!ready)
          fail($sformatf("READY not high %.1f us after a pump stop with BOOST low at code %0d",
                         READY_AFTER_STOP_NS * 1e-3, expected_ready_code));
        expect_ready_at_ns = 0.0;
      end

      // DEEPEN from the edge of a deeper move with more than BOOST_CODES to go to the end of its dwell
      expect_deepen = last_direction == 1 && move_distance > BOOST_CODES && since_move < DWELL_CYCLES;
      check_level(DEEPEN_HIGH, deepen && !expect_deepen,
                  $sformatf("DEEPEN high with no deeper step under way (code %0d, TRIM %0d)", code, trim));
      check_level(DEEPEN_LOW, !deepen && expect_deepen,
                  $sformatf("DEEPEN low %0d cycles after a deeper move to %0d", since_move, code));

      // A new request opens a range and a deadline from the code applied now.
      if (trim != previous_trim) begin
        range_low = min_of(int'(code), int'(trim));
        range_high = max_of(int'(code), int'(trim));
        deadline_cycle = cycle + DWELL_CYCLES * (range_high - range_low) + DWELL_CYCLES;
        deadline_trim = int'(trim);
        deadline_open = 1;
        trim_changed_cycle = cycle;
        expect_ready_at_ns = 0.0;
      end
    end
    previous_code = code;
    previous_trim = trim;
    previous_ready = ready;
  endtask

  // stimulus helpers
  task automatic begin_case(string name);
    case_name = name;
    case_failures = 0;
    case_moves = 0;
    $display("case %s: started at %.3f us", name, $realtime * 1e-3);
  endtask

  task automatic end_case(string outcome);
    if (code != trim) fail($sformatf("case ends with code %0d, TRIM %0d", code, trim));
    $display("case %s: %s, %0d moves, %0d failures", case_name, outcome, case_moves, case_failures);
  endtask

  // Wait for the rising CLK edge, then for the offset after it (before the next edge if negative)
  task automatic at_phase(real offset_ns);
    @(posedge clk);
    #(offset_ns >= 0.0 ? offset_ns : 2.0 * HALF_PERIOD_NS + offset_ns);
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  // TRIM changes 1 ns after a rising edge
  task automatic set_trim(int value);
    at_phase(1.0);
    trim = value[4:0];
  endtask

  // Offsets from a rising edge: next to it, next to the falling edge and random
  function automatic real random_phase();
    real offsets[10] = '{-0.001, 0.001, -0.1, 0.1, -5.0, 5.0, 499.999, 500.001, 0.0, 0.0};
    int pick;
    pick = $urandom_range(9);
    if (pick >= 8) return 1.0 + $urandom_range(997) + $urandom_range(1, 999) * 1e-3;
    return offsets[pick];
  endfunction

  // Wait for READY and return the time taken, or fail after the limit
  task automatic expect_ready(real limit_us, output real taken_us);
    real start_ns;
    start_ns = $realtime;
    @(posedge clk);
    @(negedge clk);
    while (!ready && $realtime - start_ns < limit_us * 1e3) @(negedge clk);
    taken_us = ($realtime - start_ns) * 1e-3;
    if (!ready) fail($sformatf("READY not high within %.0f us at TRIM %0d", limit_us, trim));
  endtask

  task automatic hold_ready(int count);
    if (!ready) return;
    repeat (count) begin
      @(negedge clk);
      if (!ready) begin
        fail("READY fell with EN, REF_OK and TRIM steady");
        break;
      end
    end
  endtask

  // cases
  task automatic power_on(int value);
    real taken;
    begin_case($sformatf("power_on_code%0d", value));
    if (!holding()) begin
      at_phase(random_phase());
      ref_ok = 0;
    end

    // move TRIM in reset, where the code must follow it
    repeat (4) begin
      set_trim($urandom_range(31));
      wait_cycles(2);
    end
    set_trim(value);
    wait_cycles(10);

    at_phase(random_phase());
    ref_ok = 1;
    expect_ready(POWER_ON_US, taken);
    hold_ready(30);
    if (case_moves != 0) fail($sformatf("%0d moves at power-on, none expected", case_moves));
    end_case($sformatf("READY %.1f us after REF_OK", taken));
  endtask

  task automatic step_to(int value, real limit_us, string name);
    real taken;
    int distance;
    begin_case(name);
    distance = value > int'(code) ? value - int'(code) : int'(code) - value;
    set_trim(value);
    expect_ready(limit_us, taken);
    hold_ready(20);
    if (case_moves != distance) fail($sformatf("%0d moves for a %0d-code step", case_moves, distance));
    end_case($sformatf("READY %.1f us after TRIM", taken));
  endtask

  // A heavy load lifts the well to the shallower trip within the dwell, so the first stop
  // at the new code comes while the logic still dwells.
  task automatic loaded_step(int value, real load_a);
    real taken;
    begin_case($sformatf("step_to_%0d_at_%0.0f_na", value, load_a * 1e9));
    plant.load_a = load_a;
    expect_ready(1000.0, taken);
    set_trim(value);
    expect_ready(1000.0, taken);
    hold_ready(20);
    plant.load_a = 0.0;
    end_case($sformatf("READY %.1f us after TRIM", taken));
  endtask

  task automatic reverse_while_stepping();
    real taken;
    begin_case("reverse_while_stepping");
    set_trim(20);
    wait_cycles(40);
    set_trim(11);
    wait_cycles(37);
    set_trim(14);
    wait_cycles(3);
    set_trim(16);
    expect_ready(4000.0, taken);
    hold_ready(20);
    end_case($sformatf("READY %.1f us after the last TRIM", taken));
  endtask

  task automatic random_walk();
    real taken;
    int value;
    begin_case("trim_random_walk");
    value = int'(trim);
    repeat (24) begin
      value += int'($urandom_range(8)) - 4;
      if (value < 11) value = 11;
      if (value > 17) value = 17;
      set_trim(value);
      wait_cycles($urandom_range(12));
    end
    expect_ready(12000.0, taken);
    hold_ready(20);
    end_case($sformatf("READY %.1f us after the last TRIM", taken));
  endtask

  task automatic trim_change_at_release();
    real taken;
    begin_case("trim_change_at_release");
    at_phase(random_phase());
    ref_ok = 0;
    set_trim(13);
    wait_cycles(5);
    at_phase(random_phase());
    ref_ok = 1;
    wait_cycles($urandom_range(1, 3));
    set_trim(15);
    expect_ready(POWER_ON_US + 100.0, taken);
    hold_ready(20);
    end_case($sformatf("READY %.1f us after TRIM", taken));
  endtask

  task automatic drop_during_step(bit use_en, int from_value, int to_value, int after_cycles);
    real taken;
    int moves_before;
    string input_name;
    input_name = use_en ? "en" : "ref_ok";
    begin_case($sformatf("%s_drop_during_step_%0d_to_%0d", input_name, from_value, to_value));
    if (int'(code) != from_value) fail($sformatf("case starts at code %0d, not %0d", code, from_value));
    set_trim(to_value);
    wait_cycles(after_cycles);
    at_phase(random_phase());
    if (use_en) en = 0;
    else ref_ok = 0;
    #0.001;
    if (int'(code) != to_value) fail($sformatf("code %0d in reset, TRIM %0d", code, to_value));
    wait_cycles($urandom_range(2, 6));
    at_phase(random_phase());
    if (use_en) en = 1;
    else ref_ok = 1;
    moves_before = case_moves;
    expect_ready(POWER_ON_US, taken);
    if (case_moves != moves_before) fail("the code stepped after release instead of loading TRIM");
    hold_ready(20);
    end_case($sformatf("READY %.1f us after release", taken));
  endtask

  task automatic en_toggles(int count);
    real taken;
    real low_ns[5] = '{1.0, 300.0, 2500.0, 20000.0, 0.0};
    real low;
    begin_case("en_toggles");
    for (int toggle = 0; toggle < count; toggle++) begin
      at_phase(random_phase());
      en = 0;
      low = low_ns[$urandom_range(4)];
      if (low == 0.0) low = 10.37 + $urandom_range(5000);
      #(low);
      if (toggle % 3 == 2) at_phase(random_phase());
      en = 1;

      // leave READY to come back after some toggles, and toggle again early after others
      case (toggle % 4)
        0: expect_ready(POWER_ON_US, taken);
        1: wait_cycles($urandom_range(1, 5));
        2: wait_cycles($urandom_range(16, 60));
        default: begin
          set_trim(trim < 5'd28 ? int'(trim) + 2 : 13);
          wait_cycles($urandom_range(17, 40));
        end
      endcase
    end
    expect_ready(POWER_ON_US, taken);
    hold_ready(20);
    end_case($sformatf("READY %.1f us after the last EN rise", taken));
  endtask

  // run
  initial begin
    string parameter_file;
    string wave_file;
    int seed;
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "logic bench: +params=FILE is required");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));
    $display("logic bench: seed %0d, plant parameters from %s", seed, parameter_file);

    plant.prepare(parameter_file, int'(trim), 27.0);
    plant.set_state(0.0, 0.0, 1, 0, 10.0);
    if ($value$plusargs("wave=%s", wave_file)) plant.open_wave(wave_file, 1000.0);
    plant.start();
    previous_code = code;
    previous_trim = trim;
    forget_steps();

    // power-on at several codes
    power_on(13);
    power_on(0);
    power_on(31);
    power_on(22);
    power_on(13);

    // steps up and down, one code and several
    step_to(14, 4000.0, "step_deeper_1");
    step_to(13, 3000.0, "step_shallower_1");
    step_to(17, 4000.0, "step_deeper_4");
    step_to(13, 6000.0, "step_shallower_4");
    reverse_while_stepping();
    random_walk();
    step_to(27, 4000.0, "step_deeper_span");
    step_to(3, 30000.0, "step_shallower_span");
    step_to(13, 4000.0, "step_back_to_13");
    loaded_step(12, 400e-9);
    loaded_step(13, 400e-9);

    // release and reset during steps
    trim_change_at_release();
    drop_during_step(0, 15, 21, 40);
    drop_during_step(0, 21, 16, 20);
    drop_during_step(1, 16, 19, 17);
    en_toggles(16);

    plant.close_wave();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
