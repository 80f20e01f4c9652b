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
