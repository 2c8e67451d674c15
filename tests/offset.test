#------------------------------------------------------------------------------
# offset.test  flip search and drift arithmetic
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl offset_bench.tcl]

# Stand-in comparator: RESP = 1 below the threshold step, 0 above; every decision is counted.
namespace eval standin {
    variable threshold 0.0
    variable calls 0
}
proc offset::decide {code cal step} {
    incr ::standin::calls
    return [expr {$step < $::standin::threshold ? 1 : 0}]
}
proc flip_at {threshold guess width} {
    set ::standin::threshold $threshold
    set ::standin::calls 0
    set found [offset::flip 32 $guess $width]
    list [expr {abs([dict get $found flip] - $threshold) <= 10e-6}] \
        [expr {[dict get $found hi] - [dict get $found lo] <= 20e-6 * (1 + 1e-9)}] \
        [expr {[dict get $found lo] < $threshold && $threshold <= [dict get $found hi]}] \
        [dict get $found probes]
}

# ---- Flip search ----

test offset-1.1 {a flip above the guess, within the first width} -body {
    flip_at 0.30e-3 0.0 0.64e-3
} -result {1 1 1 6}

test offset-1.2 {a flip below the guess, within the first width} -body {
    flip_at -0.25e-3 0.0 0.64e-3
} -result {1 1 1 6}

test offset-1.3 {a flip beyond the first width widens the bracket by 4} -body {
    lrange [flip_at 1.9e-3 0.0 0.64e-3] 0 2
} -result {1 1 1}

test offset-1.4 {a tight bracket around a close guess costs three decisions} -body {
    flip_at 1.03e-3 1.0e-3 80e-6
} -result {1 1 1 3}

test offset-1.6 {a flip next to the first bracket's far end reads the far end} -body {
    list [flip_at 0.63e-3 0.0 0.64e-3] [flip_at -0.635e-3 0.0 0.64e-3]
} -result {{1 1 1 7} {1 1 1 7}}

test offset-1.7 {a flip just beyond the far end widens the bracket} -body {
    lrange [flip_at 0.66e-3 0.0 0.64e-3] 0 2
} -result {1 1 1}

# The search as it was, with the far end read first: the reference for the probes and the result.
proc flip_far_first {code guess width {resolution 20e-6} {limit 0.04}} {
    set probes 1
    if {[offset::decide $code 0 $guess] == 1} {
        set lo $guess
        set direction 1
    } else {
        set hi $guess
        set direction -1
    }
    set reach $width
    while 1 {
        if {$reach > $limit} { error "no flip" }
        set step [expr {$guess + $direction * $reach}]
        incr probes
        set r [offset::decide $code 0 $step]
        if {$direction > 0 && $r == 0} { set hi $step; break }
        if {$direction < 0 && $r == 1} { set lo $step; break }
        if {$direction > 0} { set lo $step } else { set hi $step }
        set reach [expr {4 * $reach}]
    }
    while {$hi - $lo > $resolution * (1 + 1e-9)} {
        set mid [expr {($lo + $hi) / 2.0}]
        incr probes
        if {[offset::decide $code 0 $mid] == 1} { set lo $mid } else { set hi $mid }
    }
    return [dict create flip [expr {($lo + $hi) / 2.0}] lo $lo hi $hi probes $probes]
}

# A stand-in whose decision is not monotonic near its threshold, as the comparator's is: within 15 uV of
# it the decision follows a hash of the step's digits.
proc fuzzy_decide {code cal step} {
    incr ::standin::calls
    lappend ::standin::steps $step
    set d [expr {$step - $::standin::threshold}]
    if {abs($d) < 15e-6} {
        return [expr {[string length [format %.9g $step]] % 2 ^ ([string index [format %.9g $step] end] > 4)}]
    }
    return [expr {$d < 0 ? 1 : 0}]
}

test offset-1.8 {the same flip as with the far end read first, and a probe fewer in most searches} -body {
    rename offset::decide standin_decide
    rename fuzzy_decide offset::decide
    set differ {}
    set saved 0
    foreach guess {0.0 1.3334e-3 -5.0575e-3} {
        for {set k -31} {$k <= 31} {incr k} {
            foreach width {0.64e-3 80e-6} {
                set ::standin::threshold [expr {$guess + $k * $width / 31.5}]
                set ::standin::steps {}
                set old [flip_far_first 32 $guess $width]
                set before $::standin::steps
                set ::standin::steps {}
                set new [offset::flip 32 $guess $width]
                if {[dict get $old flip] != [dict get $new flip]} { lappend differ $guess $k $width }
                # a search that read its far end may have tried a few steps in vain before widening
                if {[dict get $new probes] < [dict get $old probes]} {
                    foreach step $::standin::steps {
                        if {$step ni $before} { lappend differ $guess $k $width $step }
                    }
                }
                incr saved [expr {[dict get $old probes] - [dict get $new probes]}]
            }
        }
    }
    rename offset::decide fuzzy_decide
    rename standin_decide offset::decide
    list $differ $saved
} -result {{} 290}

test offset-1.5 {no flip within the limit fails} -body {
    set ::standin::threshold 0.5
    offset::flip 32 0.0 0.64e-3
} -returnCodes error -result {offset: no flip within 40.0 mV of 0.0000 mV at code 32}

# ---- Offset and its drift ----

test offset-2.1 {Vos is the flip less the arrays' difference} -body {
    format %.4f [expr {[offset::vos 0.6559e-3 1.3334e-3] * 1e3}]
} -result -0.6775

