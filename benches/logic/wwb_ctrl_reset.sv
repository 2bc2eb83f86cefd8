// wetwell-bias control logic reset test

`timescale 1ns / 1ps

module wwb_ctrl_reset_run #(
  parameter int SEED = 0
) (
  output int samples,
  output int unknowns
);

  localparam real HALF_PERIOD_NS = 500.0;
  localparam real FIRST_SAMPLE_NS = 10.0;

  logic clk;
  logic en;
  logic ref_ok;
  logic [4:0] trim;
  logic pump_req;
  logic boost;
  wire [4:0] code;
  wire deepen;
  wire ready;
  integer state = SEED;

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

  // The low bits of $random follow the seed closely, so the high half is used.
  function automatic int random_below(int limit);
    return ({$random(state)} >> 16) % limit;
  endfunction

  function automatic real random_phase();
    return 0.001 + random_below(999) + random_below(1000) * 1e-3;
  endfunction

  function automatic int unknown_bits(logic [6:0] outputs);
    int count = 0;
    for (int i = 0; i < 7; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  // Deposit random states into every flop and the clock gate's latch. The latch is loaded
  // through its own inputs, because Icarus cannot deposit into a primitive's state.
  // The synchroniser goes last: a deposited low output clears the other flops at once.
  task automatic deposit();
    dut.loaded = random_below(2);
    dut.applied = random_below(32);
    dut.dwell = random_below(16);
    dut.deepen = random_below(2);
    dut.ready = random_below(2);
    dut.request_sync = random_below(8);
    dut.boost_sync = random_below(8);
    dut.release_sync = random_below(4);
    force dut.clock_gate.clkn = 1'b1;
    if (random_below(2) == 1) force dut.clock_gate.GATE = 1'b1;
    else force dut.clock_gate.GATE = 1'b0;
    #0.001;
    release dut.clock_gate.clkn;
    release dut.clock_gate.GATE;
  endtask

  // clock, started high in odd runs so that the deposited latch state holds
  initial begin
    clk = SEED % 2;
    forever #(HALF_PERIOD_NS) clk = ~clk;
  end

  // Sample every output four times a cycle from the first nanoseconds on
  initial begin
    samples = 0;
    unknowns = 0;
    #(FIRST_SAMPLE_NS);
    forever begin
      samples++;
      unknowns += unknown_bits({code, deepen, ready});
      #(HALF_PERIOD_NS / 2.0);
    end
  end

  // Deposit after the clock has taken its first level, which Icarus counts as an edge. Then
  // power on with EN high and REF_OK low, raise REF_OK and take EN low and high again.
  initial begin
    #0.001;
    if (SEED != 0) deposit();
    #1.0;
    en = 1;
    ref_ok = 0;
    trim = random_below(32);
    pump_req = random_below(2);
    boost = 1;

    repeat (20) @(posedge clk);
    #(random_phase());
    ref_ok = 1;

    repeat (40) begin
      @(posedge clk);
      #(random_phase());
      pump_req = random_below(2);
      if (random_below(8) == 0) boost = 0;
    end
    @(posedge clk);
    #1.0;
    trim = random_below(32);
    repeat (40) @(posedge clk);

    #(random_phase());
    en = 0;
    boost = 1;
    repeat (3) @(posedge clk);
    #(random_phase());
    en = 1;
    repeat (40) begin
      @(posedge clk);
      #(random_phase());
      pump_req = random_below(2);
      if (random_below(8) == 0) boost = 0;
    end
  end

endmodule

module wwb_ctrl_reset;

  localparam int RUNS = 7;
  localparam real RUN_NS = 160000.0;

  int samples[RUNS];
  int unknowns[RUNS];

  // run 0 starts from unknown states, the others from random states of fixed seeds
  for (genvar run = 0; run < RUNS; run++) begin : runs
    wwb_ctrl_reset_run #(.SEED(run == 0 ? 0 : 7919 * run)) test (
      .samples (samples[run]),
      .unknowns(unknowns[run])
    );
  end

  initial begin
    int total;
    string start;
    #(RUN_NS);
    total = 0;
    for (int run = 0; run < RUNS; run++) begin
      if (samples[run] < 400) $fatal(1, "reset run %0d: only %0d samples", run, samples[run]);
      start = run == 0 ? "unknown states" : "random states";
      $display("reset run %0d from %s: %0d samples, %0d unknown output bits", run, start, samples[run],
               unknowns[run]);
      total += unknowns[run];
    end
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
