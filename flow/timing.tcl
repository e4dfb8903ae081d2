# Worst setup and hold slack of the routed test_control at one corner
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# the derate is set again, whatever the written SDC kept of it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
set corner $::env(CORNER)
puts "setup_slack_${corner}_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::worst_slack -min]]"