test offset-2.2 {the worst shift, a negative one larger} -body {
    lassign [offset::worst_shift {1p2_27 0.1e-3 1p08_27 0.25e-3 1p2_70 -0.3e-3} 1p2_27] shift where
    list [format %.6f $shift] $where
} -result {0.000400 1p2_70}

test offset-2.3 {the worst shift, a positive one larger, in the other order} -body {
    lassign [offset::worst_shift {1p2_70 -0.05e-3 1p08_27 0.55e-3 1p2_27 0.1e-3} 1p2_27] shift where
    list [format %.6f $shift] $where
} -result {0.000450 1p08_27}

test offset-2.4 {no reference fails} -body {
    offset::worst_shift {1p08_27 0.25e-3 1p2_70 -0.3e-3} 1p2_27
} -returnCodes error -result {offset: no reference point 1p2_27}

test offset-2.5 {the reference alone fails} -body {
    offset::worst_shift {1p2_27 0.1e-3} 1p2_27
} -returnCodes error -result {offset: no point besides the reference}

test offset-2.6 {a garbled offset fails} -body {
    offset::worst_shift {1p2_27 0.1e-3 1p08_0 nan} 1p2_27
} -returnCodes error -result {offset: vos at 1p08_0 is not a number: nan}

test offset-2.7 {point names} -body {
    list [offset::point_name 1.08 0] [offset::point_name 1.2 27] [offset::point_name 1.32 70] \
        [offset::point_name 1.2 -40]
} -result {1p08_0 1p2_27 1p32_70 1p2_m40}

test offset-2.8 {a garbled point fails} -body {
    offset::point_name 1.2V 27
} -returnCodes error -result {offset: bad point 1.2V V 27 C}

test offset-2.9 {the prediction adds the supply's and the temperature's shifts} -body {
    set measured {1p2_27 0.1e-3 1p08_27 0.3e-3 1p2_0 -0.2e-3}
    lmap point {{1.08 0} {1.32 0} {1.32 70} {1.08 27}} {
        expr {round([offset::predict $measured {*}$point {1.2 27}] * 1e6)}
    }
} -result {0 -200 100 300}

test offset-2.10 {a prediction before the reference is measured fails} -body {
    offset::predict {1p08_27 0.3e-3} 1.08 0 {1.2 27}
} -returnCodes error -result {offset: the reference 1p2_27 is not measured yet}

# ---- Iterations ----

test offset-5.1 {the iteration count of rusage totiter} -body {
    offset::iteration_count {{ngspice 912 -> rusage totiter} {Total iterations = 10847}}
} -result 10847

test offset-5.2 {a missing count fails} -body {
    offset::iteration_count {{ngspice 912 -> rusage totiter} {Total analysis time (seconds) = 4.9}}
} -returnCodes error -match glob -result {offset: no iteration count in *}

test offset-5.3 {a garbled count fails} -body {
    offset::iteration_count {{Total iterations = 1.2e4}}
} -returnCodes error -match glob -result {offset: no iteration count in *}

test offset-5.4 {two counts fail} -body {
    offset::iteration_count {{Total iterations = 250} {Total iterations = 500}}
} -returnCodes error -match glob -result {offset: no iteration count in *}

# ---- Re-reads ----

test offset-4.1 {a re-read at the same supply and temperature reuses the first read} -body {
    set offset::reads {}
    set offset::reused 0
    set calls {}
    proc offset::compare {code cal step} {
        lappend ::calls $code
        return [dict create vcmp [expr {$code > 33 ? 1.2 : 0.0}] va 0 vb 0 idd 0]
    }
    set answers [lmap code {32 48 40 36 34 33 33 34} { dict get [offset::evaluate $code] resp }]
    list $answers $::calls $offset::reused
} -result {{0 1 1 1 1 0 0 1} {32 48 40 36 34 33} 2}

test offset-4.2 {a new supply or temperature reads again} -body {
    set offset::reads {}
    set offset::reused 0
    set calls {}
    proc ngspice::run {id commands} { return {{1    stop when v(cmp) > 1} {2    stop when v(cmp) < 1}} }
    set offset::session fake
    set offset::decks {full fake}
    set offset::kind full
    set offset::stops {}
    offset::evaluate 33
    offset::supply 1.08
    offset::evaluate 33
    offset::temperature 70
    offset::evaluate 33
    offset::evaluate 33
    list $::calls $offset::reused
} -result {{33 33 33} 1}

test offset-4.3 {an unclean read is reused as not valid} -body {
    set offset::reads {}
    set offset::reused 0
    proc offset::compare {code cal step} { return [dict create vcmp 0.6 va 0 vb 0 idd 0] }
    list [offset::evaluate 40] [offset::evaluate 40] $offset::reused
} -result {{resp 0 valid 0 err 0 timeout 0} {resp 0 valid 0 err 0 timeout 0} 1}

rename offset::compare {}
source [file join $root tcl offset_bench.tcl]
proc offset::decide {code cal step} {
    incr ::standin::calls
    return [expr {$step < $::standin::threshold ? 1 : 0}]
}

# ---- Early end of a transient ----

