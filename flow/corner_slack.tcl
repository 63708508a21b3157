# Worst setup and hold slack of the final layout at one corner, from the environment:
# LIBERTY_FILE, ODB_FILE, SDC_FILE and SPEF_FILE.

read_liberty $::env(LIBERTY_FILE)
read_db $::env(ODB_FILE)
read_sdc $::env(SDC_FILE)
read_spef $::env(SPEF_FILE)

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
