# tfb_testreg slack at one corner

set corner $::env(TESTREG_CORNER)
set report_dir $::env(TESTREG_REPORTS)

# Load the routed block with this corner's Liberty alone
read_db $::env(TESTREG_ODB)
read_liberty $::env(TESTREG_LIBERTY)

# Extract at this corner's RC
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TESTREG_RC_RULES)
set spef $report_dir/tfb_testreg_$corner.spef
write_spef $spef
read_spef $spef

# Read the constraints on the built tree
# The SPEF is read again because a load set after it is timed wrongly until then.
set ::clock_tree_built 1
source $::env(TESTREG_SDC)
read_spef $spef

# Keep the paths for review
sta::redirect_file_begin $report_dir/timing_$corner.rpt
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout}
sta::redirect_file_end

# Write the figures
# An unconstrained design reports an infinite slack, so anything beyond a
# microsecond is taken as a failed read.
set figures [open $::env(TESTREG_FIGURES) a]
foreach {check side} {setup max hold min} {
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1000} {
    error "no $check slack at the $corner corner: $slack"
  }
  puts $figures [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
}
close $figures
