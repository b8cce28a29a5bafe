# noniq_ctrl slack and power at one corner

set ::clock_tree_built 1

# Load the routed design with one Liberty, so that no figure mixes corners
read_liberty $::env(NONIQ_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(NONIQ_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

puts [format "setup_slack_ns %.4f" [worst_slack -max]]
puts [format "hold_slack_ns %.4f" [worst_slack -min]]
report_power
