# ------------------------------------------------------------------------------
# report.tcl  routed controller's slack per corner and its violations
# ------------------------------------------------------------------------------
# openroad -no_init -exit flow/report.tcl, from the project's root, after the flow.
# Writes build/flow/flow.rpt, which tcl/flow_bench.tcl reads, and the worst paths
# in build/flow/paths.rpt.

set work   build/flow
set run    $work/results/ihp-sg13g2/burrid_ctrl/base
set libs   $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set report $work/flow.rpt
set paths  $work/paths.rpt
file delete -force $report $paths

proc section {report title} {
    set channel [open $report a]
    puts $channel "==== $title"
    close $channel
}

foreach input [list $run/6_final.odb $run/6_final.spef] {
    if {![file exists $input]} { error "report: $input is missing: run make flow" }
}

# Design, corners and constraints
read_db $run/6_final.odb
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $run/6_final.spef

# Slack
# Setup takes in recovery and hold takes in removal, one table of path groups each.
close [open $report w]
foreach corner {slow fast} {
    section $report "setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
    section $report "hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $paths
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $paths
}

# Violations
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    error "report: the routed design holds no detailed-route DRC markers"
}
set markers  [$category getMarkerCount]
set antennas [check_antennas]
section $report "route"
set channel [open $report a]
puts $channel "drc markers $markers"
puts $channel "antenna nets $antennas"
close $channel
section $report "end"
