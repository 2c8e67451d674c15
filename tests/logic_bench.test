# ------------------------------------------------------------------------------
# logic_bench.test  the logic bench's counts, inputs and die file
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
testConstraint iverilog [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic_bench.tcl]
source [file join $root tcl logic_die.tcl]

set cases [file join $root tests cases]
set work  [file join $root build tests logic_bench]
file mkdir $work

# ---- Helpers ----

# The end of a clean run of logic_tb
set known "point 0 set 0: 256 responses, 0 from a 4/3 or 3/4 split
point 1 set 0: 256 responses, 37 from a 4/3 or 3/4 split
responses = 767
splits = 79
checks = 2638
failures = 0
"

# The known log with two failures
set failing "point 0 set 0: 256 responses, 0 from a 4/3 or 3/4 split
FAIL at 3816600 ns: response 8: challenge 040000250820000a at point 1 set 0: RESP 0, model majority 1 (4 of 7 votes high)
FAIL at 4335000 ns: response 44: challenge 0802080400820420 at point 1 set 0: RESP 0, model majority 1 (4 of 7 votes high)
responses = 767
splits = 79
checks = 2638
failures = 2
"

proc edited {text pattern substitution} {
    if {![regsub -line -- $pattern $text $substitution text]} { error "edited: no match for $pattern" }
    return $text
}

