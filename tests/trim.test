# ------------------------------------------------------------------------------
# trim.test  production trim against a stand-in comparator
# ------------------------------------------------------------------------------
# The stand-in reads RESP = (Vos + Kcal(c) + n > 0), linear (K = step (c - 32)) or tanh
# (K = A tanh(step (c - 32) / A), A = 40 mV), with Kcal one half step lower and n Gaussian from a fixed
# seed; step 1.2 mV.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl trim.tcl]

namespace eval standin {
    variable vos 0.0     ;# input offset, mV
    variable step 1.2    ;# central step, mV
    variable sigma 0.0   ;# noise of one (voted) read, mV rms
    variable law linear  ;# linear or tanh
    variable amp 40.0    ;# tanh amplitude, mV
    variable maxnoise 0.0 ;# largest |n| drawn since the last setup
    variable spare {}
}

proc standin::setup {offset {noise 0.0} {kind linear}} {
    variable vos $offset
    variable sigma $noise
    variable law $kind
    variable maxnoise 0.0
}

proc standin::gauss {} {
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

# The correction at code x (x may be fractional), CAL low.
proc standin::K {x} {
    variable step
    variable law
    variable amp
    if {$law eq "tanh"} {
        return [expr {$amp * tanh($step * ($x - 32) / $amp)}]
    }
    return [expr {$step * ($x - 32)}]
}

proc standin::Kcal {c} {
    variable step
    variable law
    if {$law eq "tanh"} {
        return [K [expr {$c - 0.5}]]
    }
    return [expr {[K $c] - $step / 2.0}]
}

proc standin::residual {c} {
    variable vos
    return [expr {$vos + [K $c]}]
}

proc standin::evaluate {code} {
    variable vos
    variable sigma
    variable maxnoise
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "stand-in: code $code out of range"
    }
    set n 0.0
    if {$sigma > 0} {
        set n [expr {$sigma * [gauss]}]
        if {abs($n) > $maxnoise} {
            set maxnoise [expr {abs($n)}]
        }
    }
    set resp [expr {$vos + [Kcal $code] + $n > 0 ? 1 : 0}]
    return [dict create resp $resp valid 1 err 0 timeout 0]
}

# A scripted stand-in: codes up to thr read 0, above read 1, except that the k-th read (counting
# from 1 over the whole search) answers what the script dict says for k.
namespace eval scripted {
    variable thr 0
    variable script {}
    variable count 0
}
proc scripted::setup {threshold {answers {}}} {
    variable thr $threshold
    variable script $answers
    variable count 0
}
proc scripted::evaluate {code} {
    variable thr
    variable script
    variable count
    incr count
    set resp [expr {$code > $thr ? 1 : 0}]
    if {[dict exists $script $count]} {
        set resp [dict get $script $count]
    }
    return [dict create resp $resp valid 1 err 0 timeout 0]
}

# An evaluator whose k-th read returns the given answer in place of a good one.
proc broken {k answer code} {
    global brokencount
    incr brokencount
    if {$brokencount == $k} {
        return $answer
    }
    return [standin::evaluate $code]
}

proc trimerror {script} {
    set rc [catch {uplevel 1 $script} msg opts]
    if {$rc != 1} {
        return "no error: $msg"
    }
    return [list [lrange [dict get $opts -errorcode] 0 1] [string match "trim:*" $msg]]
}

# ---- Known answers, noiseless, linear law, step 1.2 mV ----

# Vos = -5.0 mV. With CAL high code c reads 1 when -5.0 + 1.2 (c - 32) - 0.6 > 0, i.e.
# c - 32 > 5.6 / 1.2 = 4.67: codes up to 36 read 0, 37 and above read 1. Code 36 leaves
# -5.0 + 4.8 = -0.2 mV with CAL low (37 would leave +1.0 mV). The search reads
# 32:0 (keep) 48:1 40:1 36:0 (keep) 38:1 37:1, then the check 36:0 37:1.
test trim-1.1 {known answer: Vos -5.0 mV gives code 36, residual -0.2 mV, and its reads} -setup {
    standin::setup -5.0
} -body {
    set r [trim::search standin::evaluate]
    list [dict get $r code] [format %.3f [standin::residual [dict get $r code]]] \
        [dict get $r reads] [concat {*}[dict get $r history]] [dict get $r fallback]
} -result {36 -0.200 8 {32 0 48 1 40 1 36 0 38 1 37 1 36 0 37 1} 0}

