# top_judge.tcl: the measurements of the top bench, kept apart from the simulation so that they have tests
# (tests/top_judge.test).
#   top_judge::parse_line   one "BURRID k=..." line of the digital sequencer into a dict
#   top_judge::read_wave    a two-column ngspice wrdata file (time, dV) into sorted lists
#   top_judge::at           dV at a time, by linear interpolation between the two samples around it
#   top_judge::judge        the function rows: which challenges are judged, which are wrong
#
# The rows (Burrid: specification, locked rows function and function_judged): a challenge is judged when
# abs(dV) exceeds 1.5 mV at each of its seven comparisons, dV = V(node A) - V(node B) taken in the same
# transient at the comparison: the sequencer gives the edge that sampled CMP (the end of the evaluate cycle),
# and the caller gives how long before it the comparison started (one clock period, when CMP_CLK rose), so
# that dV is the input the latch decided on, before its kickback reaches the nodes; a judged challenge is wrong when
# RESP, or any of its seven decisions, disagrees with the sign of dV (design review R8).

namespace eval top_judge {
    variable threshold 1.5e-3 ;# volts: the rows' judging threshold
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

# Judges a list of parsed lines against the dV wave, reading dV lead seconds before each sample edge. Returns a dict: judged, wrong (counts), rows (one
# dict a challenge: k, dv_mv list, judged, wrong, why).
# A challenge without a valid decision (valid=0, err=1, timeout=1 or a missing vote) is counted judged and
# wrong: a macro that does not answer must fail the row, not drop out of it.
proc top_judge::judge {results wave {lead 0.0}} {
    variable threshold
    if {![string is double -strict $lead] || $lead < 0} { error "top_judge: bad lead time '$lead'" }
    set judged 0
    set wrong 0
    set rows {}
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
    return [dict create judged $judged wrong $wrong rows $rows]
}
