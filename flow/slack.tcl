# Worst slack of the finished block at each corner, for flow/run.sh

# We set the derate again, although the SDC carries it, so that no rewrite of
# the SDC between stages can drop it from the figures.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set out [open $::env(REPORTS_DIR)/sequencer_slack.txt w]
foreach corner $::env(CORNERS) {
  puts $out [format "%s setup_slack_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts $out [format "%s hold_slack_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}

set die [[ord::get_db_block] getDieArea]
puts $out [format "die_um = %.2f x %.2f" \
  [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
close $out