# Vos = +7.3 mV. Code c reads 1 when 7.3 + 1.2 (c - 32) - 0.6 > 0, i.e. c - 32 > -6.7 / 1.2 =
# -5.58: codes up to 26 read 0, 27 and above read 1. Code 26 leaves 7.3 - 7.2 = +0.1 mV
# (27 would leave +1.3 mV, 25 -1.1 mV).
test trim-1.2 {known answer: Vos +7.3 mV gives code 26, residual +0.1 mV} -setup {
    standin::setup 7.3
} -body {
    set r [trim::search standin::evaluate]
    list [dict get $r code] [format %.3f [standin::residual [dict get $r code]]]
} -result {26 0.100}

# Rounding, not truncation: Vos = +0.3 mV lies 0.3 mV above code 32's centre; code 32 leaves
# +0.3 mV, code 31 -0.9 mV. A truncating search (no half-step shift) would return 31.
# Vos = -0.3 mV: code 32 leaves -0.3 mV, 33 leaves +0.9 mV.
test trim-1.3 {offsets a quarter step off a code centre, both signs, round to the nearest code} -body {
    set out {}
    foreach vos {0.3 -0.3 12.3 -12.3} {
        standin::setup $vos
        set c [dict get [trim::search standin::evaluate] code]
        lappend out $c [format %.3f [standin::residual $c]]
    }
    set out
} -result {32 0.300 32 -0.300 22 0.300 42 -0.300}

# An offset in the middle of a step (on a code's centre): Vos = -2.4 mV is cancelled by code 34,
# Vos = +3.6 mV by code 29, both with no residual.
test trim-1.4 {offsets on a code centre, both signs: residual zero} -body {
    set out {}
    foreach vos {-2.4 3.6} {
        standin::setup $vos
        set c [dict get [trim::search standin::evaluate] code]
        lappend out $c [format %.3f [standin::residual $c]]
    }
    set out
} -result {34 0.000 29 0.000}

# An offset on a step edge: Vos = +0.6 mV sits half way between codes 32 (+0.6 mV) and 31
# (-0.6 mV); code 32 gives Vos + Kcal = 0, which reads 0 (RESP needs > 0), so 32 is kept.
# Vos = -0.6 mV: code 33 leaves +0.6 mV and reads 0 likewise. Both stay within +-step/2.
test trim-1.5 {offsets on a step edge: the tie goes to the upper code, residual +step/2} -body {
    set out {}
    foreach vos {0.6 -0.6} {
        standin::setup $vos
        set c [dict get [trim::search standin::evaluate] code]
        lappend out $c [format %.3f [standin::residual $c]]
    }
    set out
} -result {32 0.600 33 0.600}

# Codes 1 and 62 are the last usable ones: Vos = +37.2 mV is cancelled by code 1, Vos = -36.0 mV
# by code 62 (the fallback's c + 2 is not needed when the check agrees).
test trim-1.6 {the span's last codes, both signs} -body {
    set out {}
    foreach vos {37.2 -36.0} {
        standin::setup $vos
        lappend out [dict get [trim::search standin::evaluate] code]
    }
    set out
} -result {1 62}

# ---- Beyond the span: the die fails ----

test trim-2.1 {offset beyond the span, positive: rails at 0 and fails} -setup {
    standin::setup 45.0
} -body {
    list [trimerror {trim::search standin::evaluate}] \
        [catch {trim::search standin::evaluate} msg] $msg
} -result {{{TRIM RAIL} 1} 1 {trim: code railed at 0 (offset beyond the span)}}

test trim-2.2 {offset beyond the span, negative: rails at 63 and fails} -setup {
    standin::setup -45.0
} -body {
    list [trimerror {trim::search standin::evaluate}] \
        [catch {trim::search standin::evaluate} msg] $msg
} -result {{{TRIM RAIL} 1} 1 {trim: code railed at 63 (offset beyond the span)}}

