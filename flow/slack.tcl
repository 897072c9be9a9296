# ---------------------------------------------------------------------------
# slack.tcl  worst slack of the routed decoder at one corner
# ---------------------------------------------------------------------------

# One Liberty a session, so that no corner's delays reach another.
read_liberty $::env(SLACK_LIBERTY)
read_db      $::env(SLACK_ODB)
read_sdc     $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(SLACK_SPEF)

# ---- constraint checks ----------------------------------------------------
if {![check_setup -verbose -unconstrained_endpoints -no_clock -loops \
        -generated_clocks -multiple_clock]} {
  puts "slack: constraint check failed"
  exit 1
}
puts "registers [llength [all_registers]]"

# ---- reports --------------------------------------------------------------
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "setup_slack %.4f" [worst_slack -max]]
puts [format "hold_slack %.4f" [worst_slack -min]]
