#------------------------------------------------------------------------------
# cells.test  tap law fit, switch resistance and cell records
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl bench_env.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl cells.tcl]

# scratch files outside the work tree, where a folder of the same name could be the project's
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] burrid_cells_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set dir [makeDirectory cells]

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

# law currents at xs
proc currents {current a xs} {
    lmap x $xs { cells::law $x $current $a }
}

# x at which the law carries i, by bisection over +-1 V
proc invert {i current a} {
    set lo -1.0
    set hi 1.0
    for {set k 0} {$k < 200} {incr k} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[cells::law $mid $current $a] < $i} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# tap voltage with V - u = R law(u - E), by bisection between E and V
proc tap_at {v e current a r} {
    set lo [expr {min($e, $v)}]
    set hi [expr {max($e, $v)}]
    for {set k 0} {$k < 200} {incr k} {
        set u [expr {($lo + $hi) / 2.0}]
        if {$v - $u - $r * [cells::law [expr {$u - $e}] $current $a] > 0} { set lo $u } else { set hi $u }
    }
    return [expr {($lo + $hi) / 2.0}]
}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0) < 1e-6}
}

proc write_text {name text} {
    set path [file join $::dir $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# uneven steps, as the taps of a stepped current sweep are
set uneven {-0.021 -0.013 -0.006 0 0.005 0.011 0.016}
set even   {-0.018 -0.012 -0.006 0 0.006 0.012 0.018}

#------------------------------------------------------------------------------
# Law fit
#------------------------------------------------------------------------------

test cells-1.1 {fit: I and a of two known laws} -body {
    lassign [cells::fit $uneven [currents 40e-9 0.034 $uneven]] i1 a1
    lassign [cells::fit $even [currents 1.1e-9 0.028 $even]] i2 a2
    list [relative $i1 40e-9] [relative $a1 0.034] [relative $i2 1.1e-9] [relative $a2 0.028]
} -result {1 1 1 1}

# Currents at steps of one scale current (that of a 20 nA, 34 mV cell moved 6 mV a step), taken by
# cells ten times weaker and ten times stronger, at both ends of the slope range.
test cells-1.2 {fit: sweeps of the bench's kind over 25 to 70 mV and 2 to 200 nA} -body {
    set scale [expr {6e-3 * 4.0 * 20e-9 / (3.0 * 0.034)}]
    set found {}
    foreach a {0.025 0.070} {
        foreach current {2e-9 200e-9} {
            set is [lmap step {-3 -2 -1 0 1 2 3} { expr {$step * $scale} }]
            set xs [lmap i $is { invert $i $current $a }]
            lassign [cells::fit $xs $is] i_fit a_fit
            lappend found [relative $i_fit $current] [relative $a_fit $a]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test cells-1.3 {fit: a current that falls with x fails} -body {
    cells::fit $uneven [lmap i [currents 40e-9 0.034 $uneven] { expr {-$i} }]
} -returnCodes error -result {fit: the current does not rise with the voltage}

# At x = 10 mV the spread is not exactly zero after rounding, so the slope check fails the points instead.
test cells-1.4 {fit: two points, unequal lists and points at one x fail} -body {
    list [catch {cells::fit {-0.01 0.01} {-1e-9 1e-9}} m1] $m1 \
        [catch {cells::fit {-0.01 0 0.01} {-1e-9 0}} m2] $m2 \
        [catch {cells::fit {0 0 0} {1e-9 2e-9 3e-9}} m3] $m3 \
        [catch {cells::fit {0.01 0.01 0.01} {1e-9 2e-9 3e-9}} m4] [string match "fit: *" $m4]
} -result {1 {fit needs three or more points, got 2 and 2} 1 {fit needs three or more points, got 3 and 2}\
    1 {fit: the points do not spread} 1 1}

# A straight line through the origin is the law with a going to infinity. Gauss-Newton runs a up to
# about 1000 kV, where the normal equations turn singular, so the slope range check is never reached.
test cells-1.5 {fit: a straight line through the origin fails} -body {
    cells::fit $even [lmap x $even { expr {1e-6 * $x} }]
} -returnCodes error -match glob -result {fit: *}

# A line with an offset has no law through it either, because the law is 0 at x = 0.
test cells-1.6 {fit: a straight line with an offset fails} -body {
    cells::fit $even [lmap x $even { expr {1e-6 * $x + 1e-9} }]
} -returnCodes error -match glob -result {fit: *}

test cells-1.7 {fit: a law of 400 mV is not a weak-inversion slope} -body {
    cells::fit $even [currents 40e-9 0.4 $even]
} -returnCodes error -result {fit: a = 0.4 V is not a weak-inversion slope}

#------------------------------------------------------------------------------
# Conductance and median
#------------------------------------------------------------------------------

test cells-2.1 {conductance: 2 I over the tap's rise} -body {
    list [format %.6g [cells::conductance 0.2195 0.2205 1e-10]] \
        [format %.6g [cells::conductance 0.3000 0.3004 2e-10]]
} -result {2e-07 1e-06}

test cells-2.2 {conductance: a tap that falls or stays fails} -body {
    list [catch {cells::conductance 0.2205 0.2195 1e-10} m] $m \
        [catch {cells::conductance 0.2200 0.2200 1e-10}]
} -result {1 {cells: tap falls as the test current rises (0.2205 to 0.2195 V)} 1}

test cells-2.3 {median: odd, even, sorted by value, empty} -body {
    list [cells::median {3 1 2}] [cells::median {4e-7 1e-7 3e-7 2e-7}] [cells::median {10 9 100}] \
        [cells::median {5}] [catch {cells::median {}} m] $m
} -result {2 2.5e-7 10 5 1 {cells: no values}}

#------------------------------------------------------------------------------
# Switch resistance
#------------------------------------------------------------------------------

# two arrays of four closed cells, node A at 300 mV and node B at 290 mV, taps on both sides
set switch_e {0.270 0.285 0.310 0.325 0.280 0.295 0.300 0.305}
set switch_i {40e-9 35e-9 45e-9 38e-9 1.1e-9 20e-9 30e-9 42e-9}
set switch_a {0.034 0.030 0.040 0.036 0.028 0.033 0.035 0.031}
set switch_v {0.300 0.300 0.300 0.300 0.290 0.290 0.290 0.290}

test cells-3.1 {switch_resistance: 5 kOhm from taps on the law} -body {
    set taps [lmap v $switch_v e $switch_e i $switch_i a $switch_a { tap_at $v $e $i $a 5000.0 }]
    relative [cells::switch_resistance $switch_v $taps $switch_e $switch_i $switch_a] 5000.0
} -result 1

test cells-3.2 {switch_resistance: unequal or empty lists fail} -body {
    list [catch {cells::switch_resistance {0.3 0.3} {0.29 0.29} {0.28} {1e-8 1e-8} {0.03 0.03}} m] $m \
        [catch {cells::switch_resistance {} {} {} {} {}}]
} -result {1 {cells: switch_resistance needs equal lists, got 2 2 1 2 2} 1}

test cells-3.3 {switch_resistance: every tap at its open voltage fails} -body {
    cells::switch_resistance $switch_v $switch_e $switch_e $switch_i $switch_a
} -returnCodes error -result {cells: no switch current to measure the resistance by}

# each cell with its own node at V = u - 5 kOhm i, so V - u = -5 kOhm i
test cells-3.4 {switch_resistance: a negative resistance fails} -body {
    set taps {}
    set nodes {}
    foreach e $switch_e i $switch_i a $switch_a x {0.012 -0.008 0.015 -0.004 0.010 0.006 -0.011 0.009} {
        set u [expr {$e + $x}]
        lappend taps $u
        lappend nodes [expr {$u - 5000.0 * [cells::law $x $i $a]}]
    }
    cells::switch_resistance $nodes $taps $switch_e $switch_i $switch_a
} -returnCodes error -result {cells: switch resistance not positive (-5000 Ohm)}

#------------------------------------------------------------------------------
# wrdata rows
#------------------------------------------------------------------------------

set rows_good [write_text good.txt \
" -1.00000000e+00  2.19500000e-01 -1.00000000e+00  2.18000000e-01
  0.00000000e+00  2.20000000e-01  0.00000000e+00  2.18500000e-01
  1.00000000e+00  2.20500000e-01  1.00000000e+00  2.19000000e-01
"]

test cells-4.1 {read_rows: the values of each row, scale columns dropped} -body {
    cells::read_rows $rows_good 2 3
} -result {{2.19500000e-01 2.18000000e-01} {2.20000000e-01 2.18500000e-01} {2.20500000e-01 2.19000000e-01}}

test cells-4.2 {read_rows: a missing file fails} -body {
    cells::read_rows [file join $dir none.txt] 2 3
} -returnCodes error -match glob -result {cells: ngspice wrote no */none.txt}

test cells-4.3 {read_rows: a row of three columns and an empty file fail} -body {
    set short [write_text short.txt \
" -1.00000000e+00  2.19500000e-01 -1.00000000e+00  2.18000000e-01
  0.00000000e+00  2.20000000e-01  0.00000000e+00
"]
    set empty [write_text empty.txt ""]
    list [catch {cells::read_rows $short 2 2} m] [string match "*short.txt has 3 columns, not 4" $m] \
        [catch {cells::read_rows $empty 2 1} m] [string match "*empty.txt has 0 rows, not 1" $m]
} -result {1 1 1 1}

test cells-4.4 {read_rows: a value that is not a number fails} -body {
    set garbled [write_text garbled.txt \
" -1.00000000e+00  2.19500000e-01 -1.00000000e+00  nan
"]
    cells::read_rows $garbled 2 1
} -returnCodes error -match glob -result {cells: */garbled.txt holds "* nan"}

test cells-4.5 {read_rows: a scale column that is not a number fails} -body {
    set garbled [write_text scale.txt \
" -1.00000000e+00  2.19500000e-01 -1.0000x000e+00  2.18000000e-01
"]
    cells::read_rows $garbled 2 1
} -returnCodes error -match glob -result {cells: */scale.txt *}

test cells-4.6 {read_rows: three rows where four are due fail} -body {
    cells::read_rows $rows_good 2 4
} -returnCodes error -match glob -result {cells: */good.txt has 3 rows, not 4}

#------------------------------------------------------------------------------
# Challenge bits
#------------------------------------------------------------------------------

test cells-5.1 {Bit: bits 0, 31, 32 and 63 and their neighbours} -body {
    list [cells::Bit 0000000000000001 0] [cells::Bit 0000000000000001 1] \
        [cells::Bit 0000000080000000 31] [cells::Bit 0000000080000000 30] \
        [cells::Bit 0000000080000000 32] [cells::Bit 0000000100000000 32] \
        [cells::Bit 0000000100000000 31] [cells::Bit 8000000000000000 63] \
        [cells::Bit 8000000000000000 62] [cells::Bit FFFFFFFFFFFFFFFE 0] \
        [cells::Bit 7fffffffffffffff 63]
} -result {1 0 1 0 0 1 0 1 0 0 0}

test cells-5.2 {Bit: the cells a challenge closes, as challenges::cells lists them} -body {
    set words [challenges::read [file join $root tests cases challenges.txt]]
    set differ {}
    foreach word [lrange $words 0 15] {
        set a {}
        set b {}
        for {set k 0} {$k < 32} {incr k} {
            if {[cells::Bit $word $k]} { lappend a $k }
            if {[cells::Bit $word [expr {$k + 32}]]} { lappend b $k }
        }
        if {[list $a $b] ne [challenges::cells $word]} { lappend differ $word }
    }
    set differ
} -result {}

test cells-5.3 {Bit: garbled words fail} -body {
    list [catch {cells::Bit 000000000000000g 0} m] $m [catch {cells::Bit 000000000000001 0}] \
        [catch {cells::Bit 0x00000000000001 0}] [catch {cells::Bit {} 0}]
} -result {1 {cells: bad challenge word "000000000000000g"} 1 1 1}

#------------------------------------------------------------------------------
# Cell records
#------------------------------------------------------------------------------

test cells-6.1 {records: 128 values as sets 0 and 1 of 64 cells} -body {
    set e {}
    set i {}
    set a {}
    for {set n 0} {$n < 128} {incr n} {
        lappend e [expr {0.25 + $n * 1e-4}]
        lappend i [expr {($n + 1) * 1e-9}]
        lappend a [expr {0.030 + $n * 1e-5}]
    }
    set lines [cells::records 2 [dict create e $e i $i a $a rsw 5000.0]]
    list [llength $lines] [lindex $lines 0] [lindex $lines 63] [lindex $lines 64] [lindex $lines 127] \
        [llength [lsearch -all $lines {cell 2 1 *}]]
} -result {128 {cell 2 0 0 2.500000000e-01 1.000000e-09 3.000000e-02}\
    {cell 2 0 63 2.563000000e-01 6.400000e-08 3.063000e-02}\
    {cell 2 1 0 2.564000000e-01 6.500000e-08 3.064000e-02}\
    {cell 2 1 63 2.627000000e-01 1.280000e-07 3.127000e-02} 64}

test cells-6.2 {records: 64 values are set 0 alone} -body {
    set lines [cells::records 0 [dict create e [lrepeat 64 0.3] i [lrepeat 64 2e-8] a [lrepeat 64 0.035]]]
    list [llength $lines] [llength [lsearch -all $lines {cell 0 0 *}]] [lindex $lines end]
} -result {64 64 {cell 0 0 63 3.000000000e-01 2.000000e-08 3.500000e-02}}

test cells-6.3 {records: a list shorter than the others fails} -body {
    cells::records 0 [dict create e {0.3 0.3} i {2e-8} a {0.035 0.035}]
} -returnCodes error -result {expected floating-point number but got ""}

cleanupTests
file delete -force $scratch
