# Worst slack at one corner

# Load the routed design
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)

# Extract wires with this corner's RC rules
define_process_corner -ext_model_index 0 corner
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# Constrain, derates included
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]

# Report
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

# Count loaded nets that the extraction missed. Some drivers have no net or
# a net without loads (dummy clock loads, a spare tie output, an unused sum).
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set block [ord::get_db_block]
set missed 0
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set term [$block findITerm $name]
  if { $term eq "NULL" } {
    set term [$block findBTerm $name]
  }
  if { $term eq "NULL" } {
    incr missed
    continue
  }
  set net [$term getNet]
  if { $net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 } {
    incr missed
  }
}
if { $missed > 0 } {
  error "$missed loaded nets have no parasitics"
}

# Report the worst slack
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
