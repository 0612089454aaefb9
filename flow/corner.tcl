# one corner in a session of its own: the routed database, the flow's extracted parasitics and the constraints with the tree built.
# The database, not 6_final.v, because that netlist leaves out the antenna diodes that the parasitics name
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)

puts "liberty [file tail $::env(CORNER_LIBERTY)]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
# the logic's power at the constraints' clock rates and the tool's default activity, for the datasheet; no row reads it
report_power -digits 4
write_sdc -no_timestamp $::env(CORNER_SDC)
