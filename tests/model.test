#------------------------------------------------------------------------------
# model.test  die files, Icarus outputs and model figures
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl hd.tcl]
source [file join $root tcl model.tcl]

# scratch files outside the work tree, where a folder of the same name could be the project's
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] burrid_model_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set dir [makeDirectory model]

proc write_text {name text} {
    set path [file join $::dir $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

#------------------------------------------------------------------------------
# Die file
#------------------------------------------------------------------------------

set point [dict create index 0 vdd 1.2 temp 27 vos -1.5e-4 slow 2.0e-5 white 1.2e-4 rsw 5000.0 cells {
    {cell 0 0 0 2.800000000e-01 4.000000e-08 3.400000e-02}
    {cell 0 1 5 2.910000000e-01 1.100000e-09 2.800000e-02}
}]

test model-1.1 {die_text: the text of one point with two cells} -body {
    model::die_text 7 [list $point]
} -result {# die file written by the model benches (tcl/model.tcl)
seed 7
point 0 1.2 27 -1.500000e-04 2.000000e-05 1.200000e-04 5.000000e+03
cell 0 0 0 2.800000000e-01 4.000000e-08 3.400000e-02
cell 0 1 5 2.910000000e-01 1.100000e-09 2.800000e-02
}

test model-1.2 {die_text: points follow in order, zero noise is accepted} -body {
    set second [dict merge $point {index 1 vdd 1.08 temp 70 slow 0 white 0.0 cells {}}]
    lrange [split [model::die_text 12 [list $point $second]] \n] 2 end
} -result {{point 0 1.2 27 -1.500000e-04 2.000000e-05 1.200000e-04 5.000000e+03}\
    {cell 0 0 0 2.800000000e-01 4.000000e-08 3.400000e-02}\
    {cell 0 1 5 2.910000000e-01 1.100000e-09 2.800000e-02}\
    {point 1 1.08 70 -1.500000e-04 0.000000e+00 0.000000e+00 5.000000e+03} {}}

test model-1.3 {die_text: a point without its switch resistance fails} -body {
    model::die_text 7 [list [dict remove $point rsw]]
} -returnCodes error -result {model: point without rsw: index vdd temp vos slow white cells}

test model-1.4 {die_text: bad seeds fail} -body {
    list [catch {model::die_text 7a [list $point]} m] $m [catch {model::die_text -3 [list $point]}] \
        [catch {model::die_text {} [list $point]}]
} -result {1 {model: bad seed "7a"} 1 1}

test model-1.5 {die_text: negative noise, zero or negative resistance and a garbled value fail} -body {
    set failed {}
    foreach change {{slow -1e-6} {white -1e-6} {rsw 0} {rsw -5000.0}} {
        lappend failed [catch {model::die_text 7 [list [dict merge $point $change]]} m] $m
    }
    lappend failed [catch {model::die_text 7 [list [dict merge $point {vdd 1.2V}]]} m] $m
} -result {1 {model: point 0: noise below zero or switch resistance not positive}\
    1 {model: point 0: noise below zero or switch resistance not positive}\
    1 {model: point 0: noise below zero or switch resistance not positive}\
    1 {model: point 0: noise below zero or switch resistance not positive}\
    1 {model: point 0 holds "1.2V"}}

#------------------------------------------------------------------------------
# model_dv output
#------------------------------------------------------------------------------

set dv_good [write_text dv_good.txt "0 1.234500000e-03\n1 -2.000000000e-03\n2 0.000000000e+00\n"]

test model-2.1 {read_dv: the dV of each challenge in order} -body {
    model::read_dv $dv_good 3
} -result {1.234500000e-03 -2.000000000e-03 0.000000000e+00}

test model-2.2 {read_dv: an index out of order fails} -body {
    model::read_dv [write_text dv_order.txt "0 1.2e-03\n2 -2.0e-03\n1 0.0\n"] 3
} -returnCodes error -match glob -result {model: */dv_order.txt line 2 is not "1 dV": 2 -2.0e-03}

test model-2.3 {read_dv: three challenges where four are due fail} -body {
    model::read_dv $dv_good 4
} -returnCodes error -match glob -result {model: */dv_good.txt has 3 challenges, not 4}

test model-2.4 {read_dv: a garbled value, a nan, an empty file and a missing file fail} -body {
    list [catch {model::read_dv [write_text dv_word.txt "0 1.2e-03\n1 -2.0e-0x\n"] 2}] \
        [catch {model::read_dv [write_text dv_nan.txt "0 nan\n"] 1}] \
        [catch {model::read_dv [write_text dv_empty.txt ""] 1}] \
        [catch {model::read_dv [file join $dir none.txt] 1}]
} -result {1 1 1 1}

#------------------------------------------------------------------------------
# model_run output
#------------------------------------------------------------------------------

set names {1p2_27 1p08_0}
set run_good [write_text run_good.txt "0 0 0110\n1 0 1001\n0 1 0111\n1 1 1000\n"]

test model-3.1 {responses: set 0 is the die, set 1 its partner, points by name} -body {
    model::responses $run_good $names
} -result {die 1p2_27 0110
partner 1p2_27 1001
die 1p08_0 0111
partner 1p08_0 1000
}

test model-3.2 {responses: hd::read takes the text back} -body {
    set path [write_text responses.txt [model::responses $run_good $names]]
    hd::read $path
} -result {{die 1p2_27} 0110 {partner 1p2_27} 1001 {die 1p08_0} 0111 {partner 1p08_0} 1000}

test model-3.3 {responses: a point past the names fails} -body {
    model::responses [write_text run_past.txt "0 0 0110\n0 2 0101\n"] $names
} -returnCodes error -match glob -result {model: */run_past.txt names point 2 of 2}

test model-3.4 {responses: garbled lines fail} -body {
    set results {}
    foreach {name text} {bits "0 0 01x1\n" set "2 0 0101\n" short "0 0110\n"} {
        lappend results [catch {model::responses [write_text run_$name.txt $text] $names} m] \
            [string match "model: *run_$name.txt holds *" $m]
    }
    lappend results [catch {model::responses [file join $dir none.txt] $names}]
} -result {1 1 1 1 1 1 1}

test model-3.5 {responses: an empty file fails} -body {
    model::responses [write_text run_empty.txt ""] $names
} -returnCodes error -match glob -result {model: *}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# errors 0.3, 0.1 and 0 mV: rms sqrt(0.1 / 3) = 0.18257 mV
test model-4.1 {worst_error: the worst first and last, and the rms} -body {
    set t {0.010 -0.004 0.002}
    set m {0.0103 -0.0041 0.0020}
    lassign [model::worst_error $t $m] w1 i1 r1
    lassign [model::worst_error [lreverse $t] [lreverse $m]] w2 i2 r2
    list [format %.6f $w1] $i1 [format %.5e $r1] [format %.6f $w2] $i2 [format %.5e $r2]
} -result {0.000300 0 1.82574e-04 0.000300 2 1.82574e-04}

test model-4.2 {worst_error: a model below counts as much as one above} -body {
    list [lrange [model::worst_error {0 0} {1e-4 -3e-4}] 0 1] [lrange [model::worst_error {0 0} {-3e-4 1e-4}] 0 1] \
        [lrange [model::worst_error {1e-3 2e-3} {0.7e-3 2.1e-3}] 1 1] \
        [lrange [model::worst_error {0.7e-3 2.1e-3} {1e-3 2e-3}] 1 1]
} -result {{0.0003 1} {0.0003 0} 0 0}

test model-4.3 {worst_error: unequal and empty lists fail} -body {
    list [catch {model::worst_error {1 2 3} {1 2}} m] $m [catch {model::worst_error {} {}} m] $m
} -result {1 {model: 3 and 2 values to compare} 1 {model: 0 and 0 values to compare}}

test model-4.4 {worst_error: a value that is not a number fails, in either list} -body {
    list [catch {model::worst_error {1e-3 x} {1e-3 2e-3}} m] $m [catch {model::worst_error {1e-3 2e-3} {1e-3 nan}}]
} -result {1 {model: "x" or "2e-3" is not a number} 1}

test model-4.5 {rms: known answers; empty and garbled lists fail} -body {
    list [format %.6f [model::rms {3 -4}]] [format %.4e [model::rms {2e-3 2e-3 -2e-3 -2e-3}]] \
        [catch {model::rms {}} m] $m [catch {model::rms {1e-3 x}}]
} -result {3.535534 2.0000e-03 1 {model: rms of nothing} 1}

cleanupTests
file delete -force $scratch
