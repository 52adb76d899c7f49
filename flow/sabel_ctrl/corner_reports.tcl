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

# Power at the converter's activity. The host's inputs hold still while the converter runs,
# and the comparator's bit changes at most once a cycle, which it does at mid-scale.
set filename $::env(REPORTS_DIR)/6_finish_power.rpt
close [open $filename w]
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports comp_bit] -activity 1
foreach corner $::env(CORNERS) {
  set report [open $filename a]
  puts $report "\n=========================================================================="
  puts $report "corner $corner power"
  puts $report "--------------------------------------------------------------------------"
  close $report
  report_power -corner $corner -digits 4 >> $filename
}
