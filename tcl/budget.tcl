# ------------------------------------------------------------------------------
# budget.tcl  intra- and inter-HD budget from measured terms
# ------------------------------------------------------------------------------
# usage: tclsh tcl/budget.tcl ?inputs? ?challenges?
#        (defaults tests/cases/budget_inputs.txt, tests/cases/challenges.txt)

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] challenges.tcl]

namespace eval budget {
    variable base {
        votes 7
        dies  40
        seed  1223
    }
    variable points {{1.08 0} {1.08 27} {1.08 70} {1.2 0} {1.2 70} {1.32 0} {1.32 27} {1.32 70}}
    variable spare {}
}

proc budget::gauss {} {
    variable spare
    if {$spare ne ""} {
        set g $spare
        set spare {}
        return $g
    }
    set u1 [expr {rand()}]
    set u2 [expr {rand()}]
    set rad [expr {sqrt(-2.0 * log($u1))}]
    set spare [expr {$rad * sin(6.283185307179586 * $u2)}]
    return [expr {$rad * cos(6.283185307179586 * $u2)}]
}

# dV of one challenge on 64 taps
proc budget::dv {taps cells} {
    lassign $cells a b
    if {[llength $a] != 4 || [llength $b] != 4} {
        return -code error "budget: a challenge closes four cells a side, not {$cells}"
    }
    set sa 0.0
    set sb 0.0
    foreach i $a {set sa [expr {$sa + [lindex $taps $i]}]}
    foreach i $b {set sb [expr {$sb + [lindex $taps [expr {32 + $i}]]}]}
    return [expr {($sa - $sb) / 4.0}]
}

# majority of the votes
proc budget::majority {decisions} {
    set n 0
    foreach d $decisions {
        if {$d ni {0 1}} {
            return -code error "budget: a decision is 0 or 1, not \"$d\""
        }
        incr n $d
    }
    if {[llength $decisions] % 2 == 0} {
        return -code error "budget: a majority needs an odd number of votes"
    }
    return [expr {2 * $n > [llength $decisions] ? 1 : 0}]
}

# one die's bits at one point
proc budget::respond {dvs offset slow white votes} {
    set bits {}
    foreach v $dvs {
        set s [expr {$v + $offset + $slow * [gauss]}]
        set decisions {}
        for {set k 0} {$k < $votes} {incr k} {
            lappend decisions [expr {$s + $white * [gauss] > 0 ? 1 : 0}]
        }
        lappend bits [majority $decisions]
    }
    return $bits
}

# fractional Hamming distance
proc budget::hd {a b} {
    if {[llength $a] != [llength $b] || [llength $a] == 0} {
        return -code error "budget: bit lists of lengths [llength $a] and [llength $b]"
    }
    set n 0
    foreach x $a y $b {
        if {$x != $y} {incr n}
    }
    return [expr {double($n) / [llength $a]}]
}

# largest value and its first index
proc budget::worst {values} {
    if {[llength $values] == 0} {
        return -code error "budget: no values"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {
            set best $i
        }
    }
    return [list [lindex $values $best] $best]
}

# value of a key, empty when absent
proc budget::Get {corners corner key} {
    if {[dict exists $corners $corner $key]} {
        return [dict get $corners $corner $key]
    }
    return {}
}

# Inputs of one process corner from a file of "key value ..." lines under "corner NAME" headers.
# Keys: array_rms_mv, white_mv, slow_mv (one value each), residual_mv (any number of measured dies),
# drift_mv (one line a measured die, eight values in the order of budget::points), dv_drift_mv
# (eight values). Every key must be there, numbers only.
proc budget::read_inputs {file} {
    variable points
    if {![file readable $file]} {
        return -code error "budget: no inputs file $file"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set corners {}
    set corner ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        foreach v $values {
            if {$key ne "corner" && ![string is double -strict $v]} {
                return -code error "budget: $file line $n: \"$v\" is not a number"
            }
        }
        switch -- $key {
            corner {
                set corner $values
                dict set corners $corner {}
            }
            array_rms_mv - white_mv - slow_mv {
                if {[llength $values] != 1} {
                    return -code error "budget: $file line $n: $key takes one value"
                }
                dict set corners $corner $key [lindex $values 0]
            }
            residual_mv {
                dict set corners $corner residual_mv [concat [Get $corners $corner residual_mv] $values]
            }
            drift_mv - dv_drift_mv {
                if {[llength $values] != [llength $points]} {
                    return -code error "budget: $file line $n: $key takes [llength $points] values"
                }
                if {$key eq "drift_mv"} {
                    dict set corners $corner drift_mv [concat [Get $corners $corner drift_mv] [list $values]]
                } else {
                    dict set corners $corner dv_drift_mv $values
                }
            }
            default {
                return -code error "budget: $file line $n: unknown key \"$key\""
            }
        }
        if {$corner eq ""} {
            return -code error "budget: $file line $n: a value before any corner line"
        }
    }
    if {[dict size $corners] == 0} {
        return -code error "budget: $file names no corner"
    }
    dict for {name c} $corners {
        foreach key {array_rms_mv white_mv slow_mv residual_mv drift_mv dv_drift_mv} {
            if {![dict exists $c $key]} {
                return -code error "budget: corner $name in $file has no $key"
            }
        }
    }
    return $corners
}