# Stand-in session: each batch gets the next canned reply, and the batches are kept.
namespace eval fake {
    variable replies {}
    variable batches {}
}
proc ngspice::run {id commands} {
    lappend ::fake::batches $commands
    if {![llength $::fake::replies]} {
        error "fake: no reply left for {$commands}"
    }
    set reply [lindex $::fake::replies 0]
    set ::fake::replies [lrange $::fake::replies 1 end]
    if {[lindex $reply 0] eq "ERROR"} {
        error [lindex $reply 1]
    }
    return $reply
}
proc compare_with {replies} {
    set ::fake::replies $replies
    set ::fake::batches {}
    set offset::session fake
    set offset::decks {full fake}
    set offset::kind full
    set offset::vdd 1.2
    set offset::vddd 1.2
    set offset::stops {7 8}
    set offset::halted 0
    set offset::retried 0
    set offset::sent {}
    set v [offset::compare 32 0 0.5e-3]
    list [format %.4f [dict get $v vcmp]] [format %.3f [expr {[dict get $v idd] * 1e6}]] $offset::halted
}
set latch_stops {{10    stop when v(cmp) > 0.96 when v(xcmp.outp) > 1.08} {11    stop when v(cmp) < 0.24 when v(xcmp.outn) > 1.08}}
set nodes {{va = 2.225132e-01} {vb = 2.211798e-01} {idd = -1.040686e-05} {vlatch = -2.5e-03}}

test offset-3.1 {stop numbers from a status listing} -body {
    offset::stop_numbers {{1    save nodea} {6    save xcmp.outn} {9    stop when v(cmp) > 0.96}
        {12    stop when v(xcmp.outn) > 1.08} {stop when v(cmp) > 0.96}}
} -result {9 12}

test offset-3.2 {halts of a batch} -body {
    list [offset::halt_count {{7 : condition met: stop  when v(xcmp.outn) > 1.08} {tlast = 1e-8}}] \
        [offset::halt_count {{No. of Data Rows : 124} {ngspice 5 -> stop when v(cmp) > 0.96}}]
} -result {1 0}

test offset-3.3 {OUTP decides and CMP is high at the halt: read there, no second run} -body {
    list [compare_with [list \
        {{9 : condition met: stop  when v(cmp) > 0.96 when v(xcmp.outp) > 1.08} {doAnalyses: pause requested}
         {tran simulation interrupted} {tlast = 1.4110e-08} {outp = 1.1007} {outn = 9.64e-03} {vlast = 0.9797}} \
        $nodes $latch_stops]] \
        [lsearch -all -inline [lindex $::fake::batches 1] *58n*] [lsearch -all -inline [lindex $::fake::batches 1] tran*] \
        [lsearch -all -inline [concat {*}$::fake::batches] resume] $offset::stops
} -result {{0.9797 10.407 1} {} {} {} {10 11}}

test offset-3.4 {OUTN decides and CMP is low at the halt: read there} -body {
    list [compare_with [list \
        {{10 : condition met: stop  when v(cmp) < 0.24 when v(xcmp.outn) > 1.08} {tlast = 1.4711e-08} {outp = 6.17e-03}
         {outn = 1.0903} {vlast = -2.19e-05}} \
        $nodes $latch_stops]] [llength $::fake::batches] [lsearch -all -inline [lindex $::fake::batches 1] *58n*]
} -result {{-0.0000 10.407 1} 3 {}}

test offset-3.5 {a transient that never halts is read at 58 ns} -body {
    list [compare_with [list \
        {{No. of Data Rows : 124} {tlast = 5.9e-08} {outp = 0.5} {outn = 0.5} {vlast = 0.6}} \
        [concat $nodes {{vcmp = 0.6}}] $latch_stops]] [lindex $::fake::batches 1]
} -result {{0.6000 10.407 0} {{delete 7 8} {meas tran vcmp find v(cmp) at=58n} {meas tran va find v(nodea) at=9n} {meas tran vb find v(nodeb) at=9n} {meas tran idd find i(vdda) at=9n} {let latch_in = v(xcmp.op) - v(xcmp.on)} {meas tran vlatch find latch_in at=9n}}}

test offset-3.6 {CMP not clean at the halt: the transient again from its start without stops, read at 58 ns} -body {
    list [compare_with [list \
        {{9 : condition met: stop  when v(cmp) > 0.96 when v(xcmp.outp) > 1.08} {tlast = 1.4110e-08}
         {outp = 1.1} {outn = 0.01} {vlast = 0.5}} \
        [concat $nodes {{vcmp = 1.1999}}] $latch_stops]] [lrange [lindex $::fake::batches 1] 0 3]
} -result {{1.1999 10.407 0} {{delete 7 8} {destroy all} {tran 1n 59n 0 1.24n} {meas tran vcmp find v(cmp) at=58n}}}

test offset-3.14 {CMP low at a halt where OUTP leads: not read, the transient again} -body {
    list [compare_with [list \
        {{10 : condition met: stop  when v(cmp) < 0.24 when v(xcmp.outn) > 1.08} {tlast = 1.4711e-08} {outp = 1.1}
         {outn = 1.09} {vlast = 0.0}} \
        [concat $nodes {{vcmp = 1.2}}] $latch_stops]] [lrange [lindex $::fake::batches 1] 0 3]
} -result {{1.2000 10.407 0} {{delete 7 8} {destroy all} {tran 1n 59n 0 1.24n} {meas tran vcmp find v(cmp) at=58n}}}

test offset-3.15 {CMP high at a halt where OUTN leads: not read, the transient again} -body {
    list [compare_with [list \
        {{10 : condition met: stop  when v(cmp) < 0.24 when v(xcmp.outn) > 1.08} {tlast = 1.4711e-08} {outp = 0.01}
         {outn = 1.09} {vlast = 1.2}} \
        [concat $nodes {{vcmp = 0.0}}] $latch_stops]] [lrange [lindex $::fake::batches 1] 0 3]
} -result {{0.0000 10.407 0} {{delete 7 8} {destroy all} {tran 1n 59n 0 1.24n} {meas tran vcmp find v(cmp) at=58n}}}

