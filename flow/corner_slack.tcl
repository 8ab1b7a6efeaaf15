# Worst slack by corner, appended to the final report
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
puts $report "\n=========================================================================="
puts $report "finish worst slack by corner"
puts $report "--------------------------------------------------------------------------"
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f hold %.4f" $corner \
    [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
close $report
