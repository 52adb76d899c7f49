# Worst endpoints of each corner alone, on the extracted parasitics of the final report
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $filename a]
    puts $report "\n=========================================================================="
    puts $report "corner $corner $check"
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -corner $corner -path_delay $delay -format end -digits 3 \
      -group_path_count 10 -endpoint_path_count 1 >> $filename
  }
}
