# ============================================================================
# corners.tcl  final timing paths at each Liberty corner
# ============================================================================

# ----------------------------------------------------------------------------
# Worst paths
# ----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/6_${check}_${corner}.rpt
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 4 > $report
  }
}

# ----------------------------------------------------------------------------
# Input pins
# ----------------------------------------------------------------------------

# The datasheet's setup and hold times at the pins come from these paths.
set input_groups {
  A    {A[*]}
  D    {D[*]}
  WEN  WEN
  CSN  CSN
  SPD  SPD
}

foreach corner $::env(CORNERS) {
  foreach {group ports} $input_groups {
    foreach {check delay} {setup max hold min} {
      set report $::env(REPORTS_DIR)/6_${check}_${corner}_${group}.rpt
      report_checks -from [get_ports $ports] -corner $corner -path_delay $delay \
        -group_path_count 1 -format full_clock_expanded -digits 4 > $report
    }
  }
}
