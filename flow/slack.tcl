# Worst setup and hold slack of the routed sequencer at one corner
foreach name {FLOW_LIBS FLOW_RESULTS FLOW_SDC FLOW_SLACK} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation

# An unclocked port or unconstrained endpoint would drop out of the slack unseen
if { ![check_setup -verbose] } {
  error "check_setup found unconstrained paths"
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]

# With no timed path OpenSTA reports a slack of about 1e30
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e3 } {
    error "no timed path: slack $slack"
  }
}

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

set out [open $::env(FLOW_SLACK) w]
puts $out [format "setup_slack_ns = %.4f" $setup]
puts $out [format "hold_slack_ns = %.4f" $hold]
close $out
