// wetwell-bias control logic

`timescale 1ns / 1ps

module wwb_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       ref_ok,
  input  logic [4:0] trim,
  input  logic       pump_req,
  input  logic       boost,
  output logic [4:0] code,
  output logic       deepen,
  output logic       ready
);

  logic       hold_n;
  logic [1:0] release_sync;
  logic       released;
  logic       gate_on;
  logic       gated_clk;
  logic       loaded;
  logic [4:0] applied;
  logic [3:0] dwell;
  logic [2:0] request_sync;
  logic [2:0] boost_sync;
  logic       differs;
  logic       deeper;
  logic       busy;
  logic       far;
  logic       stopped;

  // BOOST moves the trip about 60 mV shallow, four steps of the trim DAC. A deeper move with
  // no more than that still to go runs on the weak half, because under BOOST the comparator
  // would hold the pump off until leakage had lifted the well past the offset.
  localparam logic [4:0] BOOST_CODES = 5'd4;

  // Hold everything in reset while EN or REF_OK is low. Only these two flops run on the
  // free clock; their output releases the rest one to two cycles after both are high.
  always_ff @(posedge clk or negedge hold_n)
    if (!hold_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  assign hold_n = en & ref_ok;
  assign released = release_sync[1];

  // kit clock gate: runs until the code is loaded and regulated, and while a step is under way
  assign gate_on = released & (~loaded | busy | ~ready);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(gate_on),
    .GCLK(gated_clk)
  );

  // step state
  assign differs = applied != trim;
  assign deeper = trim > applied;
  assign busy = differs | (dwell != 4'd0);
  assign far = deeper && (trim - applied > BOOST_CODES);

  // a pump stop: PUMP_REQ seen falling after its synchroniser
  assign stopped = request_sync[2] & ~request_sync[1];

  always_ff @(posedge gated_clk or negedge released)
    if (!released) begin
      loaded <= 1'b0;
      applied <= 5'd0;
      dwell <= 4'd0;
      deepen <= 1'b0;
      ready <= 1'b0;
      request_sync <= 3'b000;
      boost_sync <= 3'b000;
    end else begin
      request_sync <= {request_sync[1:0], pump_req};
      boost_sync <= {boost_sync[1:0], boost};

      // Load TRIM on release, then move one LSB toward it and dwell 16 cycles after each move.
      if (!loaded) begin
        loaded <= 1'b1;
        applied <= trim;
      end else if (dwell != 4'd0) begin
        dwell <= dwell + 4'd1;
      end else if (differs) begin
        applied <= deeper ? applied + 5'd1 : applied - 5'd1;
        dwell <= 4'd1;
        deepen <= far;
      end else begin
        deepen <= 1'b0;
      end

      // READY once the comparator stops the pump with BOOST low, at the applied code
      if (!loaded || busy) ready <= 1'b0;
      else if (stopped && !boost_sync[2]) ready <= 1'b1;
    end

  // TRIM reaches the reference directly until the code is loaded
  assign code = loaded ? applied : trim;

endmodule
