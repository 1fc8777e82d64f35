# ------------------------------------------------------------------------------
# figures.tcl    Slack and rule counts of the routed sequencer
# ------------------------------------------------------------------------------

# Design at both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db  $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Slack
set lines {}
foreach corner $::env(CORNERS) {
    lappend lines [format "setup_%s %.4f" $corner [sta::worst_slack -corner $corner -max]]
    lappend lines [format "hold_%s %.4f"  $corner [sta::worst_slack -corner $corner -min]]
}

# Rule counts
set drc [[ord::get_db_block] findMarkerCategory DRC]
if { $drc == "NULL" } {
    error "the routed design holds no DRC markers from the detailed router"
}
lappend lines "route_drc [$drc getMarkerCount]"
lappend lines "antenna [check_antennas -report_file $::env(REPORTS_DIR)/figures_antennas.log]"
# The type check must run ahead of the fanout count, which otherwise crashes
# this OpenSTA.
report_check_types -max_slew -max_capacitance -max_fanout -violators
lappend lines "max_slew [sta::max_slew_violation_count]"
lappend lines "max_capacitance [sta::max_capacitance_violation_count]"
lappend lines "max_fanout [sta::max_fanout_violation_count]"

# Report, written whole so that a failed step leaves none
set path $::env(REPORTS_DIR)/figures.txt
set stream [open $path.part w]
puts $stream [join $lines "\n"]
close $stream
file rename -force $path.part $path
