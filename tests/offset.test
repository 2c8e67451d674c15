#------------------------------------------------------------------------------
# offset.test  flip search and drift arithmetic
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl offset_bench.tcl]

# Stand-in comparator: RESP = 1 below the threshold step, 0 above; every decision is counted.
namespace eval standin {
    variable threshold 0.0
    variable calls 0
}
proc offset::decide {code cal step} {
    incr ::standin::calls
    return [expr {$step < $::standin::threshold ? 1 : 0}]
}
proc flip_at {threshold guess width} {
    set ::standin::threshold $threshold
    set ::standin::calls 0
    set found [offset::flip 32 $guess $width]
    list [expr {abs([dict get $found flip] - $threshold) <= 10e-6}] \
        [expr {[dict get $found hi] - [dict get $found lo] <= 20e-6 * (1 + 1e-9)}] \
        [expr {[dict get $found lo] < $threshold && $threshold <= [dict get $found hi]}] \
        [dict get $found probes]
}

# ---- Flip search ----

test offset-1.1 {a flip above the guess, within the first width} -body {
    flip_at 0.30e-3 0.0 0.64e-3
} -result {1 1 1 7}

test offset-1.2 {a flip below the guess, within the first width} -body {
    flip_at -0.25e-3 0.0 0.64e-3
} -result {1 1 1 7}

test offset-1.3 {a flip beyond the first width widens the bracket by 4} -body {
    lrange [flip_at 1.9e-3 0.0 0.64e-3] 0 2
} -result {1 1 1}

test offset-1.4 {a tight bracket around a close guess costs four decisions} -body {
    flip_at 1.03e-3 1.0e-3 80e-6
} -result {1 1 1 4}

test offset-1.5 {no flip within the limit fails} -body {
    set ::standin::threshold 0.5
    offset::flip 32 0.0 0.64e-3
} -returnCodes error -result {offset: no flip within 40.0 mV of 0.0000 mV at code 32}

# ---- Offset and its drift ----

test offset-2.1 {Vos is the flip less the arrays' difference} -body {
    format %.4f [expr {[offset::vos 0.6559e-3 1.3334e-3] * 1e3}]
} -result -0.6775

test offset-2.2 {the worst shift, a negative one larger} -body {
    lassign [offset::worst_shift {1p2_27 0.1e-3 1p08_27 0.25e-3 1p2_70 -0.3e-3} 1p2_27] shift where
    list [format %.6f $shift] $where
} -result {0.000400 1p2_70}

test offset-2.3 {the worst shift, a positive one larger, in the other order} -body {
    lassign [offset::worst_shift {1p2_70 -0.05e-3 1p08_27 0.55e-3 1p2_27 0.1e-3} 1p2_27] shift where
    list [format %.6f $shift] $where
} -result {0.000450 1p08_27}

test offset-2.4 {no reference fails} -body {
    offset::worst_shift {1p08_27 0.25e-3 1p2_70 -0.3e-3} 1p2_27
} -returnCodes error -result {offset: no reference point 1p2_27}

test offset-2.5 {the reference alone fails} -body {
    offset::worst_shift {1p2_27 0.1e-3} 1p2_27
} -returnCodes error -result {offset: no point besides the reference}

test offset-2.6 {a garbled offset fails} -body {
    offset::worst_shift {1p2_27 0.1e-3 1p08_0 nan} 1p2_27
} -returnCodes error -result {offset: vos at 1p08_0 is not a number: nan}

test offset-2.7 {point names} -body {
    list [offset::point_name 1.08 0] [offset::point_name 1.2 27] [offset::point_name 1.32 70] \
        [offset::point_name 1.2 -40]
} -result {1p08_0 1p2_27 1p32_70 1p2_m40}

test offset-2.8 {a garbled point fails} -body {
    offset::point_name 1.2V 27
} -returnCodes error -result {offset: bad point 1.2V V 27 C}

test offset-2.9 {the prediction adds the supply's and the temperature's shifts} -body {
    set measured {1p2_27 0.1e-3 1p08_27 0.3e-3 1p2_0 -0.2e-3}
    lmap point {{1.08 0} {1.32 0} {1.32 70} {1.08 27}} {
        expr {round([offset::predict $measured {*}$point {1.2 27}] * 1e6)}
    }
} -result {0 -200 100 300}

test offset-2.10 {a prediction before the reference is measured fails} -body {
    offset::predict {1p08_27 0.3e-3} 1.08 0 {1.2 27}
} -returnCodes error -result {offset: the reference 1p2_27 is not measured yet}

cleanupTests
