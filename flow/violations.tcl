# tfb_testreg route violations

read_db $::env(TESTREG_ODB)
set block [ord::get_db_block]

# Check the final layout again with the router's own rules
drt::check_drc -output_file $::env(TESTREG_REPORTS)/drc.rpt -marker_name RECHECK
set category [$block findMarkerCategory RECHECK]
if {$category eq "NULL"} {
  error "the router's check left no markers"
}
set markers [$category getMarkerCount]

# Check antennas
set antennas [check_antennas -report_file $::env(TESTREG_REPORTS)/antennas.rpt]
if {![string is integer -strict $antennas]} {
  error "check_antennas returned $antennas"
}

set figures [open $::env(TESTREG_FIGURES) a]
puts $figures "route_violations = [expr {$markers + $antennas}]"
close $figures
