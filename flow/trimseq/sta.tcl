# worst slack of the routed block at one corner, with the project's 5 % derate
# env: FLOW_ODB, FLOW_SPEF, FLOW_SDC, FLOW_LIB, FLOW_CHECK (setup or hold)
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {$::env(FLOW_CHECK) eq "setup"} {
  set slack [sta::worst_slack_cmd max]
} else {
  set slack [sta::worst_slack_cmd min]
}
puts "worst_slack_ns = $slack"
