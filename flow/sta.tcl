# ---------------------------------------------------------------------------
# sta.tcl  Slack of the routed logic at one Liberty corner
# ---------------------------------------------------------------------------

# One corner a session, so that no latency mixes corners
read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(STA_SPEF)

report_checks -path_delay max -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -digits 3 -fields {slew cap fanout}

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
