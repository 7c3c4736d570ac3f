# Routed timing at one corner

set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)

# Load the routed design
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the constraints on the built tree, as signoff does
# The port budgets count from the mean clock arrival, measured on the routed parasitics; the SPEF is read again
# afterwards because the timer keeps each net's reduced model from the measurement.
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Require parasitics on every driven net
# The tree builder's dummy loads drive no net, so an unannotated driver only counts when it has loads.
# The timer names a missing net NULL.
sta::with_output_to_variable report {
  report_parasitic_annotation -report_unannotated
}
set missing 0
foreach line [split $report "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {$pin ne ""} {
    set net [get_nets -quiet -of_objects $pin]
  } else {
    set net [get_nets -quiet $name]
  }
  if {$net eq "" || $net eq "NULL"} {
    continue
  }
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
    [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {[llength $loads] > 0} {
    puts "unannotated net [get_full_name $net] driven by $name"
    incr missing
  }
}
if {$missing > 0} {
  puts "error: $missing driven nets have no parasitics at the $corner corner"
  exit 1
}

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Print the port budgets' reference
puts "mean_clock_arrival_ns [format %.4f [mean_clock_arrival clk]]"

# Print the worst slacks
puts "worst_setup_slack_ns [format %.4f [worst_slack -max]]"
puts "worst_hold_slack_ns [format %.4f [worst_slack -min]]"