# Just past the last codes: +38.0 mV reads 1 even at code 1 (38.0 - 37.8 > 0); -37.0 mV reads 0
# even at code 63 (-37.0 + 36.6 < 0).
test trim-2.3 {offsets just past the span's ends fail too} -body {
    set out {}
    foreach vos {38.0 -37.0} {
        standin::setup $vos
        lappend out [trimerror {trim::search standin::evaluate}]
    }
    set out
} -result {{{TRIM RAIL} 1} {{TRIM RAIL} 1}}

# ---- tanh law of the trim pair ----

# With the tanh the code is no longer exactly the nearest, but the residual stays within half the
# local step: K(c) - K(c - 1/2) below, K(c + 1/2) - K(c) above. Vos = +28.0 mV: K = -28 needs
# 40 tanh(0.03 (c - 32)) = -28, c = 32 - atanh(0.7) / 0.03 = 32 - 0.8673 / 0.03 = 3.09; code 3
# leaves 28.0 - 40 tanh(0.87) = 28.0 - 40 x 0.70137 = -0.055 mV.
test trim-3.1 {tanh law: offsets of both signs near and away from the span's ends} -body {
    set out {}
    foreach vos {28.0 -20.0 12.5 -28.5 0.45} {
        standin::setup $vos 0.0 tanh
        set c [dict get [trim::search standin::evaluate] code]
        set r [standin::residual $c]
        set lo [expr {[standin::K $c] - [standin::K [expr {$c - 0.5}]]}]
        set hi [expr {[standin::K [expr {$c + 0.5}]] - [standin::K $c]}]
        lappend out [expr {$r >= -$hi - 1e-9 && $r <= $lo + 1e-9}]
        if {$vos == 28.0} {
            lappend out $c [format %.3f $r]
        }
    }
    set out
} -result {1 3 -0.055 1 1 1 1}

test trim-3.2 {tanh law: offsets beyond the span (about +-30 mV) fail, both signs} -body {
    set out {}
    foreach vos {35.0 -35.0 30.0} {
        standin::setup $vos 0.0 tanh
        lappend out [trimerror {trim::search standin::evaluate}]
    }
    set out
} -result {{{TRIM RAIL} 1} {{TRIM RAIL} 1} {{TRIM RAIL} 1}}

# ---- The check and its fallback, scripted reads ----

# Threshold at 36 (codes up to 36 read 0). Reads 1 to 6 are the search (32 48 40 36 38 37),
# 7 the re-read of 36, 8 of 37, then the fallback's 35 and 38.
test trim-4.1 {re-read of c disagrees, fallback holds: c kept} -setup {
    scripted::setup 36 {7 1}
} -body {
    set r [trim::search scripted::evaluate]
    list [dict get $r code] [dict get $r fallback] [concat {*}[lrange [dict get $r history] 6 end]]
} -result {36 1 {36 1 37 1 35 0 38 1}}

test trim-4.2 {re-read of c + 1 disagrees, fallback holds: c kept} -setup {
    scripted::setup 36 {8 0}
} -body {
    set r [trim::search scripted::evaluate]
    list [dict get $r code] [dict get $r fallback] [dict get $r reads]
} -result {36 1 10}

test trim-4.3 {re-read disagrees and c - 1 reads 1: the die fails} -setup {
    scripted::setup 36 {7 1 9 1}
} -body {
    list [trimerror {trim::search scripted::evaluate}] [catch {
        scripted::setup 36 {7 1 9 1}
        trim::search scripted::evaluate
    } msg] $msg
} -result {{{TRIM CHECK} 1} 1 {trim: check failed at code 36 (re-reads 1 1) and code 35 reads 1}}

test trim-4.4 {re-read disagrees and c + 2 reads 0: the die fails} -setup {
    scripted::setup 36 {8 0 10 0}
} -body {
    trimerror {trim::search scripted::evaluate}
} -result {{TRIM CHECK} 1}

# Threshold at 62: the search reads 32 48 56 60 62 63, then 62 and 63; code 64 does not exist.
test trim-4.5 {code 62 whose check disagrees fails: no code 64 for the fallback} -setup {
    scripted::setup 62 {8 0}
} -body {
    trimerror {trim::search scripted::evaluate}
} -result {{TRIM CHECK} 1}

