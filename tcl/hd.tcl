# ------------------------------------------------------------------------------
# hd.tcl  Hamming distances of model response files
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide burrid_hd 1.0

namespace eval hd {
    variable reference 1p2_27
    variable point_pattern {^[0-9]+(p[0-9]+)?_m?[0-9]+(p[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Bit strings
# ------------------------------------------------------------------------------

proc hd::Check {bits what} {
    if {$bits eq ""} {
        return -code error "hd: $what is empty"
    }
    if {![regexp {^[01]+$} $bits]} {
        return -code error "hd: $what holds a character other than 0 and 1"
    }
}

proc hd::distance {a b} {
    Check $a "the first bit string"
    Check $b "the second bit string"
    if {[string length $a] != [string length $b]} {
        return -code error "hd: bit strings of lengths [string length $a] and [string length $b]"
    }
    set n 0
    foreach x [split $a ""] y [split $b ""] {
        if {$x ne $y} {incr n}
    }
    return [expr {double($n) / [string length $a]}]
}

proc hd::uniformity {bits} {
    Check $bits "the bit string"
    set ones [string length [string map {0 ""} $bits]]
    return [expr {double($ones) / [string length $bits]}]
}

# per challenge, the fraction of dies that answer 1
proc hd::aliasing {dies} {
    if {[llength $dies] < 2} {
        return -code error "hd: bit-aliasing needs at least two dies, not [llength $dies]"
    }
    set length [string length [lindex $dies 0]]
    set i 0
    foreach bits $dies {
        Check $bits "die $i"
        if {[string length $bits] != $length} {
            return -code error "hd: die $i has [string length $bits] bits, die 0 has $length"
        }
        incr i
    }

    set count [lrepeat $length 0]
    foreach bits $dies {
        set k 0
        foreach bit [split $bits ""] {
            lset count $k [expr {[lindex $count $k] + $bit}]
            incr k
        }
    }

    set dies_n [llength $dies]
    set sum 0.0
    set sum2 0.0
    set min Inf
    set max -Inf
    foreach c $count {
        set f [expr {double($c) / $dies_n}]
        set sum [expr {$sum + $f}]
        set sum2 [expr {$sum2 + ($f - 0.5) ** 2}]
        if {$f < $min} {set min $f}
        if {$f > $max} {set max $f}
    }
    return [dict create mean [expr {$sum / $length}] min $min max $max \
        rms [expr {sqrt($sum2 / $length)}]]
}

# largest value and its key, the first one on a tie
proc hd::worst {values} {
    if {[catch {dict size $values} size]} {
        return -code error "hd: worst needs a dict, not \"$values\""
    }
    if {$size == 0} {
        return -code error "hd: worst of an empty dict"
    }
    set best {}
    dict for {key value} $values {
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
            return -code error "hd: the value of $key is not a number: \"$value\""
        }
        if {$best eq "" || $number > [lindex $best 0]} {
            set best [list $number $key]
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Response files
# ------------------------------------------------------------------------------

# Lines "<die> <point> <bits>", every line the same length. The dict keeps the order of the file,
# because hd::intra breaks ties by it.
proc hd::read {file} {
    variable point_pattern
    if {![file isfile $file] || ![file readable $file]} {
        return -code error "hd: no response file $file"
    }
    set f [open $file r]
    set text [::read $f]
    close $f

    set responses {}
    set first {}
    set seen {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} $line -> die point bits]} {
            return -code error "hd: $file line $n: not \"<die> <point> <bits>\": \"$line\""
        }
        if {![regexp $point_pattern $point]} {
            return -code error "hd: $file line $n: \"$point\" is not a point name such as 1p2_27"
        }
        if {![regexp {^[01]+$} $bits]} {
            return -code error "hd: $file line $n: the bits hold a character other than 0 and 1"
        }
        if {$first eq ""} {
            set first [list [string length $bits] $n]
        } elseif {[string length $bits] != [lindex $first 0]} {
            return -code error "hd: $file line $n: [string length $bits] bits, line [lindex $first 1]\
                has [lindex $first 0]"
        }
        set key [list $die $point]
        if {[dict exists $seen $key]} {
            return -code error "hd: $file line $n: $die at $point again, first on line [dict get $seen $key]"
        }
        dict set seen $key $n
        dict set responses $key $bits
    }

    if {[dict size $responses] == 0} {
        return -code error "hd: $file holds no responses"
    }
    return $responses
}

# ------------------------------------------------------------------------------
# Intra- and inter-die distances
# ------------------------------------------------------------------------------

proc hd::intra {responses die {reference {}}} {
    if {$reference eq ""} {
        set reference $::hd::reference
    }
    set key [list $die $reference]
    if {![dict exists $responses $key]} {
        return -code error "hd: die $die has no response at the reference $reference"
    }
    set ref [dict get $responses $key]

    set distances {}
    dict for {key bits} $responses {
        lassign $key name point
        if {$name ne $die || $point eq $reference} continue
        dict set distances $point [distance $ref $bits]
    }
    if {[dict size $distances] == 0} {
        return -code error "hd: die $die has no point other than the reference $reference"
    }
    return [worst $distances]
}

proc hd::inter {responses a b {point {}}} {
    if {$point eq ""} {
        set point $::hd::reference
    }
    if {$a eq $b} {
        return -code error "hd: inter-die distance of die $a with itself"
    }
    foreach die [list $a $b] {
        if {![dict exists $responses [list $die $point]]} {
            return -code error "hd: die $die has no response at $point"
        }
    }
    return [distance [dict get $responses [list $a $point]] [dict get $responses [list $b $point]]]
}
