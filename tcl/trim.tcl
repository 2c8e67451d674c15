# ------------------------------------------------------------------------------
# trim.tcl  production trim search, check and record
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide burrid_trim 1.0

namespace eval trim {
    namespace export search write_code read_code
    variable top 63 ;# largest code of the 6-bit DAC
}

# One read: evaluate the code, validate the answer, append {code resp} to the caller's history.
proc trim::Read {evaluate code historyVar logchan} {
    upvar 1 $historyVar history
    set answer [{*}$evaluate $code]
    if {[catch {dict size $answer}]} {
        return -code error -errorcode [list TRIM READ $code] \
            "trim: garbled answer at code $code: not a dict: $answer"
    }
    foreach key {resp valid err timeout} {
        if {![dict exists $answer $key]} {
            return -code error -errorcode [list TRIM READ $code] \
                "trim: garbled answer at code $code: no key $key in {$answer}"
        }
        if {[dict get $answer $key] ni {0 1}} {
            return -code error -errorcode [list TRIM READ $code] \
                "trim: garbled answer at code $code: $key = [dict get $answer $key], not 0 or 1"
        }
    }
    if {[dict get $answer timeout] != 0} {
        return -code error -errorcode [list TRIM READ $code] \
            "trim: time-out waiting for VALID at code $code"
    }
    if {[dict get $answer err] != 0} {
        return -code error -errorcode [list TRIM READ $code] \
            "trim: ERR set at code $code (the START was refused)"
    }
    if {[dict get $answer valid] != 1} {
        return -code error -errorcode [list TRIM READ $code] \
            "trim: VALID low at code $code"
    }
    set resp [dict get $answer resp]
    lappend history [list $code $resp]
    if {$logchan ne ""} {
        puts $logchan "trim: code $code resp $resp"
    }
    return $resp
}

# trim::search evaluate ?-log chan?
# Returns a dict: code (the trimmed code), reads (how many evaluations), history (the {code resp}
# reads in order), fallback (1 when the check's re-reads disagreed and the fallback kept the code).
proc trim::search {evaluate args} {
    variable top
    set log ""
    if {[llength $args] == 2 && [lindex $args 0] eq "-log"} {
        set log [lindex $args 1]
    } elseif {[llength $args] != 0} {
        return -code error "wrong # args: should be \"trim::search evaluate ?-log chan?\""
    }
    set history {}

    # Successive approximation, bit 5 down to 0: keep the bit while the die still reads 0
    # (under-corrected). Every code tried lies in 1..63.
    set c 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set try [expr {$c | (1 << $bit)}]
        if {[Read $evaluate $try history $log] == 0} {
            set c $try
        }
    }
    # Code 0 is never read and code 63 has no c + 1: a search that ends on either has met the end
    # of the span, and the offset is beyond what the trim can cancel.
    if {$c == 0 || $c == $top} {
        return -code error -errorcode [list TRIM RAIL $c] \
            "trim: code railed at $c (offset beyond the span)"
    }

    # Final check: c reads 0 and c + 1 reads 1.
    #
    # Both codes were already read once in the search: c read 0 (it was kept), and c + 1 (c with its
    # trailing ones cleared and the next bit set) was tried when that bit was rejected, and read 1.
    # With a voted noise n on each read, those two reads alone bound the residual with CAL low:
    #     c read 0:      Vos + K(c) - step/2 + n1 <= 0    ->  r(c) <= step/2 - n1
    #     c + 1 read 1:  Vos + K(c) + step/2 + n2 >  0    ->  r(c) >  -step/2 - n2
    # so |r(c)| <= step/2 + N whatever the re-reads say, N being the largest noise on a read.
    #
    # A re-read that disagrees means a code sits within the noise of the decision threshold; it is
    # not a faulty die. Re-read c gives 1: c is at the threshold, r(c) is about +step/2 and r(c - 1)
    # about -step/2, equally near. Re-read c + 1 gives 0: c + 1 is at the threshold, r(c) is about
    # -step/2 and r(c + 1) about +step/2, again equally near. Either way code c is kept, and its
    # worst case is the bound above: step/2 + N. With step 1.2 mV and voted noise 0.15 mV rms,
    # the residual passes 1 mV only when a search read had noise beyond 0.4 mV (2.7 sigma, 0.4% a
    # read) in the unlucky direction. Failing such a die instead (the first form of this check)
    # rejected about 2 x 0.15 / (sqrt(pi) x 1.2) = 14% of good dies; tests/trim.test (case
    # trim-6.2, a stand-in comparator) counts 26 such dies of 200 and fails none of them now.
    # (With the trim pair's tanh, step is the local step at c.)
    #
    # The fallback keeps c only if c - 1 reads 0 and c + 2 reads 1: then the decision changes
    # within the three codes around c however the noisy reads fell (c - 1 read 0 gives
    # r(c) <= 3 step/2 - n, c + 2 read 1 gives r(c) > -3 step/2 - n), which a comparator much
    # noisier than half a step, a non-monotonic DAC or an intermittent comparator fails. Code 62
    # has no c + 2 in range and fails the die when its check disagrees.
    set r0 [Read $evaluate $c history $log]
    set r1 [Read $evaluate [expr {$c + 1}] history $log]
    set fallback 0
    if {!($r0 == 0 && $r1 == 1)} {
        set fallback 1
        if {$c + 2 > $top} {
            return -code error -errorcode [list TRIM CHECK $c] \
                "trim: check failed at code $c (re-reads $r0 $r1); the fallback needs code\
                 [expr {$c + 2}], beyond the span"
        }
        set below [Read $evaluate [expr {$c - 1}] history $log]
        if {$below != 0} {
            return -code error -errorcode [list TRIM CHECK $c] \
                "trim: check failed at code $c (re-reads $r0 $r1) and code [expr {$c - 1}] reads 1"
        }
        set above [Read $evaluate [expr {$c + 2}] history $log]
        if {$above != 1} {
            return -code error -errorcode [list TRIM CHECK $c] \
                "trim: check failed at code $c (re-reads $r0 $r1) and code [expr {$c + 2}] reads 0"
        }
    }
    if {$log ne ""} {
        puts $log "trim: code $c after [llength $history] reads[expr {$fallback ? { (fallback)} : {}}]"
    }
    return [dict create code $c reads [llength $history] history $history fallback $fallback]
}

