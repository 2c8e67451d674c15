# Burrid reliability budget: a Monte-Carlo calculation from the block targets, not a simulation.
#
#     tclsh tcl/budget.tcl ?challenge file?      (default tests/cases/challenges.txt; `make budget`)
#
# It checks the design review's R3 on the intra_hd row's own statistic: the worst of 40 dies, each
# the worst of 8 (V, T) points, each a count over the 256 fixed challenges (Burrid: architecture,
# section Budgets that close the reliability chain). Statistics, all in mV:
#
#   die        64 cell taps, independent Gaussian, sigma_cell (7) each; they do not move with V or T
#              (the tap rests on threshold mismatch). A challenge's dV is the mean of its four A taps
#              less the mean of its four B taps.
#   trim       residual offset at 1.2 V 27 C uniform within +-residual (0.6, half the central step).
#   drift      at each of the 8 other points of {1.08, 1.2, 1.32} V x {0, 27, 70} C, per die:
#                d = -(pair + loads + latch) (V/1.2 - 1)       DAC correction fed from VDDA: it
#                                                             cancels the raw offset and scales
#                                                             with the supply (10% at the ends)
#                  + latch (A(27)/A(T) - 1)                   latch share referred through the
#                                                             preamp gain: -21% at 70 C, +17% at 0 C
#                  + loads ((T + 273.15)/300.15 - 1)           load mismatch scales with n Ut
#              with the raw offset parts Gaussian per die: pair 1.0, loads 0.2, latch 0.3 (the
#              architecture's targets; the pair itself does not drift). This shape is then scaled
#              by one factor for all dies so that the worst |d| over the 40 dies and 8 points equals
#              the drift target (0.25 mV, the worst-die target); the unscaled worst is printed too.
#   noise      slow noise common to the votes, Gaussian per challenge and point (0.15), and white
#              noise per vote (0.4); a bit is the majority of 7 comparisons of
#              dV + residual + d + slow + white > 0. The reference response at 1.2 V 27 C has its
#              own noise draws and no drift.
#   inter-HD   each die against a partner die with its own taps, residual and noise, both at the
#              reference point.
#
# All draws come from Tcl's rand() seeded once a run (seed 1223), die parameters first, then the
# noise, so that the alternative budgets see the same dice scaled (common random numbers).

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] challenges.tcl]

