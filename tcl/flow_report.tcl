# ------------------------------------------------------------------------------
# flow_report.tcl  reads the controller flow's report into its figures
# ------------------------------------------------------------------------------

namespace eval flow_report {
    variable corners {slow fast}
    variable checks  {setup hold}
    variable number  {-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Sections of build/flow/flow.rpt (flow/report.tcl) into a dict: setup.CORNER and
# hold.CORNER, each the worst over its path groups in ns, and drc and antenna, the
# two counts of the route section. A missing, repeated, empty or unknown section, a
# missing end, or any line not understood is an error.
proc flow_report::read {path} {
    variable corners
    variable checks
    variable number
    if {![file exists $path]} { error "flow_report: $path is missing: run make flow" }
    set channel [open $path r]
    set lines [split [::read $channel] "\n"]
    close $channel

    set known {route}
    foreach check $checks {
        foreach corner $corners { lappend known "$check $corner" }
    }

    set result  [dict create]
    set seen    {}
    set section ""
    set ended   0
    set row     0
    foreach line $lines {
        incr row
        set line [string trimright $line]
        if {$line eq ""} { continue }
        if {$ended} { error "flow_report: $path: text after the end, line $row" }

        # Section titles
        if {[regexp {^==== (.*)$} $line -> title]} {
            if {$section ne "" && ![filled $result $section]} {
                error "flow_report: $path: section '$section' is incomplete"
            }
            if {$title eq "end"} {
                set ended 1
                continue
            }
            if {$title ni $known} { error "flow_report: $path: unknown section '$title', line $row" }
            if {$title in $seen} { error "flow_report: $path: section '$title' repeated" }
            lappend seen $title
            set section $title
            continue
        }
        if {$section eq ""} { error "flow_report: $path: line $row outside a section: '$line'" }

        # Route counts, in this order
        if {$section eq "route"} {
            if {![dict exists $result drc] && [regexp {^drc markers ([0-9]+)$} $line -> count]} {
                dict set result drc [scan $count %d]
            } elseif {[dict exists $result drc] && ![dict exists $result antenna]
                    && [regexp {^antenna nets ([0-9]+)$} $line -> count]} {
                dict set result antenna [scan $count %d]
            } else {
                error "flow_report: $path: not a route count, line $row: '$line'"
            }
            continue
        }

        # Slack tables
        if {[regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} { continue }
        if {![regexp "^(\\S+)\\s+($number)\$" $line -> group slack]} {
            error "flow_report: $path: not a path group's slack, line $row: '$line'"
        }
        set key [string map {" " .} $section]
        if {![dict exists $result $key] || $slack < [dict get $result $key]} {
            dict set result $key [expr {double($slack)}]
        }
    }

    if {!$ended} { error "flow_report: $path: no end line (the flow's report step did not finish)" }
    foreach title $known {
        if {$title ni $seen} { error "flow_report: $path: no section '$title'" }
    }
    return $result
}

# Whether a section has all its figures in result.
proc flow_report::filled {result section} {
    if {$section eq "route"} {
        return [expr {[dict exists $result drc] && [dict exists $result antenna]}]
    }
    return [dict exists $result [string map {" " .} $section]]
}

# The bench's figures from a read report: the worst setup and hold slack over the
# corners, and the detailed router's violations plus the antenna check's.
proc flow_report::figures {result} {
    variable corners
    variable checks
    set figures [dict create]
    foreach check $checks {
        set worst ""
        foreach corner $corners {
            set slack [dict get $result $check.$corner]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
        dict set figures ${check}_slack_ns $worst
    }
    dict set figures route_violations [expr {[dict get $result drc] + [dict get $result antenna]}]
    return $figures
}