# A comparator stuck at 0 walks to 63, stuck at 1 to 0: both fail.
test trim-4.6 {stuck comparator, both ways, fails} -body {
    set out {}
    foreach t {63 -1} {
        scripted::setup $t
        lappend out [trimerror {trim::search scripted::evaluate}]
    }
    set out
} -result {{{TRIM RAIL} 1} {{TRIM RAIL} 1}}

# ---- Bad reads: the die fails ----

test trim-5.1 {valid = 0, err = 1, timeout = 1 on the first read each fail the die} -setup {
    standin::setup -5.0
} -body {
    set out {}
    foreach answer {
        {resp 0 valid 0 err 0 timeout 0}
        {resp 0 valid 1 err 1 timeout 0}
        {resp 0 valid 0 err 0 timeout 1}
    } {
        set brokencount 0
        lappend out [trimerror [list trim::search [list broken 1 $answer]]]
    }
    set out
} -result {{{TRIM READ} 1} {{TRIM READ} 1} {{TRIM READ} 1}}

test trim-5.2 {garbled answers fail the die: missing key, resp 2, not a dict, empty, resp "true"} -setup {
    standin::setup -5.0
} -body {
    set out {}
    foreach answer {
        {resp 0 valid 1 err 0}
        {resp 2 valid 1 err 0 timeout 0}
        {resp 0 valid 1 err}
        {}
        {resp true valid 1 err 0 timeout 0}
    } {
        set brokencount 0
        lappend out [trimerror [list trim::search [list broken 3 $answer]]]
    }
    set out
} -result {{{TRIM READ} 1} {{TRIM READ} 1} {{TRIM READ} 1} {{TRIM READ} 1} {{TRIM READ} 1}}

test trim-5.3 {a time-out on the check's re-read (read 7) fails the die} -setup {
    standin::setup -5.0
    set brokencount 0
} -body {
    list [catch {trim::search [list broken 7 {resp 0 valid 1 err 0 timeout 1}]} msg] $msg
} -result {1 {trim: time-out waiting for VALID at code 36}}

test trim-5.4 {an evaluator that raises an error stops the search with its own message} -body {
    list [catch {trim::search {error "simulator crashed"}} msg] $msg
} -result {1 {simulator crashed}}

test trim-5.5 {wrong arguments} -body {
    list [catch {trim::search standin::evaluate -log} msg] [catch {trim::search} msg2]
} -result {1 1}

