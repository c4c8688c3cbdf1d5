# Timing of the routed block at one corner

# With both corners in one session a forwarded strobe's latency mixes them,
# so each corner is timed alone, as sign-off does.
set corner $::env(STA_CORNER)
set results $::env(RESULTS_DIR)
read_db $results/6_final.odb
foreach lib $::env(STA_LIB_FILES) { read_liberty $lib }
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(SKORVI_SDC)
# Loads set in the SDC count only once the parasitics are read again
read_spef $results/6_final.spef

set rpt $::env(REPORTS_DIR)/7_sta_$corner.rpt
set out [open $rpt w]
puts $out "corner $corner"
puts $out "worst setup slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $out "worst hold slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $out

# Worst paths of each group, setup then hold
foreach side {max min} {
  report_checks -path_delay $side -group_path_count 3 -digits 3 \
    -format full_clock_expanded >> $rpt
}
set out [open $rpt a]
puts $out "check_setup"
close $out
sta::redirect_file_append_begin $rpt
check_setup -verbose
sta::redirect_file_end
puts "$corner: [join [lrange [split [read [open $rpt]] \n] 1 2] {, }]"
