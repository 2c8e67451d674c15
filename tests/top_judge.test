# Tests of the top bench's measurements (tcl/top_judge.tcl): the sequencer line parser, the wrdata
# reader, the interpolation and the judging of the function rows.
#
# The judge cases run on one dV wave written here (times in ns, dV in mV; flat plateaus joined by
# 10 ns ramps, so that a comparison time inside a plateau reads the plateau exactly):
#     0-100 +5.0 | 110-200 -5.0 | 210-300 +1.0 | 310-400 +1.5 | 410-500 +1.6 | 510-600 -1.6
# A case that shows a bug in top_judge.tcl stays in, under the constraint knownMiss (off by default;
# run it with -constraints knownMiss), with the bug named in a comment beside it.

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl top_judge.tcl]
if {"knownMiss" ni [configure -constraints]} { testConstraint knownMiss 0 }

# ---- Helpers ----

# A sequencer line: challenge k, RESP, seven votes (a 7-char string), seven times in ns.
proc seqline {k resp votes times {valid 1} {err 0} {timeout 0}} {
    return "BURRID k=$k chal=0000111180000007 start_ns=[lindex $times 0] resp=$resp valid=$valid\
        err=$err timeout=$timeout votes=$votes cmp_ns=[join $times ,]"
}

# The same, parsed.
proc result {args} {
    return [top_judge::parse_line [seqline {*}$args]]
}

# Seven comparison times, 10 ns apart, from start (ns).
proc times7 {start} {
    set ts {}
    for {set i 0} {$i < 7} {incr i} { lappend ts [expr {$start + 10 * $i}] }
    return $ts
}

# The test wave: {times values} in seconds and volts.
proc testwave {} {
    set pts {
        0 5.0  100 5.0  110 -5.0  200 -5.0  210 1.0  300 1.0  310 1.5  400 1.5
        410 1.6  500 1.6  510 -1.6  600 -1.6
    }
    set ts {}
    set vs {}
    foreach {t v} $pts {
        lappend ts [expr {$t * 1e-9}]
        lappend vs [expr {$v * 1e-3}]
    }
    return [list $ts $vs]
}

# judge on the test wave, reduced to {judged wrong}.
proc counts {results} {
    set j [top_judge::judge $results [testwave]]
    return [list [dict get $j judged] [dict get $j wrong]]
}

# The first row of judge on the test wave, as {judged wrong why}.
proc row1 {result} {
    set r [lindex [dict get [top_judge::judge [list $result] [testwave]] rows] 0]
    return [list [dict get $r judged] [dict get $r wrong] [dict get $r why]]
}

proc writefile {varname text} {
    upvar 1 $varname path
    set ch [file tempfile path]
    puts -nonewline $ch $text
    close $ch
    return $path
}

# ---- parse_line ----

test top_judge-1.1 {a good line: every field, votes and times in order} -body {
    set d [top_judge::parse_line "BURRID k=13 chal=0000111180000007 start_ns=1200.5 resp=1 valid=1\
        err=0 timeout=0 votes=1000110 cmp_ns=1210,1220.25,1230,1240,1250,1260,1275.5"]
    list [dict get $d k] [dict get $d chal] [dict get $d start_ns] [dict get $d resp] \
        [dict get $d valid] [dict get $d err] [dict get $d timeout] [dict get $d votes] \
        [dict get $d cmp_ns]
} -result {13 0000111180000007 1200.5 1 1 0 0 {1 0 0 0 1 1 0} {1210 1220.25 1230 1240 1250 1260 1275.5}}

test top_judge-1.2 {flags of an unanswered challenge and a missing vote and time parse} -body {
    set d [top_judge::parse_line "BURRID k=0 chal=ffffffff00000000 start_ns=0 resp=0 valid=0 err=1\
        timeout=1 votes=01-1111 cmp_ns=10,20,-,40,50,60,70"]
    list [dict get $d valid] [dict get $d err] [dict get $d timeout] [dict get $d votes] \
        [llength [dict get $d cmp_ns]] [lindex [dict get $d cmp_ns] 2]
} -result {0 1 1 {0 1 - 1 1 1 1} 7 -}

test top_judge-1.3 {surrounding blanks and a trailing newline are accepted} -body {
    dict get [top_judge::parse_line "  [seqline 2 1 1111111 [times7 10]]\n"] k
} -result 2

