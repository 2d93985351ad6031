read_liberty $::env(LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# the figures must hold the derate whatever the constraints say
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew
check_setup -verbose

set figures [open $::env(FIGURES) w]
puts $figures "setup [worst_slack -max]"
puts $figures "hold [worst_slack -min]"
close $figures