test offset-3.7 {a halt before the clock edge is not a decision: the transient again} -body {
    list [compare_with [list \
        {{10 : condition met: stop  when v(cmp) < 0.24 when v(xcmp.outn) > 1.08} {tlast = 5e-09} {outp = 0.01} {outn = 1.1}
         {vlast = 0.0}} \
        [concat $nodes {{vcmp = 0.0}}] $latch_stops]] [lrange [lindex $::fake::batches 1] 0 3]
} -result {{0.0000 10.407 0} {{delete 7 8} {destroy all} {tran 1n 59n 0 1.24n} {meas tran vcmp find v(cmp) at=58n}}}

test offset-3.16 {the default stops: CMP high with OUTP past 0.9 VDDA, CMP low with OUTN past 0.9 VDDA} -body {
    set ::fake::replies [list $latch_stops]
    set ::fake::batches {}
    set offset::session fake
    set offset::vdd 1.2
    set offset::stops {}
    offset::Stops
    lindex $::fake::batches 0
} -result {{stop when v(cmp) > 0.96 when v(xcmp.outp) > 1.08} {stop when v(cmp) < 0.24 when v(xcmp.outn) > 1.08} status}

test offset-3.17 {an unknown start of the operating points fails before a deck is written} -body {
    set dir [makeDirectory start]
    list [catch {offset::start $dir "* deck\n.end\n" [file join $dir log] cold full} message] $message \
        [glob -nocomplain -directory $dir *.sp]
} -result {1 {offset: no start 'cold'; use gmin or warm} {}}

test offset-3.8 {a garbled last value fails} -body {
    compare_with [list \
        {{10 : condition met: stop  when v(cmp) < 0.24 when v(xcmp.outn) > 1.08} {tlast = 1.3873e-08} {outp = nan}
         {outn = 1.1} {vlast = 0.0}}]
} -returnCodes error -result {ngspice: outp = nan is not a number}

test offset-3.9 {a missing time fails} -body {
    compare_with [list {{outp = 1.1} {outn = 0.01}}]
} -returnCodes error -result {ngspice: no value printed for tlast}

set too_small {ERROR {ngspice: batch 5 (destroy all ...): doAnalyses: TRAN:  Timestep too small; time = 1.78e-08, timestep = 1.25e-20: trouble with node "iref"}}

test offset-3.11 {a too small time step: the transient again with a quarter of the largest step, counted} -body {
    list [compare_with [list $too_small $latch_stops \
        {{No. of Data Rows : 124} {tlast = 5.9e-08} {outp = 0.5} {outn = 0.5} {vlast = 0.6}} \
        [concat $nodes {{vcmp = 0.6}}] $latch_stops]] $offset::retried \
        [lsearch -all -inline [lindex $::fake::batches 0] tran*] [lsearch -all -inline [lindex $::fake::batches 2] tran*] \
        [lsearch -all -inline [lindex $::fake::batches 2] alter*]
} -result {{0.6000 10.407 0} 1 {{tran 1n 59n 0 1.24n}} {{tran 1n 59n 0 0.31n}} {{alter vstep dc=0.0005}}}

test offset-3.12 {a second too small time step fails} -body {
    compare_with [list $too_small $latch_stops $too_small]
} -returnCodes error -match glob -result {*Timestep too small*}

test offset-3.13 {another error is not retried} -body {
    list [catch {compare_with [list {ERROR {ngspice: the process ended during batch 5 (destroy all ...)}}]} message] \
        $message $offset::retried [llength $::fake::batches]
} -result {1 {ngspice: the process ended during batch 5 (destroy all ...)} 0 1}

test offset-3.10 {a status that lists no stop fails} -body {
    set ::fake::replies {{{1    save nodea}}}
    set offset::session fake
    set offset::stops {}
    offset::Stops
} -returnCodes error -result {offset: 2 stop breakpoints set, status lists {}}

# ---- Array stand-ins ----

test offset-6.1 {Thevenin resistances of both nodes from one test current} -body {
    set t [offset::thevenin 0.2200 0.22015 0.2180 0.21785 1e-9]
    list [format %.6f [dict get $t va]] [format %.6f [dict get $t vb]] [format %.1f [dict get $t ra]] \
        [format %.1f [dict get $t rb]] [format %.4f [expr {[dict get $t dv] * 1e3}]]
} -result {0.220000 0.218000 150000.0 150000.0 2.0000}

test offset-6.2 {unequal resistances stay with their nodes} -body {
    set t [offset::thevenin 0.2200 0.22030 0.2180 0.21790 1e-9]
    list [format %.1f [dict get $t ra]] [format %.1f [dict get $t rb]]
} -result {300000.0 100000.0}

