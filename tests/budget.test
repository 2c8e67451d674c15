# ------------------------------------------------------------------------------
# budget.test  budget calculation procedures
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl budget.tcl]
set words [challenges::read [file join $root tests cases challenges.txt]]

# Taps 0.1 i (A cells 0-31 at 0.0-3.1, B cells at 3.2-6.3). A cells {0 1 2 7}: mean 0.25;
# B cells {0 1 2 3}: taps 3.2 3.3 3.4 3.5, mean 3.35. dV = 0.25 - 3.35 = -3.10. With the arrays'
# taps swapped, A {0 1 2 7} reads 3.2 3.3 3.4 3.9 (mean 3.45) and B {0 1 2 3} reads 0.0 to 0.3
# (mean 0.15): dV = +3.30.
test budget-1.1 {dv: known answer and sign, both ways} -body {
    set taps {}
    for {set i 0} {$i < 64} {incr i} {lappend taps [expr {0.1 * $i}]}
    list [format %.3f [budget::dv $taps {{0 1 2 7} {0 1 2 3}}]] \
        [format %.3f [budget::dv [concat [lrange $taps 32 63] [lrange $taps 0 31]] {{0 1 2 7} {0 1 2 3}}]] \
        [catch {budget::dv $taps {{0 1 2} {0 1 2 3}}}]
} -result {-3.100 3.300 1}

# Pair 1 mV alone at 1.08 V: the correction -1 mV scales by 0.9, drift +0.1 mV. Latch 1 mV at
# 70 C: 1/0.79 - 1 = 0.26582; at 0 C: 1/1.17 - 1 = -0.14530. Loads 1 mV at 70 C:
# 343.15/300.15 - 1 = 0.14326. At 1.2 V 27 C everything is zero.
test budget-1.3 {majority of 7: four wins, three loses, in any order; bad input fails} -body {
    list [budget::majority {1 1 1 1 0 0 0}] [budget::majority {0 0 0 1 1 1 1}] \
        [budget::majority {1 0 1 0 1 0 0}] [budget::majority {0 1 0 1 0 1 0}] \
        [catch {budget::majority {1 1 0 0}}] [catch {budget::majority {1 2 0}}]
} -result {1 1 0 0 1 1}

test budget-1.4 {hd: known answer; unequal or empty lists fail} -body {
    list [budget::hd {0 1 1 0} {0 0 1 1}] [budget::hd {1 1 1 1} {1 1 1 0}] \
        [catch {budget::hd {0 1} {0 1 1}}] [catch {budget::hd {} {}}]
} -result {0.5 0.25 1 1}

test budget-1.5 {worst: the largest, wherever it stands} -body {
    list [budget::worst {1 5 3}] [budget::worst {5 1 3}] [budget::worst {3 1 5}] \
        [budget::worst {0.02 0.01}] [budget::worst {0.01 0.02}] [catch {budget::worst {}}]
} -result {{5 1} {5 0} {5 2} {0.02 0} {0.02 1} 1}

# inputs of one quiet corner: no noise, no residual, no drift
proc quiet {} {
    return {array_rms_mv 4.95 white_mv 0.0 slow_mv 0.0 residual_mv {0.0}
            drift_mv {{0 0 0 0 0 0 0 0}} dv_drift_mv {0 0 0 0 0 0 0 0}}
}

proc write_inputs {text} {
    set ch [file tempfile path]
    puts $ch $text
    close $ch
    return $path
}

