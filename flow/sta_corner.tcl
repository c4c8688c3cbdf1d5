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

# Strobe gates: OpenSTA infers no gating check where the gated clock leaves
# through a port, so each enable is checked against the clock at its gate.
# It must change after the falling edge and settle before the next rising one.
proc strobe_gate {port} {
  set driver [get_pins -of_objects [get_nets $port] -filter "direction == output"]
  while {1} {
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    if {[llength $inputs] == 2} { return $inputs }
    if {[llength $inputs] != 1} { error "$port: no two-input gate behind the port" }
    set driver [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction == output"]
  }
}
set period [get_property [get_clocks clk] period]
foreach port {clk1 clk2} {
  set clock_pin ""
  set enable_pin ""
  foreach pin [strobe_gate $port] {
    if {[sta::is_clock $pin]} { set clock_pin $pin } else { set enable_pin $pin }
  }
  if {$clock_pin eq "" || $enable_pin eq ""} { error "$port: the gate has no clock and enable pair" }
  set latest [expr {max([get_property $enable_pin arrival_max_rise], [get_property $enable_pin arrival_max_fall])}]
  set earliest [expr {min([get_property $enable_pin arrival_min_rise], [get_property $enable_pin arrival_min_fall])}]
  set setup [expr {$period + [get_property $clock_pin arrival_min_rise] - $latest}]
  set hold [expr {$earliest - [get_property $clock_pin arrival_max_fall]}]
  puts $out [format "strobe gate %s setup %.4f hold %.4f" $port $setup $hold]
}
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
puts "$corner: [join [lrange [split [read [open $rpt]] \n] 1 4] {, }]"