# Each garbled variant of a good line fails; the good line itself is the first entry (0).
test top_judge-1.4 {garbled lines fail} -body {
    set good [seqline 5 1 1111111 [times7 10]]
    set bad [list \
        [string map {" timeout=0" ""} $good] \
        [string map {" resp=1" ""} $good] \
        [string map {"cmp_ns=" "cmp="} $good] \
        [string map {votes=1111111 votes=111111} $good] \
        [string map {votes=1111111 votes=11111111} $good] \
        [string map {votes=1111111 votes=1111211} $good] \
        [string map {chal=0000111180000007 chal=00001111800000A7} $good] \
        [string map {chal=0000111180000007 chal=000111180000007} $good] \
        [string map {chal=0000111180000007 chal=00001111800000070} $good] \
        [string map {cmp_ns=10, cmp_ns=1x, } $good] \
        [string map {,70 ""} $good] \
        [string map {,70 ,70,80} $good] \
        [string map {,70 ,} $good] \
        [string map {resp=1 resp=2} $good] \
        [string map {valid=1 valid=} $good] \
        [string map {k=5 k=-5} $good] \
        [string map {BURRID burrid} $good] \
        "$good extra=1" \
        "" \
    ]
    set r [catch {top_judge::parse_line $good}]
    foreach line $bad { lappend r [catch {top_judge::parse_line $line}] }
    set r
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test top_judge-1.5 {the error names the line} -body {
    list [catch {top_judge::parse_line "BURRID k=1"} m] $m
} -result {1 {top_judge: not a sequencer result line: 'BURRID k=1'}}

# Found as a miss (start_ns matched by [0-9.]+ took "1.2.3" or "."); parse_line now checks it as a number.
test top_judge-1.6 {a garbled start time fails} -body {
    set good [seqline 5 1 1111111 [times7 10]]
    list [catch {top_judge::parse_line [string map {start_ns=10 start_ns=1.2.3} $good]}] \
        [catch {top_judge::parse_line [string map {start_ns=10 start_ns=.} $good]}]
} -result {1 1}

# ---- read_wave ----

# The layout ngspice's wrdata writes: leading blanks, two blank-separated columns.
test top_judge-2.1 {a small file reads back, blank lines skipped} -setup {
    writefile wave " 0.000000e+00  1.000000e-03\n\n 1.000000e-09  -2.500000e-03\n\t3e-9\t4e-3\n"
} -body {
    top_judge::read_wave $wave
} -cleanup {
    file delete $wave
} -result {{0.000000e+00 1.000000e-09 3e-9} {1.000000e-03 -2.500000e-03 4e-3}}

test top_judge-2.2 {a missing file fails} -body {
    catch {top_judge::read_wave [file join $root tests no_such_wave.txt]}
} -result 1

test top_judge-2.3 {three columns, one column, text, a header: each fails} -setup {
    set paths {}
    foreach text {
        "0 1e-3\n1e-9 2e-3 5\n2e-9 3e-3\n"
        "0 1e-3\n1e-9\n2e-9 3e-3\n"
        "0 1e-3\n1e-9 abc\n2e-9 3e-3\n"
        "time v(dv)\n0 1e-3\n1e-9 2e-3\n"
        "0 1e-3\n1e-9 \x7b2e-3\n2e-9 3e-3\n"
    } {
        lappend paths [writefile p $text]
    }
} -body {
    set r {}
    foreach p $paths { lappend r [catch {top_judge::read_wave $p}] }
    set r
} -cleanup {
    file delete {*}$paths
} -result {1 1 1 1 1}

test top_judge-2.4 {the error names the line} -setup {
    writefile p "0 1e-3\n1e-9 2e-3 5\n"
} -body {
    list [catch {top_judge::read_wave $p} m] [string match "top_judge: * line 2 is not 'time value'*" $m]
} -cleanup {
    file delete $p
} -result {1 1}

test top_judge-2.5 {time going backwards fails, at the end and in the middle} -setup {
    writefile p1 "0 1e-3\n2e-9 2e-3\n1e-9 3e-3\n"
    writefile p2 "0 1e-3\n2e-9 2e-3\n1.9e-9 3e-3\n3e-9 4e-3\n"
} -body {
    list [catch {top_judge::read_wave $p1} m] [string match "*line 3 goes back in time" $m] \
        [catch {top_judge::read_wave $p2}]
} -cleanup {
    file delete $p1 $p2
} -result {1 1 1}

test top_judge-2.6 {one sample fails, an empty file fails} -setup {
    writefile p1 "0 1e-3\n"
    writefile p2 ""
} -body {
    list [catch {top_judge::read_wave $p1} m] [string match "*fewer than two samples" $m] \
        [catch {top_judge::read_wave $p2}]
} -cleanup {
    file delete $p1 $p2
} -result {1 1 1}

# Found as a miss (a line that is not a Tcl list made [llength] throw before read_wave's own check,
# leaking the channel); read_wave now catches it and names the file and line.
test top_judge-2.7 {a line that is not a list: error names the file, and the file is closed} -setup {
    writefile p "0 1e-3\n1e-9 \x7b2e-3\n2e-9 3e-3\n"
} -body {
    set before [llength [chan names]]
    set rc [catch {top_judge::read_wave $p} m]
    list $rc [string match "top_judge: *line 2*" $m] [expr {[llength [chan names]] - $before}]
} -cleanup {
    file delete $p
} -result {1 1 0}

# ---- at ----

# Wave 0 ns: 0, 1 ns: 2, 3 ns: -4. At 1.5 ns, a quarter into the second segment: 2 - 6/4 = 0.5.
# Swapped endpoints would give -2.5, a half-way mistake -1.0, a slope twice too large -1.0.
test top_judge-3.1 {known answer inside a segment} -body {
    set w {{0 1e-9 3e-9} {0.0 2.0 -4.0}}
    list [format %.9f [top_judge::at $w 1.5e-9]] [format %.9f [top_judge::at $w 0.25e-9]] \
        [format %.9f [top_judge::at $w 2.75e-9]]
} -result {0.500000000 0.500000000 -3.250000000}

test top_judge-3.2 {at a sample, and at both ends} -body {
    set w {{0 1e-9 3e-9} {0.0 2.0 -4.0}}
    list [format %.9f [top_judge::at $w 1e-9]] [format %.9f [top_judge::at $w 0]] \
        [format %.9f [top_judge::at $w 3e-9]]
} -result {2.000000000 0.000000000 -4.000000000}

test top_judge-3.3 {a longer wave: the search finds the right segment} -body {
    set ts {}
    set vs {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend ts [expr {$i * 1e-9}]
        lappend vs [expr {$i * $i}]
    }
    # between 37 and 38 ns: 1369 + 0.25 * (1444 - 1369) = 1387.75
    format %.6f [top_judge::at [list $ts $vs] 37.25e-9]
} -result 1387.750000

test top_judge-3.4 {outside the wave fails, before and after} -body {
    set w {{0 1e-9 3e-9} {0.0 2.0 -4.0}}
    list [catch {top_judge::at $w -1e-12}] [catch {top_judge::at $w 3.001e-9} m] \
        [string match "*outside the wave*" $m]
} -result {1 1 1}

# ---- judge ----

test top_judge-4.1 {votes and RESP with the sign of dV, positive: judged, right} -body {
    list [counts [list [result 1 1 1111111 [times7 10]]]] [row1 [result 1 1 1111111 [times7 10]]]
} -result {{1 0} {1 0 {}}}

test top_judge-4.2 {the dV values of a row, in mV} -body {
    set r [lindex [dict get [top_judge::judge [list [result 1 1 1111111 {10 20 105 30 40 50 60}]] \
        [testwave]] rows] 0]
    dict get $r dv_mv
} -result {5.000 5.000 0.000 5.000 5.000 5.000 5.000}

test top_judge-4.3 {one vote against the sign, first or last: wrong} -body {
    list [row1 [result 1 1 0111111 [times7 10]]] [row1 [result 1 1 1111110 [times7 10]]] \
        [row1 [result 1 1 1110111 [times7 10]]]
} -result {{1 1 {a decision against the sign of dV}} {1 1 {a decision against the sign of dV}} {1 1 {a decision against the sign of dV}}}

test top_judge-4.4 {RESP against the sign: wrong} -body {
    list [row1 [result 1 0 1111111 [times7 10]]] [row1 [result 1 1 0000000 [times7 120]]]
} -result {{1 1 {RESP against the sign of dV}} {1 1 {RESP against the sign of dV}}}

test top_judge-4.5 {dV negative, RESP 0 and votes 0: right; votes 1 there: wrong} -body {
    list [counts [list [result 1 0 0000000 [times7 120]]]] \
        [counts [list [result 1 1 1111111 [times7 120]]]] \
        [counts [list [result 1 0 0000001 [times7 120]]]] \
        [counts [list [result 1 0 1000000 [times7 120]]]]
} -result {{1 0} {1 1} {1 1} {1 1}}

test top_judge-4.6 {dV 1.0 mV: not judged, whatever the answer} -body {
    list [counts [list [result 1 1 1111111 [times7 220]]]] \
        [counts [list [result 1 0 0000000 [times7 220]]]] \
        [lindex [row1 [result 1 1 1111111 [times7 220]]] 0]
} -result {{0 0} {0 0} 0}

test top_judge-4.7 {exactly 1.5 mV is not judged, 1.6 mV is, either sign} -body {
    list [counts [list [result 1 1 1111111 [times7 320]]]] \
        [counts [list [result 1 1 1111111 [times7 420]]]] \
        [counts [list [result 1 0 0000000 [times7 420]]]] \
        [counts [list [result 1 0 0000000 [times7 520]]]] \
        [counts [list [result 1 1 1111111 [times7 520]]]]
} -result {{0 0} {1 0} {1 1} {1 0} {1 1}}

# 1.5 mV read exactly at the plateau's samples (310 and 400 ns) as well as between them.
test top_judge-4.8 {1.5 mV at a sample is not judged} -body {
    counts [list [result 1 1 1111111 {310 320 330 340 350 360 400}]]
} -result {0 0}

test top_judge-4.9 {one comparison of seven under the threshold, first or last: not judged} -body {
    list [counts [list [result 1 1 1111111 {250 20 30 40 50 60 70}]]] \
        [counts [list [result 1 1 1111111 {10 20 30 40 50 60 250}]]]
} -result {{0 0} {0 0}}

test top_judge-4.10 {no valid answer: judged and wrong} -body {
    set t [times7 10]
    list [row1 [result 1 1 1111111 $t 0 0 0]] [row1 [result 1 1 1111111 $t 1 1 0]] \
        [row1 [result 1 1 1111111 $t 1 0 1]]
} -result {{1 1 {no valid answer}} {1 1 {no valid answer}} {1 1 {no valid answer}}}

test top_judge-4.11 {a missing vote or time: judged and wrong, also under the threshold} -body {
    list [row1 [result 1 1 111-111 [times7 10]]] [row1 [result 1 1 1111111 {10 20 30 - 50 60 70}]] \
        [row1 [result 1 1 -111111 [times7 220]]] [row1 [result 1 1 111111- [times7 10]]]
} -result {{1 1 {a comparison missing}} {1 1 {a comparison missing}} {1 1 {a comparison missing}} {1 1 {a comparison missing}}}

# Eight challenges: right +, right -, wrong vote, not judged (1.0 mV), timeout, wrong RESP,
# not judged (1.5 mV), right at 1.6 mV. Judged 6, wrong 3.
test top_judge-4.12 {counts over several challenges add up, rows in order} -body {
    set rs [list \
        [result 0 1 1111111 [times7 10]] \
        [result 1 0 0000000 [times7 120]] \
        [result 2 1 1111011 [times7 10]] \
        [result 3 1 1111111 [times7 220]] \
        [result 4 1 1111111 [times7 10] 1 0 1] \
        [result 5 1 0000000 [times7 120]] \
        [result 6 0 0000000 [times7 320]] \
        [result 7 1 1111111 [times7 420]] \
    ]
    set j [top_judge::judge $rs [testwave]]
    set flags {}
    foreach r [dict get $j rows] {
        lappend flags [list [dict get $r k] [dict get $r judged] [dict get $r wrong]]
    }
    list [dict get $j judged] [dict get $j wrong] $flags
} -result {6 3 {{0 1 0} {1 1 0} {2 1 1} {3 0 0} {4 1 1} {5 1 1} {6 0 0} {7 1 0}}}

test top_judge-4.13 {no challenges: nothing judged} -body {
    counts {}
} -result {0 0}

test top_judge-4.14 {a comparison time outside the wave, or not a number, fails} -body {
    list [catch {counts [list [result 1 1 1111111 {10 20 30 40 50 60 700}]]} m] \
        [string match "*outside the wave*" $m] \
        [catch {counts [list [result 1 1 1111111 {10 20 30 40 50 60 nan}]]}]
} -result {1 1 1}

test top_judge-4.15 {a NaN in the wave fails rather than judging} -body {
    set w [testwave]
    lset w 1 1 NaN
    catch {top_judge::judge [list [result 1 1 1111111 [times7 10]]] $w}
} -result 1

test top_judge-4.16 {from a wrdata file to the counts} -setup {
    set text ""
    foreach t [lindex [testwave] 0] v [lindex [testwave] 1] {
        append text [format " %.6e  %.6e\n" $t $v]
    }
    writefile p $text
} -body {
    set j [top_judge::judge [list [result 0 1 1111111 [times7 10]] [result 1 1 1111111 [times7 120]] \
        [result 2 0 0000000 [times7 520]]] [top_judge::read_wave $p]]
    list [dict get $j judged] [dict get $j wrong]
} -cleanup {
    file delete $p
} -result {3 1}

# The lead: dV is read that long before each sample edge. Times 110 to 170 ns lie on the -5 mV plateau; 100 ns
# earlier (10 to 70 ns) on the +5 mV one. Votes and RESP 1 are right with the lead and wrong without it, so a
# lead that were ignored, added instead of taken off, or read in ns would show.
test top_judge-4.17 {dV is read the lead time before each sample edge} -body {
    set r [result 1 1 1111111 [times7 110]]
    set with [top_judge::judge [list $r] [testwave] 100e-9]
    set without [top_judge::judge [list $r] [testwave]]
    list [dict get $with judged] [dict get $with wrong] [dict get $without judged] [dict get $without wrong]
} -result {1 0 1 1}

test top_judge-4.18 {a negative or garbled lead fails} -body {
    set r [result 1 1 1111111 [times7 110]]
    list [catch {top_judge::judge [list $r] [testwave] -1e-9}] [catch {top_judge::judge [list $r] [testwave] 1ns}]
} -result {1 1}

# ---- dv_shift and first_dv ----

# Ramp wave, dV in mV: 2.0 at 0 ns rising 1 uV/ns to 3.0 at 1000 ns, then falling 2 uV/ns to 1.0 at
# 2000 ns; a bump of +100 uV at 3030 ns on a flat 2.0 mV from 3000 to 3060 ns.
proc rampwave {} {
    set pts {0 2.0  1000 3.0  2000 1.0  3000 2.0  3030 2.1  3060 2.0  3100 2.0}
    set ts {}
    set vs {}
    foreach {t v} $pts {
        lappend ts [expr {$t * 1e-9}]
        lappend vs [expr {$v * 1e-3}]
    }
    return [list $ts $vs]
}

proc shift_uv {results {lead 0.0}} {
    set j [top_judge::judge $results [rampwave] $lead]
    list [format %.3f [expr {[dict get $j dv_shift] * 1e6}]] [dict get $j dv_shift_k]
}

test top_judge-5.1 {a rising ramp: 60 ns at 1 uV/ns is 60 uV} -body {
    shift_uv [list [result 0 1 1111111 [times7 100]]]
} -result {60.000 0}

test top_judge-5.2 {a falling ramp counts by its size: 120 uV} -body {
    shift_uv [list [result 3 1 1111111 [times7 1100]]]
} -result {120.000 3}

test top_judge-5.3 {the larger of two challenges, in both orders} -body {
    list [shift_uv [list [result 0 1 1111111 [times7 100]] [result 1 1 1111111 [times7 1100]]]] \
        [shift_uv [list [result 0 1 1111111 [times7 1100]] [result 1 1 1111111 [times7 100]]]]
} -result {{120.000 1} {120.000 0}}

test top_judge-5.4 {a change that comes back by the last vote still counts} -body {
    shift_uv [list [result 2 1 1111111 {3000 3010 3020 3030 3040 3050 3060}]]
} -result {100.000 2}

test top_judge-5.5 {read the lead before each edge: the bump 100 ns later is found} -body {
    shift_uv [list [result 2 1 1111111 {3100 3110 3120 3130 3140 3150 3160}]] 100e-9
} -result {100.000 2}

test top_judge-5.6 {a challenge without a valid answer gives no shift} -body {
    shift_uv [list [result 0 1 1111111 [times7 100]] [result 1 1 1111111 [times7 1100] 1 0 1]]
} -result {60.000 0}

test top_judge-5.7 {no challenge: no shift} -body {
    shift_uv {}
} -result {0.000 {}}

test top_judge-5.8 {first_dv: the first comparison of the first challenge, with its lead} -body {
    set rs [list [result 0 1 1111111 [times7 500]] [result 1 1 1111111 [times7 100]]]
    list [format %.4f [expr {[top_judge::first_dv $rs [rampwave]] * 1e3}]] \
        [format %.4f [expr {[top_judge::first_dv $rs [rampwave] 100e-9] * 1e3}]]
} -result {2.5000 2.4000}

test top_judge-5.9 {first_dv: no results or no first comparison fails} -body {
    list [catch {top_judge::first_dv {} [rampwave]}] \
        [catch {top_judge::first_dv [list [result 0 1 -111111 {- 20 30 40 50 60 70}]] [rampwave]}]
} -result {1 1}

cleanupTests
