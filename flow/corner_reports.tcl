# worst path of each group at each corner, after the final extraction
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report $::env(REPORTS_DIR)/6_${check}_${corner}.rpt

    # report_units takes no redirection of its own
    sta::redirect_file_begin $report
    report_units
    sta::redirect_file_end

    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded >> $report
  }
}