test offset-6.3 {a node that moves the wrong way fails} -body {
    offset::thevenin 0.2200 0.21985 0.2180 0.21785 1e-9
} -returnCodes error -match glob -result {offset: array resistance not positive (node A -1.5e+05*}

test offset-6.4 {node B moving with the current fails} -body {
    offset::thevenin 0.2200 0.22015 0.2180 0.21815 1e-9
} -returnCodes error -match glob -result {offset: array resistance not positive (node A 1.5e+05, node B -1.5e+05 Ohm)}

test offset-6.5 {a garbled voltage fails} -body {
    offset::thevenin 0.2200 nan 0.2180 0.21785 1e-9
} -returnCodes error -result {offset: nan is not a number}

test offset-6.6 {capacitance from an impedance at 1 kHz} -body {
    # 150 kOhm in parallel with 160 fF
    set w [expr {2 * acos(-1) * 1e3}]
    set r 1.5e5
    set c 160e-15
    set d [expr {1 + pow($w * $r * $c, 2)}]
    set zr [expr {$r / $d}]
    set zi [expr {-$w * $r * $r * $c / $d}]
    format %.3f [expr {[offset::capacitance $zr $zi 1e3] * 1e15}]
} -result 160.000

test offset-6.7 {an inductive reading gives a negative capacitance} -body {
    format %.1f [expr {[offset::capacitance 1.5e5 20.0 1e3] * 1e15}]
} -result -141.5

test offset-6.8 {a zero impedance fails} -body {
    offset::capacitance 0 0 1e3
} -returnCodes error -match glob -result {offset: no admittance *}

test offset-6.9 {the test current's sweep is read at both points} -body {
    set ::fake::replies [list {{points = 2} {va0 = 0.2200} {va1 = 0.22015} {vb0 = 0.2180} {vb1 = 0.21795}
        {idd0 = -8.4e-06}}]
    set ::fake::batches {}
    set offset::decks {full fake}
    set offset::kind full
    set offset::session fake
    set offset::sent {}
    set t [offset::arrays_port 33]
    list [format %.1f [dict get $t ra]] [format %.1f [dict get $t rb]] [format %.2f [expr {[dict get $t idd] * 1e6}]] \
        [lsearch -inline [lindex $::fake::batches 0] {dc *}]
} -result {150000.0 50000.0 8.40 {dc itest 0 1e-9 1e-9}}

test offset-6.10 {a sweep of another length fails} -body {
    set ::fake::replies [list {{points = 3} {va0 = 0.2200} {va1 = 0.22015} {vb0 = 0.2180} {vb1 = 0.21795}
        {idd0 = -8.4e-06}}]
    set offset::sent {}
    offset::arrays_port 33
} -returnCodes error -result {offset: the test current's sweep has 3.0 points, not 2}

test offset-6.11 {a missing point fails} -body {
    set ::fake::replies [list {{points = 2} {va0 = 0.2200} {vb0 = 0.2180} {vb1 = 0.21795} {idd0 = -8.4e-06}}]
    set offset::sent {}
    offset::arrays_port 33
} -returnCodes error -result {ngspice: no value printed for va1}

test offset-6.12 {the reduced deck drives both level shifter outputs at VDDA} -body {
    set offset::kind reduced
    set offset::sent {}
    set offset::vdd 1.32
    set offset::vddd 1.2
    set c [offset::Sources 33 1 0]
    set offset::kind full
    set offset::vdd 1.2
    set c
} -result {{alter vl_cal dc=1.32} {alter vl_calb dc=0.0} {alter vl_t0 dc=1.32} {alter vl_t0b dc=0.0} {alter vl_t1 dc=0.0} {alter vl_t1b dc=1.32} {alter vl_t2 dc=0.0} {alter vl_t2b dc=1.32} {alter vl_t3 dc=0.0} {alter vl_t3b dc=1.32} {alter vl_t4 dc=0.0} {alter vl_t4b dc=1.32} {alter vl_t5 dc=1.32} {alter vl_t5b dc=0.0} {alter vstep dc=0}}

# ---- Same-die checks ----

test offset-7.1 {the static check passes the same die and fails another} -body {
    set offset::decks {full fake reduced fake}
    set offset::kind full
    array set offset::idle {reduced {sent {} stops {} reads {}} full {sent {} stops {} reads {}}}
    set offset::latest [dict create full [dict create code 33 cal 1 step 0 \
        values [dict create va 0.2200 vb 0.2180 vlatch -2.5000e-3]]]
    set results {}
    foreach latch {-2.5100e-3 -4.0e-3} {
        proc offset::compare {code cal step} [list return [dict create va 0.2200004 vb 0.2180 vlatch $latch]]
        set failed [catch {offset::check_static} message]
        if {!$failed} {
            set message [format "%.2f %.2f" [expr {[dict get $message dv] * 1e6}] [expr {[dict get $message latch] * 1e6}]]
        }
        lappend results $failed $message
    }
    set results
} -cleanup {
    rename offset::compare {}
    source [file join $root tcl offset_bench.tcl]
} -match glob -result {0 {0.40 -10.00} 1 {offset: the reduced deck is not the same die: * latch input -1.5000 mV off}}

test offset-7.2 {the static check fails without a full-deck comparison} -body {
    set offset::latest {}
    offset::check_static
} -returnCodes error -result {offset: no comparison on the full deck to check against}

test offset-7.3 {the flip check: the full deck must read 1 below and 0 above} -body {
    proc offset::decide {code cal step} { expr {$step < $::standin::threshold ? 1 : 0} }
    set offset::decks {full fake reduced fake}
    set offset::kind reduced
    array set offset::idle {reduced {sent {} stops {} reads {}} full {sent {} stops {} reads {}}}
    set results {}
    foreach threshold {1.010e-3 1.040e-3 0.965e-3} {
        set ::standin::threshold $threshold
        lappend results [catch {offset::check_flip 33 1.0e-3} message]
    }
    list $results $offset::kind
} -result {{0 1 1} reduced}

test offset-7.4 {the offset at a point is the reduced deck's flip less the full deck's V(A) - V(B)} -body {
    proc offset::decide {code cal step} { expr {$step < $::standin::threshold ? 1 : 0} }
    set offset::decks {full fake reduced fake}
    set offset::kind full
    array set offset::idle {reduced {sent {} stops {} reads {}} full {sent {} stops {} reads {}}}
    set ::standin::threshold 3.45e-3
    set found [offset::vos_at 33 {dv 3.0e-3} 0.0 0.00064]
    list [expr {abs([dict get $found vos] - 0.45e-3) <= 10e-6}] $offset::kind
} -result {1 reduced}

test offset-7.5 {the code check: the full deck must read c and c + 1 as the reduced deck did} -body {
    proc offset::decide {code cal step} {
        lappend ::calls $code
        expr {$code > $::standin::edge ? 1 : 0}
    }
    set offset::decks {full fake reduced fake}
    set offset::kind reduced
    array set offset::idle {reduced {sent {} stops {} reads {}} full {sent {} stops {} reads {}}}
    set trimmed {code 33 history {{32 0} {48 1} {40 1} {36 1} {34 1} {33 0} {33 0} {34 1}}}
    set results {}
    foreach edge {33 32 34} {
        set ::standin::edge $edge
        set ::calls {}
        lappend results [catch {offset::check_code $trimmed} message] $::calls
    }
    list $results $message $offset::kind
} -result {{0 {33 34} 1 33 1 {33 34}} {offset: code 34 reads 0 on the full deck and 1 on the reduced deck} reduced}

test offset-7.6 {a search that never read c + 1 fails the code check} -body {
    offset::check_code {code 33 history {{33 0}}}
} -returnCodes error -result {offset: the search never read code 34}

# ---- Noise spectrum ----

# spectra in a folder of this run's own, outside the project
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] burrid_offset_test_[pid]]
file mkdir $scratch

