# Worst slack at each corner of the final database

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# Time the routed wires as the flow extracted them
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Report setup and hold at each corner on its own
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/slack_${corner}_${check}.rpt
    report_checks -scenes $corner -path_delay $delay -format full_clock -digits 4 > $report
    puts "wrote $report"
  }
}
