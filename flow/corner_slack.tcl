# Worst slack of each corner

# Write setup and hold slack at every corner, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts $report [format "%s setup %.4f" $corner $setup]
    puts $report [format "%s hold %.4f" $corner $hold]
}
close $report