proc write_file {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---- Known answers ----

test known-1 {a clean run} -body {
    logic_bench::parse $known
} -result {checks 2638 failures 0 splits 79}

test known-2 {failures passed through} -body {
    dict get [logic_bench::parse $failing] failures
} -result 2

test known-3 {checks exactly at the default floor} -body {
    dict get [logic_bench::parse [edited $known {^checks = 2638$} "checks = $logic_bench::min_checks"]] checks
} -result 1486

test known-4 {no splits line, as after the watchdog} -body {
    dict get [logic_bench::parse [edited $known {^splits = 79$} {}]] splits
} -result {}

# ---- Missing and garbled lines ----

test fail-1 {no failures line} -body {
    logic_bench::parse [edited $known {^failures = 0$} {}]
} -returnCodes error -match glob -result {*last line is not*checks = 2638*}

test fail-2 {no checks line} -body {
    logic_bench::parse [edited $known {^checks = 2638$} {}]
} -returnCodes error -match glob -result {*not "checks = M": 'splits = 79'*}

test fail-3 {a garbled failures count} -body {
    logic_bench::parse [edited $known {^failures = 0$} {failures = 0x}]
} -returnCodes error -match glob -result {*last line is not*}

test fail-4 {a negative failures count} -body {
    logic_bench::parse [edited $known {^failures = 0$} {failures = -1}]
} -returnCodes error -match glob -result {*last line is not*}

test fail-5 {a garbled checks line} -body {
    logic_bench::parse [edited $known {^checks = 2638$} {checks: 2638}]
} -returnCodes error -match glob -result {*not "checks = M"*}

test fail-6 {a line after the failures} -body {
    logic_bench::parse "${known}FATAL: something\n"
} -returnCodes error -match glob -result {*last line is not*FATAL*}

test fail-7 {failures not matched by FAIL lines} -body {
    logic_bench::parse [edited $failing {^failures = 2$} {failures = 3}]
} -returnCodes error -match glob -result {*3 failures counted, 2 FAIL lines*}

test fail-8 {checks under the default floor} -body {
    logic_bench::parse [edited $known {^checks = 2638$} "checks = [expr {$logic_bench::min_checks - 1}]"]
} -returnCodes error -match glob -result {*1485 checks, fewer than 1486*}

test fail-9 {an empty log} -body {
    logic_bench::parse ""
} -returnCodes error -match glob -result {*did not finish*}

test fail-10 {the counts printed twice} -body {
    logic_bench::parse "checks = 2638\nfailures = 0\n$known"
} -returnCodes error -match glob -result {*a second count line*}

# ---- The bench's own failures and inputs ----

test run-1 {the watchdog ends a run as one failure} -constraints {iverilog} -body {
    set log [logic_bench::simulate [file join $work watchdog] [file join $cases logic_die.txt] \
        [file join $cases challenges.txt] {-Plogic_tb.WATCHDOG=2000}]
    set result [logic_bench::parse $log 0]
    list [dict get $result failures] [llength [regexp -all -inline -line {^FAIL .*watchdog.*$} $log]]
} -result {1 1}

test run-2 {the watchdog's run is under the floor} -constraints {iverilog} -body {
    logic_bench::parse [read_file [file join $work watchdog logic_tb.log]]
} -returnCodes error -match glob -result {*fewer than 1486*}

test run-3 {a die file that is not there} -constraints {iverilog} -body {
    logic_bench::simulate [file join $work no_die] [file join $cases no_such_die.txt] \
        [file join $cases challenges.txt]
} -returnCodes error -match glob -result {*vvp failed*cannot open*no_such_die.txt*}

test run-4 {a die file with a cell missing} -constraints {iverilog} -body {
    set text [edited [read_file [file join $cases logic_die.txt]] {^cell 1 1 63 .*$} {}]
    logic_bench::simulate [file join $work short_die] [write_file short_die.txt $text] \
        [file join $cases challenges.txt]
} -returnCodes error -match glob -result {*vvp failed*point 1 set 1: 63 of 64 cells*}

test run-4a {a die file without the partner at the noisy point, where the bench asks for it} -constraints {iverilog} -body {
    set text [read_file [file join $cases logic_die.txt]]
    regsub -all -line {^cell 1 1 .*$} $text {} text
    logic_bench::simulate [file join $work no_partner] [write_file no_partner_die.txt $text] \
        [file join $cases challenges.txt]
} -returnCodes error -match glob -result {*vvp failed*gives no set 1 at point 1*}

test run-4b {a die file without the die's own cells at a point} -constraints {iverilog} -body {
    set text [read_file [file join $cases logic_die.txt]]
    regsub -all -line {^cell 1 0 .*$} $text {} text
    logic_bench::simulate [file join $work no_die_cells] [write_file no_die_cells.txt $text] \
        [file join $cases challenges.txt]
} -returnCodes error -match glob -result {*vvp failed*point 1 set 0: 0 of 64 cells*}

test run-5 {a garbled challenge} -constraints {iverilog} -body {
    set text [edited [read_file [file join $cases challenges.txt]] {^0068000100184010$} {00680001001840zz}]
    logic_bench::simulate [file join $work garbled] [file join $cases logic_die.txt] \
        [write_file garbled_challenges.txt $text]
} -returnCodes error -match glob -result {*vvp failed*line 4: not a 16-digit hex word*}

test run-6 {a challenge that does not close four cells a side} -constraints {iverilog} -body {
    set text [edited [read_file [file join $cases challenges.txt]] {^0068000100184010$} {0068000100184011}]
    logic_bench::simulate [file join $work invalid] [file join $cases logic_die.txt] \
        [write_file invalid_challenges.txt $text]
} -returnCodes error -match glob -result {*vvp failed*line 4: 0068000100184011 does not close four cells*}

test run-7 {fewer than 64 challenges} -constraints {iverilog} -body {
    set text [join [lrange [split [read_file [file join $cases challenges.txt]] \n] 0 63] \n]
    logic_bench::simulate [file join $work short_list] [file join $cases logic_die.txt] \
        [write_file short_challenges.txt $text\n]
} -returnCodes error -match glob -result {*vvp failed*63 challenges*at least 64*}

test run-8 {sources that are not there} -constraints {iverilog} -body {
    set saved $logic_bench::root
    set logic_bench::root [file join $root tests cases no_such_tree]
    try {
        logic_bench::simulate [file join $work no_tree] [file join $cases logic_die.txt] \
            [file join $cases challenges.txt]
    } finally {
        set logic_bench::root $saved
    }
} -returnCodes error -match glob -result {*no_such_tree/rtl/burrid_ctrl.sv*}

# ---- Die file ----

test die-1 {the committed die file is the generator's output} -body {
    expr {[logic_die::generate] eq [read_file [file join $cases logic_die.txt]]}
} -result 1

test die-2 {the header, one seed, two points and 256 cells} -body {
    set lines [split [string trim [logic_die::generate]] \n]
    set counts [dict create]
    foreach line $lines { dict incr counts [lindex $line 0] }
    list [lindex $lines 0] [dict get $counts seed] [dict get $counts point] [dict get $counts cell]
} -result {{# generated by tcl/logic_die.tcl (seed 4711); do not edit} 1 2 256}

test die-3 {the noisy point against the quiet one} -body {
    set points {}
    foreach line [split [logic_die::generate] \n] {
        if {[lindex $line 0] eq "point"} { lappend points [lrange $line 5 7] }
    }
    set points
} -result {{0.00013 6e-05 5000} {0.001 0.003 5000}}

cleanupTests
