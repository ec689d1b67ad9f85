# ----------------------------------------------------------------------------
# timing.tcl : one corner's timing of the routed lane or top
# ----------------------------------------------------------------------------
# Only this corner's Liberty is read, with the lane's abstract of the same
# corner for the top, so no latency mixes corners.

set corner  $::env(TIMING_CORNER)
set design  $::env(TIMING_DESIGN)
set results $::env(TIMING_RESULTS)

# ----------------------------------------------------------------------------
# Design and views
# ----------------------------------------------------------------------------

set kit_libs [dict get {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES} $corner]
foreach lib $::env($kit_libs) {
    read_liberty $lib
}
if {$design ne "lane"} {
    read_liberty $::env(LANE_RESULTS)/lane_$corner.lib
}

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

sta::redirect_file_begin $::env(TIMING_REPORT)
puts "design $design"
puts "corner $corner"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_tns -digits 2
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 2
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 2
report_check_types -max_slew -max_capacitance -violators -digits 2
sta::redirect_file_end