proc spectrum_file {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}
proc near {a b} { expr {abs($a - $b) <= 1e-6 * abs($b)} }

test offset-8.1 {a flat density: the square root of its power times the band} -body {
    near [offset::integrate {{1 1e-6 0} {10 1e-6 0} {100 1e-6 0}} 100] [expr {sqrt(1e-12 * 99)}]
} -result 1

test offset-8.2 {a 1/f density: its power times the band's log, not a trapezoid} -body {
    set rows [list {1 1e-6 0} [list 10 [expr {1e-6 / sqrt(10)}] 0] {100 1e-7 0}]
    near [offset::integrate $rows 100] [expr {sqrt(1e-12 * log(100))}]
} -result 1

test offset-8.3 {a density that rises as sqrt(f), squared before the integral} -body {
    near [offset::integrate [list {1 1e-6 0} [list 10 [expr {1e-6 * sqrt(10)}] 0]] 10] [expr {sqrt(1e-12 * 99 / 2.0)}]
} -result 1

test offset-8.4 {a stop inside an interval} -body {
    near [offset::integrate {{1 1e-6 0} {10 1e-6 0} {100 1e-6 0}} 50] [expr {sqrt(1e-12 * 49)}]
} -result 1

test offset-8.5 {a stop beyond the last row fails} -body {
    offset::integrate {{1 1e-6 0} {10 1e-6 0}} 100
} -returnCodes error -match glob -result {*outside 1 to 10 Hz*}

test offset-8.6 {wrdata's rows of two vectors} -body {
    offset::read_spectrum [spectrum_file s1.txt " 1.0e+00  6.0e-04  1.0e+00  2.0e-05 \n 1.0e+01  5.0e-04  1.0e+01  1.8e-05 \n"]
} -result {{1.0e+00 6.0e-04 2.0e-05} {1.0e+01 5.0e-04 1.8e-05}}

test offset-8.7 {a missing spectrum fails} -body {
    offset::read_spectrum [file join $scratch no_such_spectrum.txt]
} -returnCodes error -match glob -result {*no noise spectrum*}

test offset-8.8 {a garbled value fails} -body {
    offset::read_spectrum [spectrum_file s2.txt " 1.0e+00  6.0e-04  1.0e+00  2.0e-05 \n 1.0e+01  5.0e-0x  1.0e+01  1.8e-05 \n"]
} -returnCodes error -match glob -result {*noise spectrum line*}

test offset-8.9 {scales that differ fail} -body {
    offset::read_spectrum [spectrum_file s3.txt " 1.0e+00  6.0e-04  1.0e+00  2.0e-05 \n 1.0e+01  5.0e-04  2.0e+01  1.8e-05 \n"]
} -returnCodes error -match glob -result {*noise spectrum line*}

test offset-8.10 {frequencies that fall fail} -body {
    offset::read_spectrum [spectrum_file s4.txt " 1.0e+01  6.0e-04  1.0e+01  2.0e-05 \n 1.0e+00  5.0e-04  1.0e+00  1.8e-05 \n"]
} -returnCodes error -match glob -result {*noise spectrum line*}

test offset-8.11 {one row fails} -body {
    offset::read_spectrum [spectrum_file s5.txt " 1.0e+00  6.0e-04  1.0e+00  2.0e-05 \n"]
} -returnCodes error -match glob -result {*has 1 rows*}

# ---- DC balance ----

# V(op) - V(on) of a preamplifier of gain 150 that balances at 1.05 mV
proc balance_diffs {steps} {
    lmap s $steps { expr {150.0 * (1.05e-3 - $s)} }
}

test offset-9.1 {the crossing and the gain between its neighbours} -body {
    set steps {1.00e-3 1.02e-3 1.04e-3 1.06e-3 1.08e-3}
    set found [offset::crossing $steps [balance_diffs $steps]]
    list [format %.2f [expr {[dict get $found step] * 1e6}]] [format %.2f [dict get $found gain]]
} -result {1050.00 150.00}