# One budget for one corner's measured inputs. Die d takes measured residual and drift die d modulo
# their counts; its 64 taps are Gaussian with sigma array_rms_mv sqrt(2), so four-cell means give the
# measured rms dV. dV moves at each point by a Gaussian of that point's dv_drift_mv, per challenge.
proc budget::run {words inputs {opts {}}} {
    variable base
    variable points
    variable spare
    set o [dict merge $base $opts]
    dict with o {}
    dict with inputs {}
    expr {srand($seed)}
    set spare {}
    set sigma_cell [expr {$array_rms_mv * sqrt(2.0)}]
    set cells {}
    foreach w $words {
        lappend cells [challenges::cells $w]
    }

    set intra {}
    set inter {}
    set sig {}
    for {set d 0} {$d < $dies} {incr d} {
        set taps {}
        set ptaps {}
        for {set i 0} {$i < 64} {incr i} {lappend taps [expr {$sigma_cell * [gauss]}]}
        for {set i 0} {$i < 64} {incr i} {lappend ptaps [expr {$sigma_cell * [gauss]}]}
        set res [lindex $residual_mv [expr {$d % [llength $residual_mv]}]]
        set pres [lindex $residual_mv [expr {($d + 1) % [llength $residual_mv]}]]
        set drifts [lindex $drift_mv [expr {$d % [llength $drift_mv]}]]
        set dvs {}
        set pdvs {}
        set sum2 0.0
        foreach c $cells {
            set v [dv $taps $c]
            lappend dvs $v
            lappend pdvs [dv $ptaps $c]
            set sum2 [expr {$sum2 + $v * $v}]
        }
        lappend sig [expr {sqrt($sum2 / [llength $dvs])}]

        set ref [respond $dvs $res $slow_mv $white_mv $votes]
        set row {}
        foreach drift $drifts move $dv_drift_mv {
            set moved {}
            foreach v $dvs {lappend moved [expr {$v + $move * [gauss]}]}
            lappend row [hd $ref [respond $moved [expr {$res + $drift}] $slow_mv $white_mv $votes]]
        }
        lappend intra $row
        lappend inter [hd $ref [respond $pdvs $pres $slow_mv $white_mv $votes]]
    }

    set flat [concat {*}$intra]
    lassign [worst $flat] wintra widx
    return [dict create \
        sigma_mv [expr {[tcl::mathop::+ {*}$sig] / $dies}] \
        p_mean [expr {[tcl::mathop::+ {*}$flat] / [llength $flat]}] \
        worst_intra $wintra \
        worst_die [expr {$widx / [llength $points]}] \
        worst_at [lindex $points [expr {$widx % [llength $points]}]] \
        inter_mean [expr {[tcl::mathop::+ {*}$inter] / $dies}]]
}

proc budget::main {inputs_file chal_file} {
    set words [challenges::read $chal_file]
    if {[llength $words] != 256} {
        return -code error "budget: $chal_file holds [llength $words] challenges, not 256"
    }
    set corners [read_inputs $inputs_file]
    puts "Burrid budget from measured terms ($inputs_file), a calculation, not a simulation"
    puts "40 dies x 8 (V, T) points x 256 challenges, majority of 7, seeds 1223 11 222"
    puts [format "%-8s %8s %7s %10s %9s %s" corner sigma_mV p_% worst_HD_% inter_HD "worst at (die V T), seeds 11 222"]
    set worst 0.0
    dict for {name inputs} $corners {
        set r [run $words $inputs]
        set others {}
        foreach seed {11 222} {
            set x [dict get [run $words $inputs [list seed $seed]] worst_intra]
            lappend others [format %.2f [expr {100 * $x}]]
            if {$x > $worst} {set worst $x}
        }
        if {[dict get $r worst_intra] > $worst} {set worst [dict get $r worst_intra]}
        puts [format "%-8s %8.2f %7.2f %10.2f %9.3f %s" $name [dict get $r sigma_mv] \
            [expr {100 * [dict get $r p_mean]}] [expr {100 * [dict get $r worst_intra]}] \
            [dict get $r inter_mean] "[dict get $r worst_die] [dict get $r worst_at], $others"]
    }
    puts [format "worst intra-HD %.2f %% (limit 8, design target 6)" [expr {100 * $worst}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set inputs [file join $root tests cases budget_inputs.txt]
    set chal [file join $root tests cases challenges.txt]
    if {[llength $::argv] > 2} {
        puts stderr "usage: tclsh tcl/budget.tcl ?inputs? ?challenges?"
        exit 2
    }
    if {[llength $::argv] >= 1} {set inputs [lindex $::argv 0]}
    if {[llength $::argv] == 2} {set chal [lindex $::argv 1]}
    if {[catch {budget::main $inputs $chal} msg]} {
        puts stderr $msg
        exit 1
    }
}
