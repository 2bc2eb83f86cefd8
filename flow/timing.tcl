# wwb_ctrl timing at one Liberty view

# routed design with its parasitics
read_liberty $::env(WWB_LIBERTY)
read_verilog $::env(WWB_NETLIST)
link_design wwb_ctrl
set ::clock_tree_built 1
read_sdc $::env(WWB_SDC)
read_spef $::env(WWB_SPEF)

# Count drivers without parasitics whose nets have loads. Unconnected outputs and nets without
# loads have no SPEF entry and are left out.
proc unannotated_loaded_drivers {} {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set text [sta::redirect_string_end]
  set count 0
  foreach line [split $text "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
      continue
    }
    set driver [get_pins -quiet $name]
    if {$driver eq ""} {
      set driver [get_ports -quiet $name]
    }
    set net [get_nets -quiet -of_objects $driver]
    if {$net eq "" || $net eq "NULL"} {
      continue
    }
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
    if {$loads > 0} {
      puts "unannotated driver $name"
      incr count
    }
  }
  return $count
}

# constraints as read
check_setup -verbose

# worst paths
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "figure setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "figure hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "figure max_slew_violations = [sta::max_slew_violation_count]"
puts "figure max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "figure max_fanout_violations = [sta::max_fanout_violation_count]"
puts "figure unannotated_drivers = [unannotated_loaded_drivers]"
