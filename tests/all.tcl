# ------------------------------------------------------------------------------
# all.tcl  runs every tests/*.test in its own tclsh
# ------------------------------------------------------------------------------
# usage: tclsh tests/all.tcl ?tcltest options?

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
set passed 0
set failed 0
set broken {}

foreach file $files {
    set name [file tail $file]
    set pipe [open |[list [info nameofexecutable] $file {*}$::argv 2>@1] r]
    set total ""
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> who t p s f] && $who eq $name} {
            set total [list $p $f]
        }
    }
    set rc [catch {close $pipe} msg]
    if {$rc || $total eq ""} {
        puts "$name: could not be run to its end[expr {$rc ? ": $msg" : ""}]"
        lappend broken $name
        incr failed
        if {$total ne ""} {
            incr passed [lindex $total 0]
            incr failed [lindex $total 1]
        }
        continue
    }
    incr passed [lindex $total 0]
    incr failed [lindex $total 1]
}
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}
if {[llength $broken]} {
    puts "files that did not run to their end: $broken"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