namespace eval budget {
    variable base {
        sigma_cell 7.0
        residual 0.6
        drift 0.25
        slow 0.15
        white 0.4
        votes 7
        dies 40
        seed 1223
    }
    variable raw {pair 1.0 loads 0.2 latch 0.3}
    # The preamp gain against 27 C.
    variable gain {0 1.17 27 1.0 70 0.79}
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

# dV of one challenge: its cells {{A cells} {B cells}} on a die's 64 taps (A taps 0-31, B 32-63).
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

# The unscaled drift of a die (dict pair loads latch, mV) at supply v (V) and temperature t (C).
proc budget::drift_shape {parts v t} {
    variable gain
    if {![dict exists $gain $t]} {
        return -code error "budget: no preamp gain at $t C"
    }
    set pair [dict get $parts pair]
    set loads [dict get $parts loads]
    set latch [dict get $parts latch]
    return [expr {-($pair + $loads + $latch) * ($v / 1.2 - 1.0)
                  + $latch * (1.0 / [dict get $gain $t] - 1.0)
                  + $loads * (($t + 273.15) / 300.15 - 1.0)}]
}

# The majority bit of votes comparisons: 1 when more than half are 1.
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

# Responses of a die at one point: one bit per dV, each the majority of votes noisy comparisons.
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

# Fractional Hamming distance of two equal-length bit lists.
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

# The largest value of a list and its index (the first, on a tie).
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

# One budget: opts overrides the base; words are the challenges. Returns a dict of results.
proc budget::run {words {opts {}}} {
    variable base
    variable raw
    variable points
    variable spare
    set o [dict merge $base $opts]
    dict with o {}
    expr {srand($seed)}
    set spare {}
    set cells {}
    foreach w $words {
        lappend cells [challenges::cells $w]
    }

    # Die parameters: taps, residual and raw offset parts for each die, then the partner's taps
    # and residual.
    set dies_p {}
    for {set d 0} {$d < $dies} {incr d} {
        set taps {}
        set ptaps {}
        for {set i 0} {$i < 64} {incr i} {lappend taps [expr {$sigma_cell * [gauss]}]}
        for {set i 0} {$i < 64} {incr i} {lappend ptaps [expr {$sigma_cell * [gauss]}]}
        set res [expr {$residual * (2.0 * rand() - 1.0)}]
        set pres [expr {$residual * (2.0 * rand() - 1.0)}]
        set parts {}
        foreach {name sigma} $raw {
            dict set parts $name [expr {$sigma * [gauss]}]
        }
        set dvs {}
        set pdvs {}
        foreach c $cells {
            lappend dvs [dv $taps $c]
            lappend pdvs [dv $ptaps $c]
        }
        set drifts {}
        foreach p $points {
            lappend drifts [drift_shape $parts {*}$p]
        }
        lappend dies_p [dict create dvs $dvs pdvs $pdvs res $res pres $pres drifts $drifts]
    }

    # Scale the drift shape so that its worst die at its worst point meets the target.
    set phys 0.0
    foreach die $dies_p {
        foreach x [dict get $die drifts] {
            if {abs($x) > $phys} {set phys [expr {abs($x)}]}
        }
    }
    set scale [expr {$phys > 0 ? $drift / $phys : 0.0}]

    set sig {}
    set intra {}       ;# per die, per point
    set inter {}
    foreach die $dies_p {
        set dvs [dict get $die dvs]
        set sum2 0.0
        foreach v $dvs {set sum2 [expr {$sum2 + $v * $v}]}
        lappend sig [expr {sqrt($sum2 / [llength $dvs])}]
        set res [dict get $die res]
        set ref [respond $dvs $res $slow $white $votes]
        set row {}
        foreach d [dict get $die drifts] {
            set bits [respond $dvs [expr {$res + $scale * $d}] $slow $white $votes]
            lappend row [hd $ref $bits]
        }
        lappend intra $row
        set pref [respond [dict get $die pdvs] [dict get $die pres] $slow $white $votes]
        lappend inter [hd $ref $pref]
    }

    # Figures.
    set n [llength $intra]
    set flat [concat {*}$intra]
    set pmean [expr {[tcl::mathop::+ {*}$flat] / [llength $flat]}]
    set permean {}
    for {set k 0} {$k < [llength $points]} {incr k} {
        set s 0.0
        foreach row $intra {set s [expr {$s + [lindex $row $k]}]}
        lappend permean [expr {$s / $n}]
    }
    lassign [worst $permean] pworstpt kpt
    lassign [worst $flat] wintra widx
    return [dict create \
        sigma_mv [expr {[tcl::mathop::+ {*}$sig] / $n}] \
        p_mean $pmean \
        p_worst_point $pworstpt \
        worst_point_of_mean [lindex $points $kpt] \
        worst_intra $wintra \
        worst_die [expr {$widx / [llength $points]}] \
        worst_at [lindex $points [expr {$widx % [llength $points]}]] \
        inter_mean [expr {[tcl::mathop::+ {*}$inter] / $n}] \
        inter_min [tcl::mathfunc::min {*}$inter] \
        inter_max [tcl::mathfunc::max {*}$inter] \
        drift_phys $phys \
        drift_scale $scale \
        options $o]
}

proc budget::main {file} {
    set words [challenges::read $file]
    if {[llength $words] != 256} {
        return -code error "budget: $file holds [llength $words] challenges, not 256"
    }
    set t0 [clock milliseconds]
    puts "Burrid budget: a calculation from the block targets, not a simulation (tcl/budget.tcl)"
    puts "40 dies x 8 (V, T) points x [llength $words] challenges of $file, majority of 7, seed 1223"
    puts [format "%-20s %8s %8s %9s %10s %9s %9s %s" budget \
        sigma_mV p_% p_wpt_% worst_HD_% inter_HD drift_mV "worst at (die V T)"]
    set phys ""
    foreach {label opts} {
        "base (targets)" {}
        "white 0.6 mV" {white 0.6}
        "drift 0.5 mV" {drift 0.5}
        "sigma_cell 5 mV" {sigma_cell 5.0}
        "all three" {white 0.6 drift 0.5 sigma_cell 5.0}
    } {
        set r [run $words $opts]
        puts [format "%-20s %8.2f %8.2f %9.2f %10.2f %9.3f %9.2f %s" $label \
            [dict get $r sigma_mv] [expr {100 * [dict get $r p_mean]}] \
            [expr {100 * [dict get $r p_worst_point]}] [expr {100 * [dict get $r worst_intra]}] \
            [dict get $r inter_mean] [dict get [dict get $r options] drift] \
            "[dict get $r worst_die] [dict get $r worst_at]"]
        if {$phys eq ""} {
            set phys [dict get $r drift_phys]
            set base $r
        }
    }
    puts "columns: sigma_mV rms dV mean over dies; p_% flip probability, mean over dies and points;"
    puts "  p_wpt_% the same at the worst point ([dict get $base worst_point_of_mean] V C in the base);"
    puts "  worst_HD_% worst intra-HD over 40 dies x 8 points (limit 8, stretch 3); inter_HD mean"
    puts "  over 40 die pairs (limit 0.45 to 0.55; base range [format %.3f [dict get $base inter_min]]\
          to [format %.3f [dict get $base inter_max]]); drift_mV the worst-die drift the shape is scaled to"
    puts "drift shape from the stated sensitivities alone: worst |d| [format %.3f $phys] mV over\
          40 dies x 8 points (scaled by [format %.3f [dict get $base drift_scale]] in the base)"
    set spread {}
    set physs {}
    foreach seed {11 222 3333 44444} {
        set r [run $words [list seed $seed]]
        lappend spread [format %.2f [expr {100 * [dict get $r worst_intra]}]]
        lappend physs [format %.3f [dict get $r drift_phys]]
    }
    puts "base budget with seeds 11 222 3333 44444 (the spread of the worst-of-320 statistic):"
    puts "  worst_HD_% $spread; unscaled worst drift mV $physs"
    puts "run time [expr {([clock milliseconds] - $t0) / 1000.0}] s"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set file [file join [file dirname [file dirname [file normalize [info script]]]] \
        tests cases challenges.txt]
    if {[llength $::argv] == 1} {
        set file [lindex $::argv 0]
    } elseif {[llength $::argv] > 1} {
        puts stderr "usage: tclsh tcl/budget.tcl ?challenge file?"
        exit 2
    }
    if {[catch {budget::main $file} msg]} {
        puts stderr $msg
        exit 1
    }
}
