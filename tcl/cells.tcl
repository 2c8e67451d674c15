#------------------------------------------------------------------------------
# cells.tcl  each cell's tap law and the switch resistance
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide burrid_cells 1.0

namespace eval cells {
    # SEL index: every switch open, every switch closed, then the challenges
    variable open_index 0
    variable closed_index 1
    variable first_challenge 2
    # test current steps of the law's sweep, in units of the scale current
    variable steps {-3 -2 -1 0 1 2 3}
    # the scale current moves a typical tap by about this much a step (V)
    variable step_volts 6e-3
    # current of the first, small-signal sweep (A)
    variable probe_current 1e-10
}

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

# The arrays of a die and, with partner set, of a partner die, each its own instance, behind the macro's
# sleep level shifter. SEL comes from B-sources indexed by v(idx) at the VDDD level: a kit buffer's output
# sits at its rail at every DC point. A test current source on each cell's tap (the subcircuit's internal
# node) carries v(scale) v(vt) amperes; both are 0 except in the law's sweep.
proc cells::deck {root stdcells words partner} {
    variable first_challenge
    set c [bench::preamble "cell law circuit" $stdcells [list $root/spice/puf_array.sp] {} 1.2]
    append c "vp_slp p_slp 0 dc 0
xb_slp slp_d p_slp vddd 0 sg13g2_buf_1
xls_slp vddd vdda 0 slp_d slp slpb lvl_shift
vidx idx 0 dc 0
vt vt 0 dc 0
vscale scale 0 dc 0
"
    for {set k 0} {$k < 64} {incr k} {
        set points [list 0,0 1,1]
        set i $first_challenge
        foreach word $words {
            lappend points $i,[Bit $word $k]
            incr i
        }
        append c "bs$k sel$k 0 v = v(vddd) * pwl(v(idx), [join $points ,])\n"
    }
    set lo {}
    set hi {}
    for {set k 0} {$k < 32} {incr k} {
        lappend lo sel$k
        lappend hi sel[expr {$k + 32}]
    }
    foreach {array node half} [arrays $partner] {
        append c "x$array vdda 0 slp $node [join [expr {$half ? $hi : $lo}]] puf_array\n"
    }
    foreach {array node half} [arrays $partner] {
        for {set k 0} {$k < 32} {incr k} {
            append c "bt_${array}_$k 0 x$array.xc$k.tap i = v(scale) * v(vt)\n"
        }
    }
    append c ".end\n"
    return $c
}

# The arrays as {instance node half}: a and b of the die, c and d of its partner.
proc cells::arrays {partner} {
    set list {arra nodea 0 arrb nodeb 1}
    if {$partner} {
        lappend list arrc nodec 0 arrd noded 1
    }
    return $list
}

proc cells::Bit {word k} {
    if {![regexp {^[0-9a-fA-F]{16}$} $word]} {
        error "cells: bad challenge word \"$word\""
    }
    return [expr {(("0x$word" >> $k) & 1)}]
}

# The tap vectors in the order of arrays: each array's cells 0 to 31.
proc cells::taps {partner} {
    set names {}
    foreach {array node half} [arrays $partner] {
        for {set k 0} {$k < 32} {incr k} {
            lappend names "v(x$array.xc$k.tap)"
        }
    }
    return $names
}

#------------------------------------------------------------------------------
# Session
#------------------------------------------------------------------------------

proc cells::start {dir text log {name cells.sp}} {
    set f [open [file join $dir $name] w]
    puts -nonewline $f $text
    close $f
    set id [ngspice::start $name $dir -timeout 300 -log $log]
    ngspice::run $id {{option noinit}}
    return $id
}

proc cells::point {id volts celsius} {
    ngspice::run $id [list "alter vdda dc=$volts" "alter vddd dc=$volts" "option temp=$celsius"]
}

# Runs a DC analysis and writes vectors to file in dir; returns the rows of values (the sweep's own
# column dropped), one a point, after checking that there are points rows.
proc cells::Sweep {id dir file analysis vectors points} {
    set path [file join $dir $file]
    file delete $path
    ngspice::run $id [list $analysis "wrdata $path [join $vectors]"]
    return [read_rows $path [llength $vectors] $points]
}

# wrdata's text: each vector as a pair of columns (scale, value). Returns the values, one list a row.
proc cells::read_rows {path count points} {
    if {![file exists $path]} {
        error "cells: ngspice wrote no $path"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "cells: $path has [llength $fields] columns, not [expr {2 * $count}]"
        }
        set row {}
        foreach {scale value} $fields {
            if {![ngspice::is_number $scale] || ![ngspice::is_number $value]} {
                error "cells: $path holds \"$scale $value\""
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] != $points} {
        error "cells: $path has [llength $rows] rows, not $points"
    }
    return $rows
}

