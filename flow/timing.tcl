# ROUTED DESIGN AT ONE CORNER
# The kit's extraction rules hold one RC corner, so both process corners use nominal wires.
set corner $::env(SEQUENCER_CORNER)

read_liberty $::env(SEQUENCER_LIBERTY)
read_db $::env(SEQUENCER_RESULTS)/5_route.odb

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQUENCER_RCX_RULES)
write_spef $::env(SEQUENCER_WORK)/sequencer_$corner.spef
read_spef $::env(SEQUENCER_WORK)/sequencer_$corner.spef

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# FIGURES
with_output_to_variable setup_report { check_setup -verbose }
puts $setup_report
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                      + [sta::max_fanout_violation_count]}]

puts "timing corner $corner"
puts "constraint warnings = [regexp -all -line {^Warning} $setup_report]"
puts "electrical violations = $electrical"
puts "worst setup slack ns = [format %.4f [sta::worst_slack -max]]"
puts "worst hold slack ns = [format %.4f [sta::worst_slack -min]]"
