# Routed timing at the slow and fast corners

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# time against the committed constraints on the built tree and the extracted wires
set ::clock_tree_built 1
read_sdc $::env(DQ_CTRL_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# print the worst slack of each check at each corner, in ps
foreach corner {slow fast} {
  foreach {check mode} {setup max hold min} {
    set slack [sta::worst_slack -$mode -corner $corner]
    puts [format "flow_slack %s %s %.3f" $check $corner $slack]
  }
}

# print the paths behind the two figures
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 1
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 1