#------------------------------------------------------------------------------
# Measurement at a point
#------------------------------------------------------------------------------

# Every cell's law and the switch resistance at the present point. Returns a dict: e, i and a (lists in the
# order of cells::taps), rsw, scale (the test current a step) and g (the small-signal conductances).
proc cells::measure {id dir partner} {
    variable open_index
    variable closed_index
    variable steps
    variable step_volts
    variable probe_current
    set names [taps $partner]

    # Small signal, switches open
    ngspice::run $id [list "alter vidx dc=$open_index" "alter vscale dc=$probe_current"]
    lassign [Sweep $id $dir probe.txt "dc vt -1 1 1" $names 3] low mid high
    set g {}
    foreach l $low h $high {
        lappend g [conductance $l $h $probe_current]
    }
    set scale [expr {$step_volts * [median $g]}]

    # Law, switches open
    ngspice::run $id [list "alter vscale dc=[format %.6g $scale]"]
    set first [lindex $steps 0]
    set last [lindex $steps end]
    set rows [Sweep $id $dir law.txt "dc vt $first $last 1" $names [llength $steps]]
    set reference [lsearch -exact $steps 0]
    set e {}
    set i {}
    set a {}
    for {set n 0} {$n < [llength $names]} {incr n} {
        set volts {}
        set amps {}
        foreach row $rows step $steps {
            lappend volts [lindex $row $n]
            lappend amps [expr {$step * $scale}]
        }
        set tap0 [lindex $volts $reference]
        set x {}
        foreach v $volts { lappend x [expr {$v - $tap0}] }
        if {[catch {fit $x $amps} law]} {
            error "cells: [lindex $names $n]: $law"
        }
        lappend e $tap0
        lappend i [lindex $law 0]
        lappend a [lindex $law 1]
    }

    # Switches closed, no test current
    ngspice::run $id [list "alter vscale dc=0" "alter vt dc=0" "alter vidx dc=$closed_index"]
    set nodes {}
    foreach {array node half} [arrays $partner] { lappend nodes "v($node)" }
    lassign [Sweep $id $dir closed.txt op [concat $nodes $names] 1] values
    set node_volts {}
    foreach {array node half} [arrays $partner] {
        set v [lindex $values [llength $node_volts]]
        for {set k 0} {$k < 32} {incr k} { lappend node_volts $v }
    }
    set rsw [switch_resistance $node_volts [lrange $values [llength $nodes] end] $e $i $a]
    return [dict create e $e i $i a $a rsw $rsw scale $scale g $g]
}

# The transistors' V(A) - V(B) for every challenge, at the present point, in the order of the list.
proc cells::challenge_dv {id dir count} {
    variable first_challenge
    set last [expr {$first_challenge + $count - 1}]
    ngspice::run $id [list "alter vscale dc=0" "alter vt dc=0"]
    set rows [Sweep $id $dir chal.txt "dc vidx $first_challenge $last 1" {v(nodea) v(nodeb)} $count]
    set dv {}
    foreach row $rows {
        lappend dv [expr {[lindex $row 0] - [lindex $row 1]}]
    }
    return $dv
}

#------------------------------------------------------------------------------
# Arithmetic
#------------------------------------------------------------------------------

# Conductance from the tap voltages at -current and +current.
proc cells::conductance {low high current} {
    set d [expr {$high - $low}]
    if {$d <= 0} {
        error "cells: tap falls as the test current rises ([format %.6g $low] to [format %.6g $high] V)"
    }
    return [expr {2.0 * $current / $d}]
}