# The trim record: a text file, one line a trimmed die, appended to (never rewritten):
#     die=<die> <key>=<value> ... code=<c>
# die first, then the conditions dict in its own order (e.g. corner=tt vdd=1.2 temp=27), then the
# code in decimal, 0 to 63. Fields are separated by one space; no key or value may be empty or hold
# white space or '=', and the keys die and code are reserved. A die trimmed again gets a later line;
# the last line for a die is its code.
proc trim::write_code {file die conditions code} {
    set bad {^$|[\s=]}
    if {[regexp $bad $die]} {
        return -code error "trim: bad die name \"$die\""
    }
    if {[catch {dict size $conditions}]} {
        return -code error "trim: conditions are not a dict: $conditions"
    }
    if {![regexp {^(0|[1-9][0-9]?)$} $code] || $code > 63} {
        return -code error "trim: bad code \"$code\" (decimal, 0 to 63)"
    }
    set line "die=$die"
    dict for {key value} $conditions {
        if {[regexp $bad $key] || [regexp $bad $value] || $key in {die code}} {
            return -code error "trim: bad condition \"$key\" = \"$value\""
        }
        append line " $key=$value"
    }
    append line " code=$code"
    set f [open $file a]
    puts $f $line
    close $f
    return $line
}

# The code last written for a die in a trim record; an error when the die has no line or a line of
# the record is garbled.
proc trim::read_code {file die} {
    set f [open $file r]
    set text [read $f]
    close $f
    set n 0
    set found ""
    foreach line [split $text \n] {
        incr n
        if {$line eq ""} continue
        set fields {}
        foreach field [split $line " "] {
            if {![regexp {^([^\s=]+)=([^\s=]+)$} $field -> key value]} {
                return -code error "trim: garbled line $n of $file: $line"
            }
            dict set fields $key $value
        }
        if {![dict exists $fields die] || ![dict exists $fields code]
                || ![regexp {^(0|[1-9][0-9]?)$} [dict get $fields code]]
                || [dict get $fields code] > 63} {
            return -code error "trim: garbled line $n of $file: $line"
        }
        if {[dict get $fields die] eq $die} {
            set found [dict get $fields code]
        }
    }
    if {$found eq ""} {
        return -code error "trim: no code for die $die in $file"
    }
    return $found
}
