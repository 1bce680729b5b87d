# ============================================================================
# corners.tcl  final timing paths at each Liberty corner
# ============================================================================

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/6_${check}_${corner}.rpt
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 4 > $report
  }
}
