# wwb_ctrl constraints

set period 1000.0

# clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 10 [current_design]

# derates for sign-off
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# TRIM
# The SoC launches TRIM from its own flops on the rising edge of CLK. The minimum input delay
# is zero, so the flow pads the TRIM paths for the latency of the gated clock.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {trim[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {trim[*]}]

# READY
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# EN and REF_OK only clear the release synchroniser asynchronously. Its two flops take the
# release into the clock domain, so no path from these ports has a timing relation to CLK.
set_false_path -from [get_ports {en ref_ok}]

# PUMP_REQ and BOOST come from the analog comparator and clock gate with no relation to CLK.
# Each enters a three-flop synchroniser, whose first flop may go metastable by design.
set_false_path -from [get_ports {pump_req boost}]

# CODE sets static levels in the reference's trim DAC, which settles over microseconds and
# never samples on CLK. The mux from TRIM to CODE before the load is static for the same reason.
set_false_path -to [get_ports {code[*]}]

# DEEPEN is read by the BOOST latch of the analog clock gate, which has no relation to CLK.
set_false_path -to [get_ports deepen]