test budget-1.2 {read_inputs: known answer; drift lines stack; bad files fail} -setup {
    set good [write_inputs "corner tt\narray_rms_mv 5.2 # arrays\nwhite_mv 0.1\nslow_mv 0.15
residual_mv 0.2 -0.3\nresidual_mv 0.4\ndrift_mv 1 2 3 4 5 6 7 8\ndrift_mv 8 7 6 5 4 3 2 1
dv_drift_mv 0 0 0 0 0 0 0 0.5"]
    set missing [write_inputs "corner tt\narray_rms_mv 5.2\nwhite_mv 0.1"]
    set garbled [write_inputs "corner tt\narray_rms_mv 5,2"]
    set short [write_inputs "corner tt\ndrift_mv 1 2 3"]
    set orphan [write_inputs "white_mv 0.1\ncorner tt"]
} -body {
    set c [dict get [budget::read_inputs $good] tt]
    list [dict get $c array_rms_mv] [dict get $c residual_mv] [lindex [dict get $c drift_mv] 1 0] \
        [lindex [dict get $c dv_drift_mv] 7] \
        [catch {budget::read_inputs $missing} m1] [string match "*has no slow_mv*" $m1] \
        [catch {budget::read_inputs $garbled}] [catch {budget::read_inputs $short}] \
        [catch {budget::read_inputs $orphan}] [catch {budget::read_inputs $good.none}]
} -cleanup {
    file delete $good $missing $garbled $short $orphan
} -result {5.2 {0.2 -0.3 0.4} 8 0.5 1 1 1 1 1 1}

# With no noise, residual or drift every point repeats the reference. A drift of 20 mV at one
# point flips bits there only, so the worst is found at that point whichever it is.
test budget-2.1 {run: quiet gives 0; a large drift flips bits at its own point} -body {
    set a [budget::run $words [quiet] {dies 4}]
    set b [budget::run $words [dict merge [quiet] {drift_mv {{0 0 20 0 0 0 0 0}}}] {dies 4}]
    set c [budget::run $words [dict merge [quiet] {drift_mv {{0 0 0 0 0 0 0 -20}}}] {dies 4}]
    list [dict get $a worst_intra] [expr {[dict get $b worst_intra] > 0.2}] [dict get $b worst_at] \
        [dict get $c worst_at]
} -result {0.0 1 {1.08 70} {1.32 70}}

# array_rms_mv 4.95: taps of sigma 7, four-cell means a side give 4.95 again (a sum in place of a
# mean would read four times that). With no array mismatch the bits are coin flips.
test budget-2.2 {run: rms dV follows the input; with no mismatch bits are noise} -body {
    set a [budget::run $words [quiet] {dies 10}]
    set b [budget::run $words [dict merge [quiet] {array_rms_mv 0.0 white_mv 0.4}] {dies 4}]
    list [expr {abs([dict get $a sigma_mv] - 4.95) < 0.6}] \
        [expr {abs([dict get $a inter_mean] - 0.5) < 0.1}] \
        [expr {abs([dict get $b p_mean] - 0.5) < 0.1}]
} -result {1 1 1}

test budget-2.3 {run: dV drift per challenge flips bits near zero only} -body {
    set a [budget::run $words [dict merge [quiet] {dv_drift_mv {0 0 0 0 0 0 0 0.5}}] {dies 6}]
    set b [budget::run $words [dict merge [quiet] {dv_drift_mv {0 0 0 0 0 0 0 5.0}}] {dies 6}]
    list [expr {[dict get $a worst_intra] > 0}] [expr {[dict get $a worst_intra] < 0.1}] \
        [expr {[dict get $b worst_intra] > [dict get $a worst_intra]}] [dict get $a worst_at]
} -result {1 1 1 {1.32 70}}

test budget-3.1 {main fails on a missing file and on a file without 256 challenges} -setup {
    set ch [file tempfile short]
    puts $ch "0000000f0000000f"
    close $ch
} -body {
    list [catch {budget::main [file join $root tests cases budget_inputs.txt] $short.missing}] \
        [catch {budget::main [file join $root tests cases budget_inputs.txt] $short} m] $m \
        [catch {budget::main $short.missing [file join $root tests cases challenges.txt]}]
} -cleanup {
    file delete $short
} -match glob -result {1 1 {budget: * holds 1 challenges, not 256} 1}

test budget-3.2 {the script exits non-zero on a garbled inputs file} -setup {
    set garbled [write_inputs "corner tt\narray_rms_mv zz"]
} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl budget.tcl] $garbled 2>@1} m] \
        [string match "*not a number*" $m]
} -cleanup {
    file delete $garbled
} -result {1 1}

cleanupTests
