# ------------------------------------------------------------------------------
# flow_bench.tcl  the controller flow's slack and violations
# ------------------------------------------------------------------------------
# Reads the report that make flow leaves in build/flow. Signoff builds nothing, so
# make all runs the flow before any signoff run.

set root [pwd]
source [file join $root tcl flow_report.tcl]

set report [file join $root build flow flow.rpt]
if {![file exists $report]} { error "flow_bench: $report is missing: run make flow" }

# Stale report
# A report older than the controller or the flow's sources is refused, so that an
# edit without a new flow run cannot pass on old figures.
set sources [concat [list [file join $root rtl burrid_ctrl.sv]] \
    [glob -directory [file join $root flow] *.mk *.inc *.sdc *.tcl]]
foreach source $sources {
    if {[file mtime $source] > [file mtime $report]} {
        error "flow_bench: $report is older than $source: run make flow"
    }
}

set figures [flow_report::figures [flow_report::read $report]]
foreach name {setup_slack_ns hold_slack_ns route_violations} {
    puts "$name = [dict get $figures $name]"
}
