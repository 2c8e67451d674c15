# ------------------------------------------------------------------------------
# replay.tcl  controller events to PWL sources, CMP back
# ------------------------------------------------------------------------------

namespace eval replay {
    # d_cosim's output delay and the dac_bridge's edge, which the sources copy
    variable delay_ns 1.0
    variable edge_ns 1.0
}

# ------------------------------------------------------------------------------
# Controller events
# ------------------------------------------------------------------------------

# burrid_replay's event file, one line a change: "t_ns sel_hi sel_lo cmp_clk trim cal sleep" with SEL
# halves and TRIM in hex. Lines before 1 ns may hold X (the flops before reset), read as 0, which is
# what d_cosim takes an output to be until its first known value. Returns a list of
# {t_ns sel_hi sel_lo cmp_clk trim cal sleep} with numbers.
proc replay::read_events {path} {
    set f [open $path r]
    set records {}
    set n 0
    set last -1.0
    set re {^([0-9]+\.[0-9]+) ([0-9a-fxz]{8}) ([0-9a-fxz]{8}) ([01xz]) ([0-9a-fxz]{2}) ([01xz]) ([01xz])$}
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {![regexp $re $line -> t hi lo clk trim cal sleep]} {
            close $f
            error "replay: $path line $n is not an event: '$line'"
        }
        if {$t < $last} {
            close $f
            error "replay: $path line $n goes back in time"
        }
        set last $t
        if {[regexp {[xz]} "$hi$lo$clk$trim$cal$sleep"]} {
            if {$t >= 1.0} {
                close $f
                error "replay: $path line $n holds an unknown level at $t ns"
            }
            foreach field {hi lo clk trim cal sleep} { set $field [string map {x 0 z 0} [set $field]] }
        }
        lappend records [list $t [expr {"0x$hi"}] [expr {"0x$lo"}] $clk [expr {"0x$trim"}] $cal $sleep]
    }
    close $f
    if {![llength $records]} { error "replay: $path holds no event" }
    return $records
}

# The bench pins in the order of the circuit's sources.
proc replay::pins {} {
    set pins {}
    for {set k 63} {$k >= 0} {incr k -1} { lappend pins sel$k }
    lappend pins cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 cal sleep
    return $pins
}

# The level of every pin in one event record, as a dict.
proc replay::levels {record} {
    lassign $record t hi lo clk trim cal sleep
    set levels [dict create cmp_clk $clk cal $cal sleep $sleep]
    for {set k 0} {$k < 32} {incr k} {
        dict set levels sel$k [expr {($lo >> $k) & 1}]
        dict set levels sel[expr {$k + 32}] [expr {($hi >> $k) & 1}]
    }
    for {set i 0} {$i < 6} {incr i} {
        dict set levels trim$i [expr {($trim >> $i) & 1}]
    }
    return $levels
}

# Per pin, the list of {t_ns level} changes; every pin starts low.
proc replay::changes {records} {
    set now [dict create]
    set out [dict create]
    foreach pin [replay::pins] {
        dict set now $pin 0
        dict set out $pin {}
    }
    foreach record $records {
        set t [lindex $record 0]
        dict for {pin level} [replay::levels $record] {
            if {$level != [dict get $now $pin]} {
                dict set now $pin $level
                dict lappend out $pin [list $t $level]
            }
        }
    }
    return $out
}

# A source value: dc 0 for a pin that never moves, else a PWL of ramps that start delay_ns after each
# change and last edge_ns, between 0 and the level expression high.
proc replay::pwl {changes high} {
    variable delay_ns
    variable edge_ns
    if {![llength $changes]} { return "dc 0" }
    set points [list 0 0]
    set level 0
    set free 0.0
    foreach change $changes {
        lassign $change t new
        set start [expr {$t + $delay_ns}]
        if {$start <= $free} {
            error "replay: a change at $t ns comes before the last ramp has ended"
        }
        set from [expr {$level ? $high : 0}]
        set to [expr {$new ? $high : 0}]
        lappend points [format %.3fn $start] $from
        set free [expr {$start + $edge_ns}]
        lappend points [format %.3fn $free] $to
        set level $new
    }
    return "pwl([join $points])"
}

# The time of the last event, in ns.
proc replay::last_event {records} {
    return [lindex $records end 0]
}

# ------------------------------------------------------------------------------
# CMP back to the controller
# ------------------------------------------------------------------------------

# The logic level of a wave {times values} (seconds, volts) against threshold, as "t_ns bit" lines: the
# level at the start, then each crossing, found between samples by linear interpolation, each delay_ns
# later, as the adc_bridge passes them on.
proc replay::crossings {wave threshold} {
    variable delay_ns
    lassign $wave times values
    if {[llength $times] < 2} { error "replay: fewer than two samples of CMP" }
    set level [expr {[lindex $values 0] > $threshold}]
    set lines {}
    if {$level} { lappend lines [format "%.3f 1" $delay_ns] }
    for {set i 1} {$i < [llength $times]} {incr i} {
        set v [lindex $values $i]
        set now [expr {$v > $threshold}]
        if {$now == $level} continue
        set t0 [lindex $times [expr {$i - 1}]]
        set v0 [lindex $values [expr {$i - 1}]]
        set t1 [lindex $times $i]
        set t [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v - $v0)}]
        lappend lines [format "%.3f %d" [expr {$t * 1e9 + $delay_ns}] $now]
        set level $now
    }
    return $lines
}