proc cells::median {values} {
    if {[llength $values] == 0} {
        error "cells: no values"
    }
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# The law's current into a cell at x = u - E: I (exp(x / a) - exp(-x / (3 a))).
proc cells::law {x current a} {
    return [expr {$current * (exp($x / $a) - exp(-$x / (3.0 * $a)))}]
}

# Least-squares fit of the law to points {x i}: Gauss-Newton on I and a from the straight line's slope.
# Returns {I a}; a fit that does not converge, or lands outside 5 to 300 mV for a, is an error.
proc cells::fit {xs is} {
    if {[llength $xs] != [llength $is] || [llength $xs] < 3} {
        error "fit needs three or more points, got [llength $xs] and [llength $is]"
    }
    set n [llength $xs]
    set sx 0.0
    set sxx 0.0
    set sxi 0.0
    set si 0.0
    foreach x $xs i $is {
        set sx [expr {$sx + $x}]
        set sxx [expr {$sxx + $x * $x}]
        set si [expr {$si + $i}]
        set sxi [expr {$sxi + $x * $i}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den <= 0} {
        error "fit: the points do not spread"
    }
    set slope [expr {($n * $sxi - $sx * $si) / $den}]
    if {$slope <= 0} {
        error "fit: the current does not rise with the voltage"
    }
    set a 0.035
    set current [expr {0.75 * $slope * $a}]
    for {set it 0} {$it < 60} {incr it} {
        # normal equations of the two parameters
        set j11 0.0
        set j12 0.0
        set j22 0.0
        set r1 0.0
        set r2 0.0
        foreach x $xs i $is {
            set e1 [expr {exp($x / $a)}]
            set e2 [expr {exp(-$x / (3.0 * $a))}]
            set d1 [expr {$e1 - $e2}]
            set d2 [expr {-$current * $x / ($a * $a) * ($e1 + $e2 / 3.0)}]
            set r [expr {$i - $current * $d1}]
            set j11 [expr {$j11 + $d1 * $d1}]
            set j12 [expr {$j12 + $d1 * $d2}]
            set j22 [expr {$j22 + $d2 * $d2}]
            set r1 [expr {$r1 + $d1 * $r}]
            set r2 [expr {$r2 + $d2 * $r}]
        }
        set det [expr {$j11 * $j22 - $j12 * $j12}]
        if {$det <= 0} {
            error "fit: singular at I = $current, a = $a"
        }
        set di [expr {($j22 * $r1 - $j12 * $r2) / $det}]
        set da [expr {($j11 * $r2 - $j12 * $r1) / $det}]
        set current [expr {$current + $di}]
        set a [expr {$a + $da}]
        if {$a <= 0 || $current <= 0} {
            error "fit: left the positive range (I = $current, a = $a)"
        }
        if {abs($da) < 1e-9 * $a && abs($di) < 1e-9 * $current} {
            if {$a < 0.005 || $a > 0.3} {
                error "fit: a = [format %.4g $a] V is not a weak-inversion slope"
            }
            Residual $xs $is $current $a
            return [list $current $a]
        }
    }
    error "fit: no convergence after 60 steps (I = $current, a = $a)"
}

# The cells' sweeps leave residuals of about 0.2% of the largest current (ff_hot); a curve that the law
# does not describe leaves far more.
proc cells::Residual {xs is current a} {
    set peak 0.0
    set worst 0.0
    foreach x $xs i $is {
        set peak [expr {max($peak, abs($i))}]
        set worst [expr {max($worst, abs($i - [law $x $current $a]))}]
    }
    if {$worst > 0.02 * $peak} {
        error "fit: the law misses a point by [format %.3g [expr {100.0 * $worst / $peak}]]% of the largest current"
    }
}

# One on-resistance for every switch, with every switch closed: a switch carries the law's current of its
# cell, i_k = law(u_k - E_k), from node to tap, so V - u_k = R i_k. Least squares over the cells weights
# each by its current, so the cells near the node's voltage, whose current is small, count least.
proc cells::switch_resistance {nodes taps es is as} {
    set n [llength $taps]
    if {$n == 0 || [llength $nodes] != $n || [llength $es] != $n || [llength $is] != $n || [llength $as] != $n} {
        error "cells: switch_resistance needs equal lists, got [llength $nodes] [llength $taps]\
            [llength $es] [llength $is] [llength $as]"
    }
    set num 0.0
    set den 0.0
    foreach v $nodes u $taps e $es i $is a $as {
        set current [law [expr {$u - $e}] $i $a]
        set num [expr {$num + ($v - $u) * $current}]
        set den [expr {$den + $current * $current}]
    }
    if {$den <= 0} {
        error "cells: no switch current to measure the resistance by"
    }
    set r [expr {$num / $den}]
    if {$r <= 0} {
        error "cells: switch resistance not positive ([format %.4g $r] Ohm)"
    }
    return $r
}

#------------------------------------------------------------------------------
# Die file
#------------------------------------------------------------------------------

# The model's cell lines for one point: set 0 the die's 64 cells, set 1 its partner's when measured.
proc cells::records {point measured} {
    set lines {}
    set n 0
    foreach e [dict get $measured e] i [dict get $measured i] a [dict get $measured a] {
        set set [expr {$n / 64}]
        set k [expr {$n % 64}]
        lappend lines [format "cell %d %d %d %.9e %.6e %.6e" $point $set $k $e $i $a]
        incr n
    }
    return $lines
}
