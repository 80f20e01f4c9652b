# Post-route timing of the routed design at one corner, with its own extraction
foreach name {TIMING_CORNER TIMING_LIBS TIMING_ODB TIMING_SDC TIMING_OUT RCX_RULES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "timing.tcl: $name is not set"
  }
}
set corner $::env(TIMING_CORNER)
set out $::env(TIMING_OUT)

foreach lib $::env(TIMING_LIBS) {
  read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# extraction
# The platform has one nominal RCX model, so we scale it to a max RC corner at slow and a min RC
# corner at fast, 10% either way.
set rc_factor [dict get {slow 1.10 fast 0.90} $corner]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
adjust_rc -res_factor $rc_factor -cc_factor $rc_factor -gndc_factor $rc_factor
write_spef $out/$corner.spef
read_spef $out/$corner.spef

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# reports
check_setup -verbose > $out/${corner}_check_setup.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $out/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 > $out/${corner}_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/${corner}_electrical.rpt

set summary [open $out/${corner}_slack.rpt w]
puts $summary "corner $corner"
puts $summary "setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts $summary "hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts $summary "endpoints [sta::endpoint_count]"
close $summary

# Gray crossings
# We look up the first synchronizer stages by name rather than through the SDC, so an SDC that
# lost a bound shows up as an unconstrained or clock-timed endpoint here.
set gray_sync [get_pins -quiet {*_counter.synchronizer.meta*/D}]
set gray_names {}
set crossing [open $out/${corner}_crossing.rpt w]
puts $crossing "corner $corner"
foreach pin $gray_sync {
  set name [get_full_name $pin]
  lappend gray_names $name
  set ends [find_timing_paths -to $pin -path_delay max -unconstrained -group_path_count 1 \
    -endpoint_path_count 1]
  if {[llength $ends] == 0} {
    puts $crossing "crossing - - none - - $name"
    continue
  }
  set end [lindex $ends 0]
  set clock [get_property $end startpoint_clock]
  if {$clock eq "NULL" || $clock eq ""} {
    set clock_name -
    set period -
  } else {
    set clock_name [get_name $clock]
    set period [format %.4f [get_property $clock period]]
  }
  if {[$end is_unconstrained]} {
    set check unconstrained
  } elseif {[$end is_path_delay]} {
    set check max_delay
  } elseif {[$end is_check]} {
    set check setup
  } else {
    set check other
  }
  if {$check eq "unconstrained"} {
    set bound -
    set slack -
  } else {
    # data_required_time is the bound less the capture flop's setup time
    set bound [sta::format_time [expr {[$end data_required_time] + [$end margin]}] 4]
    set slack [format %.4f [get_property $end slack]]
  }
  puts $crossing "crossing $clock_name $period $check $bound $slack $name"
}

# Any other path between two of the clocks is timed against an unrelated edge, so we count them.
set others 0
foreach from {clk_dig fb fb_monitor} {
  foreach to {clk_dig fb fb_monitor} {
    if {$from eq $to} {
      continue
    }
    foreach delay {max min} {
      foreach end [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
                     -path_delay $delay -group_path_count 100000 -endpoint_path_count 1] {
        set name [get_full_name [get_property $end endpoint]]
        if {$delay eq "max" && [lsearch -exact $gray_names $name] >= 0} {
          continue
        }
        incr others
      }
    }
  }
}
puts $crossing "other_crossings $others"
close $crossing
