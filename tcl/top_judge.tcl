# ------------------------------------------------------------------------------
# top_judge.tcl  function rows and dV figures of the top bench
# ------------------------------------------------------------------------------

namespace eval top_judge {
    variable threshold 1.5e-3
    # trim session against challenge run, challenge 0 before its first vote; array sigma is near 5 mV
    variable same_die_tolerance 0.2e-3
}

# A sequencer line into a dict with keys k chal start_ns resp valid err timeout votes cmp_ns (a list of 7).
# Anything malformed is an error.
proc top_judge::parse_line {line} {
    set re {^BURRID k=(\d+) chal=([0-9a-f]{16}) start_ns=([0-9.]+) resp=([01]) valid=([01]) err=([01]) timeout=([01]) votes=([01-]{7}) cmp_ns=(\S+)$}
    if {![regexp $re [string trim $line] -> k chal start resp valid err timeout votes times]} {
        error "top_judge: not a sequencer result line: '$line'"
    }
    if {![string is double -strict $start]} { error "top_judge: bad start time '$start' in '$line'" }
    set ts [split $times ,]
    if {[llength $ts] != 7} { error "top_judge: cmp_ns has [llength $ts] times, not 7: '$line'" }
    foreach t $ts {
        if {$t ne "-" && ![string is double -strict $t]} { error "top_judge: bad time '$t' in '$line'" }
    }
    return [dict create k $k chal $chal start_ns $start resp $resp valid $valid err $err timeout $timeout \
        votes [split $votes ""] cmp_ns $ts]
}

# Reads ngspice 'wrdata' output of one vector: lines "time value". Returns {times values}, times rising.
proc top_judge::read_wave {path} {
    set f [open $path r]
    set times {}
    set values {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line} nf] || $nf != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            close $f
            error "top_judge: $path line $n is not 'time value': '$line'"
        }
        lassign $line t v
        if {[llength $times] && $t < [lindex $times end]} {
            close $f
            error "top_judge: $path line $n goes back in time"
        }
        lappend times $t
        lappend values $v
    }
    close $f
    if {[llength $times] < 2} { error "top_judge: $path holds fewer than two samples" }
    return [list $times $values]
}

# The value of a wave {times values} at time t (seconds), linear between samples. Outside the wave: error.
proc top_judge::at {wave t} {
    lassign $wave times values
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "top_judge: time $t lies outside the wave ([lindex $times 0] to [lindex $times end])"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Judges parsed lines against the dV wave, read lead seconds before each sample edge. A challenge is
# judged when abs(dV) exceeds the threshold at all seven comparisons, and wrong when RESP or a vote
# disagrees with the sign of dV. A challenge without a valid answer counts judged and wrong, so that a
# macro that does not answer fails the row. Returns a dict: judged, wrong, rows (k, dv_mv, judged,
# wrong, why a challenge), dv_shift (V, the largest change of dV from the first comparison of a
# challenge to a later one, over the challenges with seven comparisons) and dv_shift_k.
proc top_judge::judge {results wave {lead 0.0}} {
    variable threshold
    if {![string is double -strict $lead] || $lead < 0} { error "top_judge: bad lead time '$lead'" }
    set judged 0
    set wrong 0
    set rows {}
    set shift 0.0
    set shift_k ""
    foreach r $results {
        set dvs {}
        set why ""
        set ok [expr {[dict get $r valid] == 1 && [dict get $r err] == 0 && [dict get $r timeout] == 0}]
        if {!$ok} { set why "no valid answer" }
        foreach t [dict get $r cmp_ns] vote [dict get $r votes] {
            if {$t eq "-" || $vote eq "-"} {
                set ok 0
                set why "a comparison missing"
                lappend dvs {}
                continue
            }
            lappend dvs [top_judge::at $wave [expr {$t * 1e-9 - $lead}]]
        }
        if {!$ok} {
            incr judged
            incr wrong
            lappend rows [dict create k [dict get $r k] dv_mv {} judged 1 wrong 1 why $why]
            continue
        }
        foreach dv [lrange $dvs 1 end] {
            set d [expr {abs($dv - [lindex $dvs 0])}]
            if {$d > $shift} {
                set shift $d
                set shift_k [dict get $r k]
            }
        }
        set small 0
        foreach dv $dvs { if {abs($dv) <= $threshold} { set small 1 } }
        set is_wrong 0
        if {!$small} {
            foreach dv $dvs vote [dict get $r votes] {
                if {($dv > 0) != ($vote == 1)} { set is_wrong 1; set why "a decision against the sign of dV" }
            }
            if {([lindex $dvs 0] > 0) != ([dict get $r resp] == 1)} { set is_wrong 1; set why "RESP against the sign of dV" }
            incr judged
            incr wrong $is_wrong
        } else {
            set why "abs(dV) at or under 1.5 mV: not judged"
        }
        set mv {}
        foreach dv $dvs { lappend mv [format %.3f [expr {$dv * 1e3}]] }
        lappend rows [dict create k [dict get $r k] dv_mv $mv judged [expr {!$small}] wrong $is_wrong why $why]
    }
    return [dict create judged $judged wrong $wrong rows $rows dv_shift $shift dv_shift_k $shift_k]
}

# dV of the first result's first comparison, lead seconds before its sample edge.
proc top_judge::first_dv {results wave {lead 0.0}} {
    if {![llength $results]} { error "top_judge: no results" }
    set t [lindex [dict get [lindex $results 0] cmp_ns] 0]
    if {$t eq "-"} { error "top_judge: the first challenge has no first comparison" }
    return [top_judge::at $wave [expr {$t * 1e-9 - $lead}]]
}
