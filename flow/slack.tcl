foreach name {LIBERTY DATABASE CONSTRAINTS RULES CORNER} {
    set $name $::env(FLOW_$name)
}

read_liberty $LIBERTY
read_db $DATABASE
define_process_corner -ext_model_index 0 $CORNER
extract_parasitics -ext_model_file $RULES
read_sdc $CONSTRAINTS
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
puts "antenna_violations = [check_antennas]"
