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
test budget-1.2 {drift shape: known answers of each term, and zero at the reference} -body {
    list [format %.5f [budget::drift_shape {pair 1 loads 0 latch 0} 1.08 27]] \
        [format %.5f [budget::drift_shape {pair 1 loads 0 latch 0} 1.32 27]] \
        [format %.5f [budget::drift_shape {pair 0 loads 0 latch 1} 1.2 70]] \
        [format %.5f [budget::drift_shape {pair 0 loads 0 latch 1} 1.2 0]] \
        [format %.5f [budget::drift_shape {pair 0 loads 1 latch 0} 1.2 70]] \
        [format %.5f [budget::drift_shape {pair 0.7 loads -0.3 latch 0.4} 1.2 27]] \
        [catch {budget::drift_shape {pair 1 loads 0 latch 0} 1.2 50}]
} -result {0.10000 -0.10000 0.26582 -0.14530 0.14326 0.00000 1}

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

# With no noise, no residual and no drift every point repeats the reference: intra-HD is 0.
# A drift far above the array sigma flips bits: intra-HD well above 0.
test budget-2.1 {run: no noise and no drift give intra-HD 0; a large drift flips bits} -body {
    set quiet {dies 4 slow 0.0 white 0.0 residual 0.0 drift 0.0}
    set a [budget::run $words $quiet]
    set b [budget::run $words [dict merge $quiet {drift 20.0}]]
    list [dict get $a worst_intra] [dict get $a p_mean] [expr {[dict get $b worst_intra] > 0.2}]
} -result {0.0 0.0 1}

# sigma_cell 7 mV: dV of four cells a side has sigma 7 sqrt(2/4) = 4.95 mV (a sum in place of a
# mean would read 4 times that, one side alone 3.5). With no array mismatch the bits are coin
# flips: intra-HD and inter-HD near 0.5.
test budget-2.2 {run: array sigma near 4.95 mV; with no mismatch bits are noise} -body {
    set a [budget::run $words {dies 10 slow 0.0 white 0.0}]
    set b [budget::run $words {dies 4 sigma_cell 0.0 residual 0.0 drift 0.0}]
    list [expr {abs([dict get $a sigma_mv] - 4.95) < 0.6}] \
        [expr {abs([dict get $a inter_mean] - 0.5) < 0.1}] \
        [expr {abs([dict get $b p_mean] - 0.5) < 0.1}] \
        [expr {abs([dict get $b inter_mean] - 0.5) < 0.1}]
} -result {1 1 1 1}

test budget-2.3 {run: the drift is scaled so its worst die meets the target} -body {
    set a [budget::run $words {dies 6 drift 0.25}]
    expr {abs([dict get $a drift_phys] * [dict get $a drift_scale] - 0.25) < 1e-12}
} -result 1

test budget-3.1 {main fails on a missing file and on a file without 256 challenges} -setup {
    set ch [file tempfile short]
    puts $ch "0000000f0000000f"
    close $ch
} -body {
    list [catch {budget::main $short.missing}] [catch {budget::main $short} m] $m
} -cleanup {
    file delete $short
} -match glob -result {1 1 {budget: * holds 1 challenges, not 256}}

test budget-3.2 {the script exits non-zero on a garbled challenge file} -setup {
    set ch [file tempfile garbled]
    puts $ch "0000000f0000000f\nzz"
    close $ch
} -body {
    list [catch {exec [info nameofexecutable] [file join $root tcl budget.tcl] $garbled 2>@1} m] \
        [string match "*not a valid challenge*" $m]
} -cleanup {
    file delete $garbled
} -result {1 1}

cleanupTests
