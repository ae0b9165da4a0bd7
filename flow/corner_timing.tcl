# Routed timing at one corner

# Load one corner's Liberty only, then the routed design and its parasitics
read_liberty $::env(FLOW_CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Write the worst slacks and their paths
set out [open $::env(FLOW_CORNER_REPORT) w]
puts $out "corner: $::env(FLOW_CORNER)"
puts $out "liberty: $::env(FLOW_CORNER_LIB)"
puts $out "sdc: $::env(FLOW_RESULTS)/6_final.sdc"
puts $out "time unit: [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
puts $out "setup slack: [worst_slack -max]"
puts $out "hold slack: [worst_slack -min]"
close $out

report_parasitic_annotation >> $::env(FLOW_CORNER_REPORT)
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} \
  >> $::env(FLOW_CORNER_REPORT)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} \
  >> $::env(FLOW_CORNER_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  >> $::env(FLOW_CORNER_REPORT)