test offset-9.2 {a crossing at a sweep point} -body {
    set found [offset::crossing {1.03e-3 1.05e-3 1.07e-3} {3e-3 0.0 -3e-3}]
    format %.2f [expr {[dict get $found step] * 1e6}]
} -result 1050.00

test offset-9.3 {values of one sign have no crossing} -body {
    offset::crossing {1.00e-3 1.02e-3} [balance_diffs {1.00e-3 1.02e-3}]
} -result {}

test offset-9.4 {a rising crossing fails} -body {
    offset::crossing {1.04e-3 1.06e-3} {-1.5e-3 1.5e-3}
} -returnCodes error -result {offset: V(op) - V(on) rises through zero at 1.0400 mV}

test offset-9.5 {a garbled value, unequal lengths and falling steps fail} -body {
    list [catch {offset::crossing {1e-3 2e-3} {1e-3 x}} m1] $m1 \
        [catch {offset::crossing {1e-3 2e-3 3e-3} {1e-3 2e-3}} m2] $m2 \
        [catch {offset::crossing {2e-3 1e-3} {1e-3 -1e-3}} m3] $m3
} -result {1 {offset: x is not a number} 1 {offset: 3 steps and 2 values do not make a sweep} 1 {offset: the steps do not rise at 1e-3}}

test offset-9.6 {the crossing that a sweep's ends extrapolate} -body {
    set steps {0.0 50e-6 100e-6}
    list [format %.2f [expr {[offset::extrapolate $steps [balance_diffs $steps]] * 1e6}]] \
        [catch {offset::extrapolate $steps {1e-3 2e-3 3e-3}}]
} -result {1050.00 1}

test offset-9.7 {the latch's share held at the latch's input} -body {
    list [format %.2f [expr {[offset::share_at 20e-6 150.0 100.0] * 1e6}]] \
        [format %.2f [expr {[offset::share_at -20e-6 150.0 200.0] * 1e6}]] \
        [catch {offset::share_at 20e-6 150.0 -100.0}] [catch {offset::share_at 20e-6 150.0 nan}]
} -result {30.00 -15.00 1 1}

# A held deck in the stand-in session
proc held_session {replies} {
    set ::fake::replies $replies
    set ::fake::batches {}
    set offset::decks {full fake reduced fake held fake}
    set offset::kind held
    set offset::session fake
    set offset::sent {}
    set offset::vdd 1.2
    set offset::vddd 1.2
    array set offset::idle {reduced {sent {} stops {} reads {}} full {sent {} stops {} reads {}}
        held {sent {} stops {} reads {}}}
}
# a sweep's reply: the points and V(op) - V(on) at each
proc sweep_reply {steps} {
    set reply [list "points = [llength $steps]"]
    set i 0
    foreach d [balance_diffs $steps] {
        lappend reply "d$i = $d"
        incr i
    }
    return $reply
}
proc grid {lo increment n} {
    set steps {}
    for {set i 0} {$i < $n} {incr i} { lappend steps [expr {$lo + $i * $increment}] }
    return $steps
}

test offset-9.8 {the balance on the held deck is its crossing less the arrays' difference} -body {
    held_session [list [sweep_reply [grid 0.9e-3 20e-6 11]]]
    set found [offset::balance 33 {dv 1.0e-3} 0.0]
    list [format %.2f [expr {[dict get $found vos] * 1e6}]] [format %.1f [dict get $found gain]] \
        [dict get $found sweeps] [lsearch -inline [lindex $::fake::batches 0] {dc *}] $offset::kind
} -result {50.00 150.0 1 {dc vstep 0.0009 0.00111 2e-05} held}

test offset-9.9 {a balance outside the sweep moves it to the extrapolated crossing} -body {
    held_session [list [sweep_reply [grid 1.5e-3 20e-6 11]] [sweep_reply [grid 0.95e-3 20e-6 11]]]
    set found [offset::balance 33 {dv 1.0e-3} 0.6e-3]
    list [format %.2f [expr {[dict get $found vos] * 1e6}]] [dict get $found sweeps] \
        [lsearch -inline [lindex $::fake::batches 1] {dc *}]
} -result {50.00 2 {dc vstep 0.00095 0.00116 2e-05}}

