# worst setup and hold slack at each corner, with the extracted parasitics of the final report
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report [format "corner %s setup %.4f hold %.4f" $corner \
        [worst_slack -max -corner $corner] [worst_slack -min -corner $corner]]
}
close $report