test trim-5.6 {-log writes one line a read and a last line} -setup {
    standin::setup 7.3
    set ch [file tempfile logpath]
} -body {
    set r [trim::search standin::evaluate -log $ch]
    close $ch
    set f [open $logpath]
    set lines [split [string trim [read $f]] \n]
    close $f
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -cleanup {
    file delete $logpath
} -result {9 {trim: code 32 resp 1} {trim: code 26 after 8 reads}}

# ---- Noise: fresh on every read ----

# The second review's case: code 32 sits 0.03 mV below the threshold (Vos + Kcal(32) = -0.03 mV,
# Vos = 0.57 mV), voted noise 0.15 mV rms. One die, 200 trims. The old check (fail on any
# disagreeing re-read) is what the fallback flag counts.
test trim-6.1 {review case: a code 0.03 mV below the threshold, 200 trims with fresh noise} -setup {
    expr {srand(20261223)}
    set standin::spare {}
} -body {
    set failed 0
    set fallback 0
    set worst 0.0
    for {set i 0} {$i < 200} {incr i} {
        standin::setup 0.57 0.15
        if {[catch {trim::search standin::evaluate} r]} {
            incr failed
            continue
        }
        incr fallback [dict get $r fallback]
        set res [expr {abs([standin::residual [dict get $r code]])}]
        if {$res > $worst} {set worst $res}
    }
    puts "    trim-6.1: 200 trims of one die 0.03 mV below a threshold: re-reads disagreed\
          (old check fails) $fallback, failed now $failed, worst |residual| [format %.3f $worst] mV"
    # The old check fails here about 40% of the time; the fallback must keep nearly all of them.
    list [expr {$fallback >= 40}] [expr {$failed <= 4}] [expr {$worst <= 1.0}]
} -result {1 1 1}

# 200 dies with offsets spread evenly over six steps (-3.6 to +3.6 mV), voted noise 0.15 mV rms.
# Every passed die obeys |r| <= step/2 + the largest noise drawn on its reads (see the comment in
# trim::search); the count outside the +-1 mV limit is printed and held to at most 1% of the dies
# (its expectation is about 0.03 dies: no 100% bar on a statistical case).
test trim-6.2 {200 dies, fresh noise: failures well under the old 14%, residuals within 1 mV} -setup {
    expr {srand(1223)}
    set standin::spare {}
} -body {
    set n 200
    set failed 0
    set fallback 0
    set outside 0
    set bound_broken 0
    set worst 0.0
    for {set i 0} {$i < $n} {incr i} {
        set vos [expr {-3.6 + 7.2 * ($i + 0.5) / $n}]
        standin::setup $vos 0.15
        if {[catch {trim::search standin::evaluate} r]} {
            incr failed
            continue
        }
        incr fallback [dict get $r fallback]
        set res [expr {abs([standin::residual [dict get $r code]])}]
        if {$res > $worst} {set worst $res}
        if {$res > 1.0} {incr outside}
        if {$res > 0.6 + $standin::maxnoise + 1e-12} {incr bound_broken}
    }
    puts "    trim-6.2: $n dies, voted noise 0.15 mV: re-reads disagreed (old check fails)\
          $fallback ([format %.1f [expr {100.0 * $fallback / $n}]]%), failed now $failed\
          ([format %.1f [expr {100.0 * $failed / $n}]]%), passed dies outside +-1 mV $outside,\
          worst |residual| [format %.3f $worst] mV"
    list [expr {$failed <= 0.05 * $n}] [expr {$outside <= 0.01 * $n}] $bound_broken \
        [expr {$fallback >= 0.05 * $n && $fallback <= 0.25 * $n}]
} -result {1 1 0 1}

# ---- The trim record ----

test trim-7.1 {write_code appends lines in the documented format; read_code takes the last} -setup {
    set ch [file tempfile rec]
    close $ch
} -body {
    set a [trim::write_code $rec 7 {corner tt vdd 1.2 temp 27} 36]
    trim::write_code $rec 8 {corner tt vdd 1.2 temp 27} 5
    trim::write_code $rec 7 {corner tt vdd 1.2 temp 27} 37
    set f [open $rec]
    set text [read $f]
    close $f
    list $a [llength [split [string trim $text] \n]] [trim::read_code $rec 7] [trim::read_code $rec 8]
} -cleanup {
    file delete $rec
} -result {{die=7 corner=tt vdd=1.2 temp=27 code=36} 3 37 5}

test trim-7.2 {write_code refuses bad input} -setup {
    set ch [file tempfile rec]
    close $ch
} -body {
    set out {}
    foreach args {
        {7 {corner tt} 64}
        {7 {corner tt} -1}
        {7 {corner tt} x}
        {7 {corner tt} 010}
        {7 {corner} 3}
        {7 {corner {t t}} 3}
        {7 {code 3} 3}
        {{} {corner tt} 3}
        {a=b {corner tt} 3}
    } {
        lappend out [catch {trim::write_code $rec {*}$args}]
    }
    set f [open $rec]
    set text [read $f]
    close $f
    list $out [string length $text]
} -cleanup {
    file delete $rec
} -result {{1 1 1 1 1 1 1 1 1} 0}

test trim-7.3 {read_code fails on a missing file, a missing die and a garbled line} -setup {
    set ch [file tempfile rec]
    puts $ch "die=7 corner=tt code=36"
    puts $ch "die=8 corner tt code=5"
    close $ch
    set ch [file tempfile rec2]
    puts $ch "die=7 corner=tt code=99"
    close $ch
} -body {
    list [catch {trim::read_code $rec.missing 7}] [catch {trim::read_code $rec 7}] \
        [catch {trim::read_code $rec2 7}] [catch {trim::read_code $rec2 9}]
} -cleanup {
    file delete $rec $rec2
} -result {1 1 1 1}

cleanupTests
