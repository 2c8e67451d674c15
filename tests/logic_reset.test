# ------------------------------------------------------------------------------
# logic_reset.test  the reset test's parser and unknown-bit count
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
testConstraint iverilog [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic_reset.tcl]

# The planted case holds x on sel[63] twice, on sel[0] twice and z on busy once.
set known_phases {asserted 1 held 2 idle 2 evaluation 2}
set channel [open [file join $root tests cases reset_known.log] r]
set known [read $channel]
close $channel

# ---- Helpers ----

# The planted log with one edit: regsub's expression and substitution.
proc edited {pattern substitution} {
    set text $::known
    if {![regsub -line -- $pattern $text $substitution text]} { error "edited: no match for $pattern" }
    return $text
}

proc unknown_of {log} {
    logic_reset::unknown [logic_reset::parse $log $::known_phases]
}

# ---- Known answer ----

test known-1 {the planted bits, each counted once} -body {
    unknown_of $known
} -result {{sel[63]} {sel[0]} busy}

test known-2 {a log with no unknown bit} -body {
    unknown_of [string map {x 0 X 0 z 0} $known]
} -result {}

test known-3 {the port order of the bit names} -body {
    set names $logic_reset::outputs
    list [llength $names] [lindex $names 0] [lindex $names 63] [lrange $names 64 end]
} -result {69 {sel[63]} {sel[0]} {cmp_clk resp valid err busy}}

test known-4 {the controller ahead of reset: every output unknown} -constraints {iverilog} -body {
    set dir [file join $root build tests logic_reset]
    set log [logic_reset::simulate $dir +before]
    llength [logic_reset::unknown [logic_reset::parse $log [linsert $logic_reset::phases 0 before 1]]]
} -result 69

# ---- Garbled logs ----

test fail-1 {no END line} -body {
    unknown_of [edited {^END samples=7$} {}]
} -returnCodes error -match glob -result {*no END line*}

test fail-2 {END counts other samples} -body {
    unknown_of [edited {^END samples=7$} {END samples=8}]
} -returnCodes error -match glob -result {*END counts 8*}

test fail-3 {a short bit vector} -body {
    unknown_of [edited {^(SAMPLE held 111000 )0} {\1}]
} -returnCodes error -match glob -result {*68 output bits*}

test fail-4 {a bit that is neither 0, 1, x nor z} -body {
    unknown_of [edited {^(SAMPLE held 111000 )0} {\1?}]
} -returnCodes error -match glob -result {*not a sample line*}

test fail-5 {a phase with a reading missing} -body {
    unknown_of [edited {^SAMPLE held 211000 .*$} {}]
} -returnCodes error -match glob -result {*END counts 7 samples, 6*}

test fail-6 {a phase missing, the count kept} -body {
    set log [edited {^SAMPLE asserted} {SAMPLE held}]
    unknown_of $log
} -returnCodes error -match glob -result {*phases*}

test fail-7 {a stray line} -body {
    unknown_of "VCD warning: something\n$known"
} -returnCodes error -match glob -result {*not a sample line*}

test fail-8 {a sample after END} -body {
    unknown_of "$known\nSAMPLE idle 711000 [string repeat 0 69]\n"
} -returnCodes error -match glob -result {*after END*}

test fail-9 {an empty log} -body {
    unknown_of ""
} -returnCodes error -match glob -result {*no END line*}

test fail-10 {sources that are not there} -constraints {iverilog} -body {
    set dir [file join $root build tests logic_reset_missing]
    set saved $logic_reset::root
    set logic_reset::root [file join $root tests cases no_such_tree]
    try {
        logic_reset::simulate $dir
    } finally {
        set logic_reset::root $saved
    }
} -returnCodes error -match glob -result {*no_such_tree/rtl/burrid_ctrl.sv*}

cleanupTests
