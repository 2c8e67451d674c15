# ------------------------------------------------------------------------------
# flow_report.test  the flow report's reader and the worst over corners
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl flow_report.tcl]

set known [file join $root tests cases flow_known.rpt]

# ---- Helpers ----

# The known report's text.
proc known_text {} {
    set channel [open $::known r]
    set text [read $channel]
    close $channel
    return $text
}

# A report with one clk group a section and no asynchronous group.
proc report_text {setup_slow hold_slow setup_fast hold_fast {drc 0} {antenna 0}} {
    set text ""
    foreach {title slack} [list "setup slow" $setup_slow "hold slow" $hold_slow \
            "setup fast" $setup_fast "hold fast" $hold_fast] {
        append text "==== $title\nGroup                                    Slack\n"
        append text "----------------------------------------------\n"
        append text [format "%-38s %8s\n\n" clk $slack]
    }
    append text "==== route\ndrc markers $drc\nantenna nets $antenna\n==== end\n"
    return $text
}

# text into a temporary file, read and reduced to the bench's figures.
proc figures_of {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    try {
        return [flow_report::figures [flow_report::read $path]]
    } finally {
        file delete $path
    }
}

# The known report with one edit: regsub's expression and substitution.
proc edited {pattern substitution} {
    set text [known_text]
    if {![regsub -line -- $pattern $text $substitution text]} { error "edited: no match for $pattern" }
    return $text
}

# ---- Known answer ----

test known-1 {the known report's sections, the worst group of each} -body {
    set result [flow_report::read $known]
    list [dict get $result setup.slow] [dict get $result setup.fast] \
        [dict get $result hold.slow] [dict get $result hold.fast] \
        [dict get $result drc] [dict get $result antenna]
} -result {-1.25 77.2384 0.3482 0.1117 3 2}

test known-2 {the known report's figures: a negative setup slack stays negative} -body {
    set figures [flow_report::figures [flow_report::read $known]]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
        [dict get $figures route_violations]
} -result {-1.25 0.1117 5}

test known-3 {the figures as the bench prints them} -body {
    set figures [flow_report::figures [flow_report::read $known]]
    expr {[dict get $figures setup_slack_ns] == -1.25 && [dict get $figures hold_slack_ns] == 0.1117}
} -result 1

# ---- Worst over corners ----

test worst-1 {setup worse at the slow corner} -body {
    dict get [figures_of [report_text 40.5 0.3 50.5 0.3]] setup_slack_ns
} -result 40.5

test worst-2 {setup worse at the fast corner} -body {
    dict get [figures_of [report_text 50.5 0.3 40.5 0.3]] setup_slack_ns
} -result 40.5

test worst-3 {hold worse at the slow corner} -body {
    dict get [figures_of [report_text 70.0 0.12 70.0 0.25]] hold_slack_ns
} -result 0.12

test worst-4 {hold worse at the fast corner} -body {
    dict get [figures_of [report_text 70.0 0.25 70.0 0.12]] hold_slack_ns
} -result 0.12

test worst-5 {a negative hold slack beats a positive one} -body {
    dict get [figures_of [report_text 70.0 0.30 70.0 -0.05]] hold_slack_ns
} -result -0.05

test worst-6 {the worse group within a corner, either order} -body {
    set first  [figures_of [edited {^clk +0\.1117$} {clk  0.2000}]]
    set second [figures_of [edited {^asynchronous +0\.1376$} {asynchronous  0.0500}]]
    list [dict get $first hold_slack_ns] [dict get $second hold_slack_ns]
} -result {0.1376 0.05}

test worst-7 {router and antenna counts add up} -body {
    dict get [figures_of [report_text 70.0 0.3 70.0 0.3 4 0]] route_violations
} -result 4

test worst-8 {a slack in exponent form} -body {
    dict get [figures_of [report_text 5.0e-01 0.3 70.0 0.3]] setup_slack_ns
} -result 0.5

# ---- Missing or garbled reports ----

test fail-1 {a missing report} -body {
    flow_report::read [file join $root tests cases no_such_flow.rpt]
} -returnCodes error -match glob -result {*is missing*}

test fail-2 {an empty report} -body {
    figures_of ""
} -returnCodes error -match glob -result {*no end line*}

test fail-3 {a corner's section repeated} -body {
    figures_of [edited {^==== hold fast$} {==== setup fast}]
} -returnCodes error -match glob -result {*repeated*}

test fail-4 {a section left out} -body {
    set text [known_text]
    regsub {==== hold fast\n[^=]*} $text {} text
    figures_of $text
} -returnCodes error -match glob -result {*no section 'hold fast'*}

test fail-5 {a report cut short} -body {
    figures_of [edited {^==== end$} {}]
} -returnCodes error -match glob -result {*no end line*}

test fail-6 {a garbled slack} -body {
    figures_of [edited {^clk +77\.2384$} {clk  77.23x4}]
} -returnCodes error -match glob -result {*not a path group's slack*}

test fail-7 {no paths in a section} -body {
    figures_of [edited {^clk +0\.1117$} {No paths found.}]
} -returnCodes error -match glob -result {*not a path group's slack*}

test fail-8 {a section with a header and no group} -body {
    set text [known_text]
    regsub {(==== setup fast\nGroup +Slack\n-+\n)[^=]*} $text {\1} text
    figures_of $text
} -returnCodes error -match glob -result {*'setup fast' is incomplete*}

test fail-9 {an unbounded slack} -body {
    figures_of [edited {^clk +0\.3482$} {clk  INF}]
} -returnCodes error -match glob -result {*not a path group's slack*}

test fail-10 {an unknown section} -body {
    figures_of [edited {^==== hold slow$} {==== hold typical}]
} -returnCodes error -match glob -result {*unknown section*}

test fail-11 {a route section without the antenna count} -body {
    figures_of [edited {^antenna nets 2$} {}]
} -returnCodes error -match glob -result {*'route' is incomplete*}

test fail-12 {a garbled route count} -body {
    figures_of [edited {^drc markers 3$} {drc markers three}]
} -returnCodes error -match glob -result {*not a route count*}

test fail-13 {text after the end} -body {
    figures_of "[known_text]clk 5.0\n"
} -returnCodes error -match glob -result {*after the end*}

test fail-14 {a line ahead of every section} -body {
    figures_of "worst slack max 73.3\n[known_text]"
} -returnCodes error -match glob -result {*outside a section*}

cleanupTests