test offset-9.10 {a sweep of another length fails} -body {
    held_session [list [lreplace [sweep_reply [grid 0.9e-3 20e-6 11]] 0 0 {points = 10}]]
    offset::balance 33 {dv 1.0e-3} 0.0
} -returnCodes error -result {offset: the step's sweep has 10.0 points, not 11}

test offset-9.11 {a sweep that reports its length but misses a value fails} -body {
    set reply [sweep_reply [grid 0.9e-3 20e-6 11]]
    held_session [list [lreplace $reply 4 4]]
    offset::balance 33 {dv 1.0e-3} 0.0
} -returnCodes error -result {ngspice: no value printed for d3}

test offset-9.12 {a sweep halted by a stop breakpoint fails} -body {
    held_session [list [linsert [sweep_reply [grid 0.9e-3 20e-6 11]] 0 {7 : condition met: stop  when v(xcmp.outn) > 1.08}]]
    offset::balance 33 {dv 1.0e-3} 0.0
} -returnCodes error -result {offset: a stop breakpoint halted the DC sweep of the step}

test offset-9.13 {with a held deck the array sweep also gives the DAC's outputs, their resistances past the operating point} -body {
    held_session [list {{points = 6} {va0 = 0.2200} {va1 = 0.22015} {vb0 = 0.2180} {vb1 = 0.21795}
        {idd0 = -8.4e-06} {vt0 = 0.25000} {vt2 = 0.24990} {vt4 = 0.25090} {vm0 = 0.24800} {vm2 = 0.24797}
        {vm4 = 0.24757}}]
    set t [offset::arrays_port 33]
    list [format %.1f [dict get $t ra]] [format %.1f [dict get $t rtrim]] [format %.1f [dict get $t rmid]] \
        [format %.4f [dict get $t vtrim]] [format %.4f [dict get $t vmid]] \
        [lsearch -inline [lindex $::fake::batches 0] {dc *}]
} -result {150000.0 1000000.0 400000.0 0.2500 0.2480 {dc itest 0 1e-9 1e-9 itrim 0 2e-9 1e-9}}

test offset-9.14 {the held check passes the same die and fails a stand-in off on VTRIM} -body {
    set results {}
    foreach latch {-2.51e-3 -2.75e-3} {
        held_session {}
        set offset::latest [dict create reduced [dict create code 33 cal 0 step 1e-3 \
            values [dict create va 0.2200 vb 0.2180 vlatch -2.5e-3]]]
        set ::calls {}
        proc offset::compare {code cal step} [string map [list @latch $latch] {
            lappend ::calls $offset::kind $code $cal $step
            return [dict create va 0.2200002 vb 0.2180 vlatch @latch]
        }]
        set failed [catch {offset::check_held 33 1e-3} message]
        if {!$failed} {
            set message [format "%.2f %.2f" [expr {[dict get $message dv] * 1e6}] [expr {[dict get $message latch] * 1e6}]]
        }
        lappend results $failed $message $::calls
    }
    set results
} -cleanup {
    rename offset::compare {}
    source [file join $root tcl offset_bench.tcl]
} -match glob -result {0 {0.20 -10.00} {held 33 0 1e-3} 1 {offset: the held deck is not the reduced deck's die: * latch input -0.2500 mV off} {held 33 0 1e-3}}

test offset-9.15 {the held check first compares on the reduced deck when its last comparison was another} -body {
    held_session {}
    set offset::latest [dict create reduced [dict create code 33 cal 1 step 0 values {va 0.22 vb 0.218 vlatch 0}]]
    set ::calls {}
    proc offset::compare {code cal step} {
        lappend ::calls $offset::kind $code $cal $step
        set v [dict create va 0.2200 vb 0.2180 vlatch -2.5e-3]
        dict set offset::latest $offset::kind [dict create code $code cal $cal step $step values $v]
        return $v
    }
    offset::check_held 33 1e-3
    list $::calls $offset::kind
} -cleanup {
    rename offset::compare {}
    source [file join $root tcl offset_bench.tcl]
} -result {{reduced 33 0 1e-3 held 33 0 1e-3} held}

test offset-9.16 {the balance method: the reference's flip, then the balance and the share at the latch} -setup {
    rename offset::vos_at vos_at_saved
    rename offset::balance balance_saved
    proc offset::vos_at {code ports guess width {kind reduced}} {
        return [dict create vos 0.100e-3 flip 1.100e-3 kind $kind]
    }
    # gain 150 at the reference and 100 at 70 C
    proc offset::balance {code ports guess args} {
        set gain [expr {[dict get $ports name] eq "1p2_70" ? 100.0 : 150.0}]
        return [dict create vos [expr {[dict get $ports name] eq "1p2_70" ? 0.050e-3 : 0.080e-3}] gain $gain \
            step 0 sweeps 1]
    }
} -body {
    set state {}
    set a [offset::at_point balance 33 {1.2 27} {name 1p2_27 dv 1e-3} state]
    set b [offset::at_point balance 33 {1.2 70} {name 1p2_70 dv 1e-3} state]
    list [format %.2f [expr {[dict get $a vos] * 1e6}]] [dict get $a kind] \
        [format %.2f [expr {[dict get $state share] * 1e6}]] \
        [format %.2f [expr {[dict get $b vos] * 1e6}]] [format %.2f [expr {[dict get $b share] * 1e6}]] \
        [dict keys [dict get $state vos]]
} -cleanup {
    rename offset::vos_at {}
    rename offset::balance {}
    rename vos_at_saved offset::vos_at
    rename balance_saved offset::balance
} -result {100.00 held 20.00 80.00 30.00 {1p2_27 1p2_70}}

test offset-9.17 {no such method fails} -body {
    set state {}
    offset::at_point transient 33 {1.2 27} {dv 0} state
} -returnCodes error -result {offset: no method transient}

test offset-9.18 {the held deck is the reduced deck's leading part without the DAC} -setup {
    source [file join $root tcl bench_env.tcl]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
} -body {
    set reduced [split [offset::reduced_deck /r cells.sp] \n]
    set held [split [offset::held_deck /r cells.sp] \n]
    set dac [lsearch -glob $reduced {xdac *}]
    list [expr {[lrange $reduced 0 [expr {$dac - 1}]] eq [lrange $held 0 [expr {$dac - 1}]]}] \
        [lsearch -glob $held {xdac *}] [lsearch -inline -glob $held {rth_trim *}] \
        [lsearch -inline -glob $held {vth_mid *}] [lsearch -inline -glob $held {vstep *}]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
} -result {1 -1 {rth_trim th_trim vtrim 1meg} {vth_mid th_mid 0 dc 0.2} {vstep nodeb_s nodeb dc 0}}

cleanupTests
file delete -force $scratch
