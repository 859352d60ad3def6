# Worst setup and hold path at each corner, after extraction in the final session
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/6_final_${check}_${corner}.rpt
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded > $report
  }
}
