# Worst slack at one corner

# Load the routed design with one corner's Liberty
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)

# Extract the routed parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RCX_RULES)

# Report
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
