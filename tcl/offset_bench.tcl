#------------------------------------------------------------------------------
# offset_bench.tcl  input offset of the whole comparator, one session
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide burrid_offset 1.0

namespace eval offset {
    variable session ""
    variable vdd 1.2
    variable vddd 1.2
    variable temp 27
    variable comparisons 0
    variable last {}
    # the source values last sent, so that a comparison alters only what moved
    variable sent {}
    variable pins {cal t0 t1 t2 t3 t4 t5}
    # the session's stop breakpoints, by number
    variable stops {}
    variable halted 0
    # comparisons run again with a smaller largest step
    variable retried 0
    # the production reads' answers by code at the present supply and temperature, and the re-reads answered
    variable reads {}
    variable reused 0
    # the sessions by deck (full, reduced, held), the deck that compare uses, and each idle deck's state
    variable decks {}
    variable kind full
    variable idle
    array set idle {}
    variable runs {full 0 reduced 0 held 0}
    # each deck's last comparison: code, cal, step and compare's values
    variable latest {}
    # the sessions' run folder
    variable folder ""
}

#------------------------------------------------------------------------------
# Circuit
#------------------------------------------------------------------------------

# The arrays with challenge chal as the source, the input switches, the bias, the trim DAC with its level
# shifters and the comparator. Every source that a search moves is a plain DC value, altered in the session.
#
# ngspice deals the kit's mismatch draws in instance order (doc/notes/mismatch_draws.md). The instances that
# a decision depends on come first (comparator, input switches, bias, clock, CMP receiver, DAC) and the
# arrays and the static logic inputs last, so the reduced deck, which keeps the leading part line for line,
# draws the same die there.
proc offset::deck {root stdcells chal} {
    return "[Lead $root $stdcells][Rest $chal].end\n"
}

# The leading part alone, with stand-ins for the rest: each array node a Thevenin source with its resistance
# and capacitance, and the code bits, CAL and SLEEP at the VDDA rail. The values are placeholders until the
# session sets them from the full deck.
proc offset::reduced_deck {root stdcells} {
    return [Stood_in [Lead $root $stdcells] {a nodea b nodeb} "array stand-ins"]
}

# The reduced deck without the trim DAC, for comparisons at the held code: VTRIM and VMID are Thevenin
# stand-ins as the array nodes are, set from the full deck at each point. The DAC is the last instance of the
# leading part, so every draw before it stays that of the full deck.
proc offset::held_deck {root stdcells} {
    return [Stood_in [Lead $root $stdcells 0] {a nodea b nodeb trim vtrim mid vmid} "array and DAC stand-ins"]
}

# The leading part, a Thevenin stand-in on each {port node}, the static logic at the VDDA rail and the probes
proc offset::Stood_in {lead ports title} {
    set c $lead
    append c "* $title\n"
    foreach {port node} $ports {
        append c "vth_$port th_$port 0 dc 0.2\nrth_$port th_$port $node 1meg\ncth_$port $node 0 1f\n"
    }
    append c "* static logic at the VDDA rail\n"
    foreach pin {slp cal t0 t1 t2 t3 t4 t5} {
        append c "vl_$pin $pin 0 dc 0\nvl_${pin}b ${pin}b 0 dc 1.2\n"
    }
    append c [Probes]
    append c ".end\n"
    return $c
}

# Comparator, input switches, bias, clock, CMP receiver and, unless dac is 0, the DAC
proc offset::Lead {root stdcells {dac 1}} {
    set c [bench::preamble "offset bench circuit" $stdcells \
        [list $root/spice/puf_array.sp $root/spice/comparator.sp] {} 1.2]
    append c "xcmp vdda 0 pbias slpb inp inn vtrim vmid ckb cmp comparator
xcal vdda 0 nodea nodeb_s cal calb inp inn cal_sw
xbias vdda 0 iref slp slpb pbias bias
* comparator clock: one evaluation, high from 10 ns to 60 ns, 1 ns edges (the transient starts from the
* operating point, so the nodes are settled from the start)
vp_ck p_ck 0 pulse(0 1.2 10n 1n 1n 49n 100n)
xb_ck ck_d p_ck vddd 0 sg13g2_buf_1
xls_ck vddd vdda 0 ck_d ck ckb lvl_shift
* the controller's input that CMP drives
xrcv cmp_v cmp vddd 0 sg13g2_buf_1
"
    if {$dac} {
        append c "xdac vdda 0 slp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b cal calb vtrim vmid trim_dac\n"
    }
    append c "* differential step in series with node B's side\nvstep nodeb_s nodeb dc 0\n"
    return $c
}

# Arrays and the static logic inputs
proc offset::Rest {chal} {
    lassign [challenges::cells $chal] acells bcells
    set c "* SEL is static: one kit buffer drives every closed switch's gate and one every open one's
vp_on p_on 0 dc 1.2
xbs_on sel_on p_on vddd 0 sg13g2_buf_1
xbs_off sel_off 0 vddd 0 sg13g2_buf_1
"
    set sa {}
    set sb {}
    for {set k 0} {$k < 32} {incr k} {
        lappend sa [expr {$k in $acells ? "sel_on" : "sel_off"}]
        lappend sb [expr {$k in $bcells ? "sel_on" : "sel_off"}]
    }
    append c "xarra vdda 0 slp nodea [join $sa] puf_array
xarrb vdda 0 slp nodeb [join $sb] puf_array
* logic levels through the kit's buffers on VDDD, then the macro's level shifters
"
    foreach pin {slp cal t0 t1 t2 t3 t4 t5} {
        append c "vp_$pin p_$pin 0 dc 0\nxb_$pin ${pin}_d p_$pin vddd 0 sg13g2_buf_1\n"
        append c "xls_$pin vddd vdda 0 ${pin}_d $pin ${pin}b lvl_shift\n"
    }
    append c "* test current from node B into node A, for the arrays' resistance\nitest nodeb nodea dc 0\n"
    append c "* test current from VMID into VTRIM, for the DAC's\nitrim vmid vtrim dc 0\n"
    append c [Probes]
    return $c
}

# AC current sources on the array nodes and the DAC's outputs, for their capacitance
proc offset::Probes {} {
    return "iac_a 0 nodea dc 0 ac 0\niac_b 0 nodeb dc 0 ac 0\niac_trim 0 vtrim dc 0 ac 0\niac_mid 0 vmid dc 0 ac 0\n"
}

#------------------------------------------------------------------------------
# Session
#------------------------------------------------------------------------------

# Writes the deck into dir and starts its session at 1.2 V and the header's temperature; the session is the
# one that compare uses from then on. kind is full or reduced, and each deck has its own file and session.
# begin is how each operating point starts. With gmin it skips the direct Newton iteration, which never
# converges on the full deck, and takes gmin stepping at once. With warm the session starts from the deck's
# own operating point at 1.2 V and 27 C (ngspice::start_warm, the output latch cleared as after a wake),
# from which the direct iteration converges on the held and reduced decks at every point. The full deck is
# not warm: from the nodeset its direct iteration still fails away from 1.2 V and 27 C, and each outer step
# of a DC sweep starts from the nodeset again and fails. Source stepping in place of gmin stepping halved
# its noise runs but hung in one at ss_hot (doc/notes/offset_method.md).
proc offset::start {dir text log {begin gmin} {kind full}} {
    variable decks
    variable folder [file normalize $dir]
    variable comparisons 0
    variable halted 0
    variable retried 0
    variable reused 0
    variable runs {full 0 reduced 0 held 0}
    if {$kind ni {full reduced held}} {
        error "offset: no deck kind $kind"
    }
    if {$begin ni {gmin warm}} {
        error "offset: no start '$begin'; use gmin or warm"
    }
    set name [dict get {full offset_bench.sp reduced offset_reduced.sp held offset_held.sp} $kind]
    set f [open [file join $dir $name] w]
    puts -nonewline $f $text
    close $f
    if {$begin eq "gmin"} {
        set id [ngspice::start $name $dir -timeout 300 -log $log]
        ngspice::run $id {{option noopiter}}
    } else {
        set id [ngspice::start_warm $name $dir $offset::unset $offset::cleared -timeout 300 -log $log]
    }
    ngspice::run $id {{option noinit} {save nodea nodeb vtrim vmid cmp vdda#branch xcmp.outp xcmp.outn xcmp.op xcmp.on}}
    if {[dict size $decks]} {
        Park
    }
    dict set decks $kind $id
    Take $kind [dict create sent {} stops {} reads {}]
}

# Warm start
# The DAC string's nodes between two rhigh segments have no diagonal entry under KLU, so no nodeset. The
# output latch's operating point from gmin stepping is often its metastable one (Q 0.47 V, QB 0.50 V at tt),
# which a nodeset would carry to every point, so it starts cleared, as the sleep leaves it.
namespace eval offset {
    variable unset {{^xdac\.(rt|rb|tap)[0-9]+$}}
    variable cleared {xcmp.xout.q 0 xcmp.xout.qb 1.2 xcmp.xout.qo 1.2 cmp 0}
}

# Makes kind the deck that compare uses, keeping the other's state for its return.
proc offset::use {kind} {
    variable decks
    variable idle
    if {![dict exists $decks $kind]} {
        error "offset: no $kind session"
    }
    if {$kind eq $offset::kind} return
    Park
    Take $kind $idle($kind)
}

proc offset::Park {} {
    variable kind
    variable idle
    variable sent
    variable stops
    variable reads
    set idle($kind) [dict create sent $sent stops $stops reads $reads]
}

proc offset::Take {which state} {
    variable session
    variable kind $which
    variable decks
    variable sent [dict get $state sent]
    variable stops [dict get $state stops]
    variable reads [dict get $state reads]
    set session [dict get $decks $which]
}

# Runs body with each started deck in use in turn, then returns to the deck in use before.
proc offset::Each {body} {
    variable decks
    set was $offset::kind
    foreach which [dict keys $decks] {
        use $which
        uplevel 1 $body
    }
    use $was
}

# Newton iterations of every analysis the session has run, as ngspice counts them: the cost of a run
# without the load of the machine in it.
proc offset::iterations {} {
    variable decks
    set n 0
    dict for {which id} $decks {
        incr n [iteration_count [ngspice::run $id {{rusage totiter}}]]
    }
    return $n
}

proc offset::iteration_count {lines} {
    set found {}
    foreach line $lines {
        if {[regexp {^\s*Total iterations\s*=\s*(\S+)\s*$} $line -> n]} {
            lappend found $n
        }
    }
    if {[llength $found] != 1 || ![regexp {^[0-9]+$} [lindex $found 0]]} {
        error "offset: no iteration count in {$lines}"
    }
    return [lindex $found 0]
}

proc offset::finish {} {
    variable session
    variable decks
    dict for {which id} $decks {
        ngspice::finish $id
    }
    set decks {}
    set session ""
}

# The supplies (VDDD as VDDA unless given); the logic sources follow on the next comparison.
proc offset::supply {volts {logic ""}} {
    variable vdd $volts
    variable vddd [expr {$logic eq "" ? $volts : $logic}]
    Each {
        variable sent {}
        variable reads {}
        set commands [list "alter vdda dc=$vdd" "alter vddd dc=$vddd" \
            "alter @vp_ck\[pulse\] = \[ 0 $vddd 10n 1n 1n 49n 100n \]"]
        if {$offset::kind eq "full"} {
            lappend commands "alter vp_on dc=$vddd"
        } else {
            lappend commands "alter vl_slpb dc=$vdd"
        }
        ngspice::run $offset::session $commands
        Stops
    }
}

# The circuit temperature. ngspice applies option temp to the next analysis without a reset, and a reset
# would bring back the header's temperature.
proc offset::temperature {celsius} {
    variable temp $celsius
    Each {
        variable reads {}
        ngspice::run $offset::session [list "option temp=$celsius"]
    }
}

#------------------------------------------------------------------------------
# Early end of a transient
#------------------------------------------------------------------------------

# Replaces the session's stop breakpoints with those of conditions, each as ngspice's stop takes it after
# "when"; by default CMP past 0.8 VDDA with OUTP past 0.9 VDDA, and CMP under 0.2 VDDA with OUTN past
# 0.9 VDDA (offset::Compare).
proc offset::Stops {{conditions ""}} {
    variable session
    variable stops
    variable vdd
    if {$conditions eq ""} {
        set latch [format %.6g [expr {0.9 * $vdd}]]
        set conditions [list "v(cmp) > [format %.6g [expr {0.8 * $vdd}]] when v(xcmp.outp) > $latch" \
            "v(cmp) < [format %.6g [expr {0.2 * $vdd}]] when v(xcmp.outn) > $latch"]
    }
    set commands {}
    if {[llength $stops]} {
        lappend commands "delete [join $stops]"
    }
    foreach condition $conditions {
        lappend commands "stop when $condition"
    }
    lappend commands status
    set stops [stop_numbers [ngspice::run $session $commands]]
    if {[llength $stops] != [llength $conditions]} {
        error "offset: [llength $conditions] stop breakpoints set, status lists {$stops}"
    }
}

# The numbers of the stop breakpoints that a status command lists.
proc offset::stop_numbers {lines} {
    set numbers {}
    foreach line $lines {
        if {[regexp {^\s*([0-9]+)\s+stop\s+when\s} $line -> n]} {
            lappend numbers $n
        }
    }
    return $numbers
}

# Runs commands (an analysis other than a transient) without the stop breakpoints, which ngspice tests in
# every analysis, where CMP may sit high at an operating point; the next comparison sets them again.
# Returns the lines.
proc offset::Unstopped {commands} {
    variable session
    variable stops
    if {[llength $stops]} {
        set commands [linsert $commands 0 "delete [join $stops]"]
        set stops {}
    }
    return [ngspice::run $session $commands]
}

# How many stop breakpoints halted the batch's transient.
proc offset::halt_count {lines} {
    set n 0
    foreach line $lines {
        if {[regexp $ngspice::halt $line]} {
            incr n
        }
    }
    return $n
}

# Runs commands (which start a transient) and returns a dict of halted (how many stops halted
# it, 0 when it ran to its end), tlast and, for each {name vector} of nodes, the vector's last value.
proc offset::Advance {commands nodes} {
    variable session
    set names {tlast}
    lappend commands "let tlast = time\[length(time) - 1\]"
    foreach node $nodes {
        lassign $node name vector
        lappend commands "let $name = $vector\[length(time) - 1\]"
        lappend names $name
    }
    lappend commands "print [join $names]"
    set lines [ngspice::run $session $commands]
    set v [ngspice::values $lines $names]
    dict set v halted [halt_count $lines]
    return $v
}

#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

# The alter commands that set code, CAL and step, for the sources that moved since the last batch.
# The full deck drives the level shifters' inputs at VDDD, the reduced deck both outputs at VDDA.
proc offset::Sources {code cal step} {
    variable vdd
    variable vddd
    variable sent
    variable pins
    variable kind
    set high [expr {$kind eq "full" ? $vddd : $vdd}]
    set want [dict create cal [expr {$cal * $high}]]
    for {set i 0} {$i < 6} {incr i} {
        dict set want t$i [expr {(($code >> $i) & 1) * $high}]
    }
    set commands {}
    foreach pin $pins {
        if {![dict exists $sent $pin] || [dict get $sent $pin] != [dict get $want $pin]} {
            if {$kind eq "full"} {
                lappend commands "alter vp_$pin dc=[dict get $want $pin]"
            } else {
                lappend commands "alter vl_$pin dc=[dict get $want $pin]" \
                    "alter vl_${pin}b dc=[expr {$high - [dict get $want $pin]}]"
            }
        }
    }
    set sent $want
    lappend commands "alter vstep dc=[format %.9g $step]"
    return $commands
}

# One evaluation: returns a dict of vcmp, va, vb and vlatch (the latch's input, V(op) - V(on)), all just
# before the clock edge, and idd (A). A transient that stops on "Timestep too small" is run once more with a
# largest step of a quarter (0.31 ns), and the retry is counted and printed; a second stop is an error.
proc offset::compare {code cal step} {
    variable retried
    if {![catch {Compare $code $cal $step 1.24n} v options]} {
        return $v
    }
    if {![regexp {[Tt]imestep too small} $v]} {
        return -options $options $v
    }
    incr retried
    puts "offset: timestep too small at code $code cal $cal step [format %.9g $step]\
        ($offset::kind deck, [format %.4g $offset::vdd] V [format %.4g $offset::temp] C); run again with a\
        largest step of 0.31 ns"
    Stops
    return [Compare $code $cal $step 0.31n]
}

# One transient at largest step tmax.
# The transient runs to 59 ns with the largest step of a run to 62 ns (1.24 ns). The decision near the
# flip depends on the time steps by some tens of uV, and this keeps each decision equal to that of the
# full run. Two stop breakpoints end it early without moving a time step before them, when CMP has reached
# the clean level of the latch's decision: CMP past 0.8 VDDA with OUTP past 0.9 VDDA, and CMP under 0.2
# VDDA with OUTN past 0.9 VDDA. CMP is read at the halt when it is clean and agrees with the latch outputs.
# A transient that halts otherwise runs again without the stops, and one that does not halt is read at
# 58 ns. A halted transient is never resumed: in the first trials of the warm start a resumed run on a
# deck with a nodeset stopped on a too small time step (doc/notes/offset_method.md, section 7).
proc offset::Compare {code cal step tmax} {
    variable session
    variable comparisons
    variable halted
    variable stops
    variable runs
    incr comparisons
    dict incr runs $offset::kind
    if {![llength $stops]} {
        Stops
    }
    set run "tran 1n 59n 0 $tmax"
    set v [Advance [list {destroy all} {*}[Sources $code $cal $step] $run] \
        {{outp v(xcmp.outp)} {outn v(xcmp.outn)} {vlast v(cmp)}}]
    set read 0
    if {[dict get $v halted] && [dict get $v tlast] > 10e-9 && [dict get $v tlast] < 58e-9} {
        set r [resp [dict get $v vlast]]
        if {$r >= 0 && ($r == 1) == ([dict get $v outp] > [dict get $v outn])} {
            set vcmp [dict get $v vlast]
            set read 1
            incr halted
        }
    }

    # Nodes before the clock edge, and CMP at 58 ns unless read at the halt
    set commands {}
    set names {va vb idd vlatch}
    if {!$read} {
        if {[llength $stops]} {
            lappend commands "delete [join $stops]"
            set stops {}
        }
        if {[dict get $v halted]} {
            lappend commands {destroy all} $run
        }
        lappend commands "meas tran vcmp find v(cmp) at=58n"
        lappend names vcmp
    }
    lappend commands "meas tran va find v(nodea) at=9n" "meas tran vb find v(nodeb) at=9n" \
        "meas tran idd find i(vdda) at=9n" "let latch_in = v(xcmp.op) - v(xcmp.on)" \
        "meas tran vlatch find latch_in at=9n"
    set v [ngspice::values [ngspice::run $session $commands] $names]
    if {$read} {
        dict set v vcmp $vcmp
    }
    Stops
    dict set v idd [expr {-[dict get $v idd]}]
    variable last $v
    variable latest
    dict set latest $offset::kind [dict create code $code cal $cal step $step values $v]
    return $v
}

# 1 or 0 for a clean logic level on CMP, -1 otherwise.
proc offset::resp {vcmp} {
    variable vdd
    if {$vcmp > 0.8 * $vdd} { return 1 }
    if {$vcmp < 0.2 * $vdd} { return 0 }
    return -1
}

proc offset::decide {code cal step} {
    set r [resp [dict get [compare $code $cal $step] vcmp]]
    if {$r < 0} {
        error "offset: no clean decision at code $code cal $cal step $step"
    }
    return $r
}

# The production search's evaluator: CAL high, no step. The search re-reads two codes in its final check.
# A re-read with the same supply and temperature runs the same transient from the same operating point,
# which gives the same answer (every re-read of the session bench matched its first read to the printed
# digit), so the first read's answer is returned.
proc offset::evaluate {code} {
    variable reads
    variable reused
    if {[dict exists $reads $code]} {
        incr reused
        return [dict get $reads $code]
    }
    set r [resp [dict get [compare $code 1 0] vcmp]]
    if {$r < 0} {
        set answer [dict create resp 0 valid 0 err 0 timeout 0]
    } else {
        set answer [dict create resp $r valid 1 err 0 timeout 0]
    }
    dict set reads $code $answer
    return $answer
}

#------------------------------------------------------------------------------
# Flip search
#------------------------------------------------------------------------------

# The step at which RESP changes from 1 (below) to 0 (above) with CAL low at code. The first probe is at
# guess; the bracket then grows from width by a factor of 4 a probe in the direction the decision points,
# up to limit, and a bisection closes it to resolution. Returns a dict: flip (the bracket's midpoint), lo,
# hi and probes.
#
# The first bracket's far end (guess plus or minus width) is not read until the bisection ends next to it.
# Every probe is at the step the search would try with the far end read first, so the result is the same
# whenever the far end reads as the bisection assumed, and one probe is saved unless the bisection ends
# there. A far end that reads otherwise widens the bracket as before.
proc offset::flip {code guess width {resolution 20e-6} {limit 0.04}} {
    set probes 1
    if {[decide $code 0 $guess] == 1} {
        set lo $guess
        set direction 1
    } else {
        set hi $guess
        set direction -1
    }
    set far [expr {$guess + $direction * $width}]
    if {$direction > 0} { set hi $far } else { set lo $far }
    lassign [Halve $code $lo $hi $resolution] lo hi n
    incr probes $n
    if {$far != ($direction > 0 ? $hi : $lo)} {
        return [dict create flip [expr {($lo + $hi) / 2.0}] lo $lo hi $hi probes $probes]
    }

    # Far end
    incr probes
    set r [decide $code 0 $far]
    if {($direction > 0 && $r == 0) || ($direction < 0 && $r == 1)} {
        return [dict create flip [expr {($lo + $hi) / 2.0}] lo $lo hi $hi probes $probes]
    }

    # Wider bracket
    if {$direction > 0} { set lo $far } else { set hi $far }
    set reach [expr {4 * $width}]
    while 1 {
        if {$reach > $limit} {
            set from [format %.4f [expr {$guess * 1e3}]]
            error "offset: no flip within [expr {$limit * 1e3}] mV of $from mV at code $code"
        }
        set step [expr {$guess + $direction * $reach}]
        incr probes
        set r [decide $code 0 $step]
        if {$direction > 0 && $r == 0} {
            set hi $step
            break
        }
        if {$direction < 0 && $r == 1} {
            set lo $step
            break
        }
        if {$direction > 0} { set lo $step } else { set hi $step }
        set reach [expr {4 * $reach}]
    }
    lassign [Halve $code $lo $hi $resolution] lo hi n
    incr probes $n
    return [dict create flip [expr {($lo + $hi) / 2.0}] lo $lo hi $hi probes $probes]
}

# Bisects lo (reads 1) to hi (reads 0) down to resolution; returns {lo hi probes}. A bracket exactly 4 or 8
# resolutions wide must not cost a probe more for its rounding.
proc offset::Halve {code lo hi resolution} {
    set probes 0
    while {$hi - $lo > $resolution * (1 + 1e-9)} {
        set mid [expr {($lo + $hi) / 2.0}]
        incr probes
        if {[decide $code 0 $mid] == 1} { set lo $mid } else { set hi $mid }
    }
    return [list $lo $hi $probes]
}

#------------------------------------------------------------------------------
# Array stand-ins
#------------------------------------------------------------------------------

# The arrays' nodes on the full deck at code with CAL low and no step: a DC sweep of the test current from
# 0 to current. Its first point is the operating point, and the second, one continuation step on, gives each
# array's resistance. Returns a dict of va, vb, ra, rb, dv (V(A) - V(B) at the first point) and idd.
# With a held deck open, the DAC's test current (VMID into VTRIM) is swept around that as an outer loop to
# twice current, which adds vtrim and vmid from the first point and rtrim and rmid from the third and fifth
# (array current 0); the first two points stay as they were. The resistances are not taken from the first
# point: at ff_hot the operating point's VTRIM and VMID sat up to 70 uV off the continuation points in
# common mode, which made one resistance negative on two dies of ten.
proc offset::arrays_port {code {current 1e-9}} {
    variable session
    variable decks
    use full
    set dac [dict exists $decks held]
    set sweep "dc itest 0 $current $current"
    set names {points va0 va1 vb0 vb1 idd0}
    set lets [list "let points = length(v(nodea))" \
        {let va0 = v(nodea)[0]} {let va1 = v(nodea)[1]} {let vb0 = v(nodeb)[0]} {let vb1 = v(nodeb)[1]} \
        {let idd0 = i(vdda)[0]}]
    if {$dac} {
        append sweep " itrim 0 [expr {2 * $current}] $current"
        lappend names vt0 vt2 vt4 vm0 vm2 vm4
        lappend lets {let vt0 = v(vtrim)[0]} {let vt2 = v(vtrim)[2]} {let vt4 = v(vtrim)[4]} \
            {let vm0 = v(vmid)[0]} {let vm2 = v(vmid)[2]} {let vm4 = v(vmid)[4]}
    }
    set commands [list {destroy all} {*}[Sources $code 0 0] $sweep {*}$lets "print [join $names]"]
    set v [ngspice::values [Unstopped $commands] $names]
    set expected [expr {$dac ? 6 : 2}]
    if {[dict get $v points] != $expected} {
        error "offset: the test current's sweep has [dict get $v points] points, not $expected"
    }
    set result [thevenin [dict get $v va0] [dict get $v va1] [dict get $v vb0] [dict get $v vb1] $current]
    dict set result idd [expr {-[dict get $v idd0]}]
    if {$dac} {
        set t [thevenin [dict get $v vt2] [dict get $v vt4] [dict get $v vm2] [dict get $v vm4] $current]
        dict set result vtrim [dict get $v vt0]
        dict set result vmid [dict get $v vm0]
        dict set result rtrim [dict get $t ra]
        dict set result rmid [dict get $t rb]
    }
    return $result
}

# Each node's voltage without and with a current into node A and out of node B: the Thevenin voltages,
# resistances and V(A) - V(B). Both resistances must be positive.
proc offset::thevenin {va0 va1 vb0 vb1 current} {
    foreach value [list $va0 $va1 $vb0 $vb1 $current] {
        if {![ngspice::is_number $value]} {
            error "offset: $value is not a number"
        }
    }
    if {$current <= 0} {
        error "offset: the test current must be positive, not $current"
    }
    set ra [expr {($va1 - $va0) / $current}]
    set rb [expr {($vb0 - $vb1) / $current}]
    if {$ra <= 0 || $rb <= 0} {
        error "offset: array resistance not positive (node A [format %.4g $ra], node B [format %.4g $rb] Ohm)"
    }
    return [dict create va $va0 vb $vb0 ra $ra rb $rb dv [expr {$va0 - $vb0}]]
}

# The capacitance at node (nodea or nodeb) in the deck in use, from its impedance at 1 kHz, where the
# arrays' resistance and the capacitance are both in it.
# The stop breakpoints are tested on the AC solution too, where the latch outputs' response to 1 A passed
# them and halted the run (ss_hot, VTRIM), so the run is Unstopped.
proc offset::node_capacitance {port} {
    set node [dict get {a nodea b nodeb trim vtrim mid vmid} $port]
    set lines [Unstopped [list "alter @iac_$port\[acmag\]=1" "ac lin 1 1k 1k" \
        "let zr = real(v($node))" "let zi = imag(v($node))" "print zr zi" "alter @iac_$port\[acmag\]=0"]]
    set v [ngspice::values $lines {zr zi}]
    return [capacitance [dict get $v zr] [dict get $v zi] 1e3]
}

# C from a node's impedance zr + j zi at f: the imaginary part of the admittance over 2 pi f.
proc offset::capacitance {zr zi f} {
    set m [expr {$zr * $zr + $zi * $zi}]
    if {$m == 0 || $f <= 0} {
        error "offset: no admittance from $zr + j $zi at $f Hz"
    }
    return [expr {-$zi / $m / (2 * acos(-1) * $f)}]
}

# Sets the reduced deck's stand-ins from ports (arrays_port's dict) and, when given, the arrays' own
# capacitances ca and cb. A held deck gets the same, and the DAC's from ports.
proc offset::stand_in {ports {ca ""} {cb ""}} {
    variable decks
    set commands {}
    foreach port {a b} c [list $ca $cb] {
        lappend commands "alter vth_$port dc=[format %.12g [dict get $ports v$port]]" \
            "alter rth_$port [format %.8g [dict get $ports r$port]]"
        if {$c ne ""} {
            lappend commands "alter cth_$port [format %.8g $c]"
        }
    }
    ngspice::run [dict get $decks reduced] $commands
    if {[dict exists $decks held]} {
        foreach port {trim mid} {
            lappend commands "alter vth_$port dc=[format %.12g [dict get $ports v$port]]" \
                "alter rth_$port [format %.8g [dict get $ports r$port]]"
        }
        ngspice::run [dict get $decks held] $commands
    }
}

# The held deck's stand-in capacitances: the arrays' own (ca, cb) and the DAC's own on VTRIM and VMID (ct, cm).
proc offset::held_capacitance {ca cb ct cm} {
    variable decks
    set commands {}
    foreach port {a b trim mid} c [list $ca $cb $ct $cm] {
        lappend commands "alter cth_$port [format %.8g $c]"
    }
    ngspice::run [dict get $decks held] $commands
}

# The arrays' own capacitance on each node: the full deck's capacitance at the node less the reduced
# deck's with a negligible stand-in capacitance, both at code with CAL low at the present point. Sets the
# stand-ins and returns {ca cb}.
proc offset::arrays_capacitance {code ports} {
    use full
    ngspice::run $offset::session [Sources $code 0 0]
    set full [list [node_capacitance a] [node_capacitance b]]
    stand_in $ports 1e-18 1e-18
    use reduced
    ngspice::run $offset::session [Sources $code 0 0]
    set rest [list [node_capacitance a] [node_capacitance b]]
    set own {}
    foreach f $full r $rest port {a b} {
        set c [expr {$f - $r}]
        if {$c <= 0} {
            error "offset: node $port has no array capacitance ([format %.4g $f] F on the full deck,\
                [format %.4g $r] F without the array)"
        }
        lappend own $c
    }
    stand_in $ports {*}$own
    if {[dict exists $offset::decks held]} {
        dac_capacitance $code {*}$own
    }
    return $own
}

# The DAC's own capacitance on VTRIM and VMID, as arrays_capacitance finds the arrays': the reduced deck's
# capacitance at the node less the held deck's with a negligible stand-in, both at code with CAL low. Sets
# the held deck's capacitances (ca, cb the arrays' own) and returns {ct cm}.
proc offset::dac_capacitance {code ca cb} {
    set was $offset::kind
    use reduced
    ngspice::run $offset::session [Sources $code 0 0]
    set with [list [node_capacitance trim] [node_capacitance mid]]
    held_capacitance $ca $cb 1e-18 1e-18
    use held
    ngspice::run $offset::session [Sources $code 0 0]
    set without [list [node_capacitance trim] [node_capacitance mid]]
    set own {}
    foreach w $with o $without port {VTRIM VMID} {
        set c [expr {$w - $o}]
        if {$c <= 0} {
            error "offset: $port has no DAC capacitance ([format %.4g $w] F with the DAC, [format %.4g $o] F without)"
        }
        lappend own $c
    }
    held_capacitance $ca $cb {*}$own
    use $was
    return $own
}

#------------------------------------------------------------------------------
# A die's offset at a point
#------------------------------------------------------------------------------

# Starts both sessions of a die in dir at 1.2 V and the header's temperature, the reduced deck in use. With
# held set, a third session runs the held deck.
proc offset::open_die {dir root stdcells chal log {held 0}} {
    start $dir [deck $root $stdcells $chal] $log gmin full
    if {$held} {
        start $dir [held_deck $root $stdcells] $log warm held
    }
    start $dir [reduced_deck $root $stdcells] $log warm reduced
}

# Moves both decks to a point and sets the stand-ins there (offset::arrays).
proc offset::point {volts celsius code} {
    supply $volts
    temperature $celsius
    return [arrays $code]
}

# Measures the arrays on the full deck at code at the present point and sets the reduced deck's stand-ins
# (the capacitances stay as arrays_capacitance set them). Returns arrays_port's dict.
proc offset::arrays {code} {
    set ports [arrays_port $code]
    stand_in $ports
    use reduced
    return $ports
}

# The offset at code from a flip search on the reduced deck (or the deck kind) around guess (V) with a first
# bracket of width: a dict of vos, flip, lo, hi and probes. ports is the point's arrays_port dict.
proc offset::vos_at {code ports guess width {kind reduced}} {
    variable resolution
    use $kind
    set found [flip $code [expr {[dict get $ports dv] + $guess}] $width $resolution]
    dict set found vos [vos [dict get $found flip] [dict get $ports dv]]
    return $found
}

#------------------------------------------------------------------------------
# DC balance
#------------------------------------------------------------------------------

# The step at which the preamplifier's output, V(op) - V(on), crosses zero with the latch in reset (the
# clock is low at the operating point), on the held deck at code with CAL low. A DC sweep of the step over
# guess plus or minus half in increments (V, guess a Vos as in vos_at); where the crossing lies outside,
# the sweep moves to the crossing that its ends extrapolate, up to three times. Returns a dict of vos, step,
# gain (the preamplifier's, at the crossing) and sweeps.
proc offset::balance {code ports guess {half 100e-6} {increment 20e-6}} {
    use held
    set dv [dict get $ports dv]
    set centre [expr {$dv + $guess}]
    for {set sweeps 1} {$sweeps <= 4} {incr sweeps} {
        lassign [Sweep $code [expr {$centre - $half}] [expr {$centre + $half}] $increment] steps diffs
        set found [crossing $steps $diffs]
        if {[dict size $found]} {
            dict set found vos [vos [dict get $found step] $dv]
            dict set found sweeps $sweeps
            return $found
        }
        set centre [extrapolate $steps $diffs]
        if {$sweeps >= 2} {
            set half [expr {4 * $half}]
            set increment [expr {4 * $increment}]
        }
    }
    error "offset: no balance near [format %.4f [expr {($dv + $guess) * 1e3}]] mV at code $code"
}

# One DC sweep of the step from lo to hi; returns {steps diffs}, the steps and V(op) - V(on) at each.
# The sweep is told to stop half an increment beyond hi, because ngspice's count of the points of a sweep
# to hi itself can come out one short in rounding.
proc offset::Sweep {code lo hi increment} {
    variable session
    set n [expr {int(round(($hi - $lo) / $increment)) + 1}]
    set stop [expr {$lo + ($n - 0.5) * $increment}]
    set commands [list {destroy all} {*}[Sources $code 0 $lo] \
        "dc vstep [format %.9g $lo] [format %.9g $stop] [format %.9g $increment]" \
        "let vd = v(xcmp.op) - v(xcmp.on)" "let points = length(vd)"]
    set names {points}
    set steps {}
    for {set i 0} {$i < $n} {incr i} {
        lappend commands "let d$i = vd\[$i\]"
        lappend names d$i
        lappend steps [expr {$lo + $i * $increment}]
    }
    lappend commands "print [join $names]"
    set lines [Unstopped $commands]
    if {[halt_count $lines]} {
        error "offset: a stop breakpoint halted the DC sweep of the step"
    }
    set v [ngspice::values $lines $names]
    if {[dict get $v points] != $n} {
        error "offset: the step's sweep has [dict get $v points] points, not $n"
    }
    set diffs {}
    for {set i 0} {$i < $n} {incr i} {
        lappend diffs [dict get $v d$i]
    }
    return [list $steps $diffs]
}

# The first zero crossing of diffs over rising steps, by linear interpolation between its two neighbours:
# a dict of step and gain (the fall of diffs per volt of step there), or an empty dict when diffs keep one
# sign. diffs must fall with the step, as V(op) - V(on) does; a rising crossing is an error.
proc offset::crossing {steps diffs} {
    if {[llength $steps] < 2 || [llength $steps] != [llength $diffs]} {
        error "offset: [llength $steps] steps and [llength $diffs] values do not make a sweep"
    }
    foreach value [concat $steps $diffs] {
        if {![ngspice::is_number $value]} {
            error "offset: $value is not a number"
        }
    }
    for {set i 1} {$i < [llength $steps]} {incr i} {
        set s1 [lindex $steps [expr {$i - 1}]]
        set s2 [lindex $steps $i]
        set d1 [lindex $diffs [expr {$i - 1}]]
        set d2 [lindex $diffs $i]
        if {$s2 <= $s1} {
            error "offset: the steps do not rise at $s2"
        }
        if {($d1 < 0 && $d2 >= 0) || ($d1 <= 0 && $d2 > 0)} {
            error "offset: V(op) - V(on) rises through zero at [format %.4f [expr {$s1 * 1e3}]] mV"
        }
        if {($d1 > 0 && $d2 <= 0) || ($d1 >= 0 && $d2 < 0)} {
            set gain [expr {($d1 - $d2) / ($s2 - $s1)}]
            return [dict create step [expr {$s1 + $d1 / $gain}] gain $gain]
        }
    }
    return {}
}

# The crossing that a straight line through a sweep's ends reaches; an error when they do not fall.
proc offset::extrapolate {steps diffs} {
    set s1 [lindex $steps 0]
    set s2 [lindex $steps end]
    set d1 [lindex $diffs 0]
    set d2 [lindex $diffs end]
    if {$s2 <= $s1 || $d2 >= $d1} {
        error "offset: V(op) - V(on) does not fall from [format %.4f [expr {$s1 * 1e3}]] to\
            [format %.4f [expr {$s2 * 1e3}]] mV"
    }
    return [expr {$s1 + $d1 * ($s2 - $s1) / ($d1 - $d2)}]
}

# The latch's share of the offset carried from the reference to a point: share (V, input-referred at the
# reference) as a constant at the latch's input, so divided by the preamplifier's gain there.
proc offset::share_at {share reference_gain gain} {
    foreach value [list $share $reference_gain $gain] {
        if {![ngspice::is_number $value]} {
            error "offset: $value is not a number"
        }
    }
    if {$reference_gain <= 0 || $gain <= 0} {
        error "offset: preamplifier gain not positive ($reference_gain at the reference, $gain here)"
    }
    return [expr {$share * $reference_gain / $gain}]
}

# Same-die check of a production search made on the reduced deck (trim::search's dict): the full deck
# must read codes c and c + 1 as the reduced deck first did. Every other code the search reads sits at least
# a code step (about 1 mV) from the decision threshold, far outside the band in which the two decks may
# differ, so the search on the full deck would then end on the same code.
proc offset::check_code {trimmed} {
    set code [dict get $trimmed code]
    set first {}
    foreach read [dict get $trimmed history] {
        lassign $read c r
        if {![dict exists $first $c]} {
            dict set first $c $r
        }
    }
    foreach c [list $code [expr {$code + 1}]] {
        if {![dict exists $first $c]} {
            error "offset: the search never read code $c"
        }
    }
    set was $offset::kind
    use full
    foreach c [list $code [expr {$code + 1}]] {
        set r [decide $c 1 0]
        if {$r != [dict get $first $c]} {
            use $was
            error "offset: code $c reads $r on the full deck and [dict get $first $c] on the reduced deck"
        }
    }
    use $was
}

# Same-die check of a flip found on the reduced deck: the full deck must read 1 at margin below it and 0 at
# margin above it.
proc offset::check_flip {code flip {margin 30e-6}} {
    set was $offset::kind
    use full
    set below [decide $code 0 [expr {$flip - $margin}]]
    set above [decide $code 0 [expr {$flip + $margin}]]
    use $was
    if {$below != 1 || $above != 0} {
        set at [format %.4f [expr {$flip * 1e3}]]
        error "offset: the full deck reads $below at $at mV - [expr {$margin * 1e6}] uV and $above at\
            $at mV + [expr {$margin * 1e6}] uV, so the reduced deck is not the same die"
    }
}

# Same-die check of the held deck: the reduced and the held deck compare at code with CAL low (where the
# DAC's stand-ins are set) and step, the reduced deck's last comparison serving when it was that one. Both
# have the arrays' stand-ins, so they differ only in the DAC. V(A) - V(B) must agree within 1 uV and the
# latch's input within limit (V), which is about 1 uV at the input behind the preamplifier's gain of about
# 200; a die of other draws misses by millivolts. On 20 dies the decks read 23 to 36 uV apart at the latch,
# about 0.15 uV at the input. The full deck is no reference here: its V(A) - V(B) differs from the
# stand-ins' by up to 0.3 uV, which is 0.1 mV at the latch. Returns a dict of dv and latch, held less
# reduced.
proc offset::check_held {code step {limit 200e-6}} {
    variable latest
    set was $offset::kind
    if {![dict exists $latest reduced] || [dict get $latest reduced code] != $code
            || [dict get $latest reduced cal] != 0 || [dict get $latest reduced step] != $step} {
        use reduced
        compare $code 0 $step
    }
    set reduced [dict get $latest reduced values]
    use held
    set held [compare $code 0 $step]
    use $was
    set dv [expr {([dict get $held va] - [dict get $held vb]) - ([dict get $reduced va] - [dict get $reduced vb])}]
    set latch [expr {[dict get $held vlatch] - [dict get $reduced vlatch]}]
    if {abs($dv) > 1e-6 || abs($latch) > $limit} {
        error "offset: the held deck is not the reduced deck's die: V(A) - V(B) [format %.4f [expr {$dv * 1e6}]] uV\
            and latch input [format %.4f [expr {$latch * 1e3}]] mV off"
    }
    return [dict create dv $dv latch $latch]
}

# Same-die check of the static state: one comparison on the reduced deck with the code, CAL and step of the
# full deck's last one. V(A) - V(B) must agree within 1 uV and the latch's input within limit (V), which a
# die of other draws misses by millivolts.
proc offset::check_static {{limit 50e-6}} {
    variable latest
    if {![dict exists $latest full]} {
        error "offset: no comparison on the full deck to check against"
    }
    dict with latest full {}
    set full $values
    use reduced
    set reduced [compare $code $cal $step]
    set dvf [expr {[dict get $full va] - [dict get $full vb]}]
    set dvr [expr {[dict get $reduced va] - [dict get $reduced vb]}]
    set latch [expr {[dict get $reduced vlatch] - [dict get $full vlatch]}]
    if {abs($dvr - $dvf) > 1e-6 || abs($latch) > $limit} {
        error "offset: the reduced deck is not the same die: V(A) - V(B) [format %.4f [expr {$dvr * 1e3}]]\
            against [format %.4f [expr {$dvf * 1e3}]] mV, latch input [format %.4f [expr {$latch * 1e3}]] mV off"
    }
    return [dict create dv [expr {$dvr - $dvf}] latch $latch]
}

#------------------------------------------------------------------------------
# Arithmetic
#------------------------------------------------------------------------------

# The offset from a flip step and the arrays' difference at the same point (V).
proc offset::vos {flip dv} {
    return [expr {$flip - $dv}]
}

# The largest |vos(point) - vos(reference)| over the other points of a dict point -> vos, and that point.
# Returns {shift point}.
proc offset::worst_shift {vos reference} {
    if {![dict exists $vos $reference]} {
        error "offset: no reference point $reference"
    }
    if {[dict size $vos] < 2} {
        error "offset: no point besides the reference"
    }
    set base [dict get $vos $reference]
    set worst -1.0
    set where ""
    dict for {point value} $vos {
        if {$point eq $reference} continue
        if {![ngspice::is_number $value]} {
            error "offset: vos at $point is not a number: $value"
        }
        set d [expr {abs($value - $base)}]
        if {$d > $worst} {
            set worst $d
            set where $point
        }
    }
    return [list $worst $where]
}

# A point's name in figures: 1.08 V and 0 C give 1p08_0.
proc offset::point_name {volts celsius} {
    if {![ngspice::is_number $volts] || ![ngspice::is_number $celsius]} {
        error "offset: bad point $volts V $celsius C"
    }
    return "[string map {. p} [format %g $volts]]_[string map {. p - m} [format %g $celsius]]"
}

# Vos expected at a point from a dict of measured ones (named by point_name): the reference's, plus the
# shift that the same supply showed at the reference temperature, plus the shift that the same temperature
# showed at the reference supply, each where measured.
proc offset::predict {vos volts celsius reference} {
    lassign $reference rvolts rcelsius
    set base [point_name $rvolts $rcelsius]
    if {![dict exists $vos $base]} {
        error "offset: the reference $base is not measured yet"
    }
    set vref [dict get $vos $base]
    set guess $vref
    set same_temp [point_name $volts $rcelsius]
    if {$volts != $rvolts && [dict exists $vos $same_temp]} {
        set guess [expr {$guess + [dict get $vos $same_temp] - $vref}]
    }
    set same_supply [point_name $rvolts $celsius]
    if {$celsius != $rcelsius && [dict exists $vos $same_supply]} {
        set guess [expr {$guess + [dict get $vos $same_supply] - $vref}]
    }
    return $guess
}

#------------------------------------------------------------------------------
# A die trimmed once, over supply and temperature
#------------------------------------------------------------------------------

# The reference first, then the supplies at 27 C, then each temperature, so that every prediction below
# has its neighbours measured.
namespace eval offset {
    variable reference {1.2 27}
    variable points {{1.2 27} {1.08 27} {1.32 27} {1.2 0} {1.08 0} {1.32 0} {1.2 70} {1.08 70} {1.32 70}}
    # flip bracket at each point (V)
    variable resolution 20e-6
}

# The offset at the held code at the present point by method, on the stand-ins of ports (arrays_port's dict):
#   flip     a flip search on the reduced deck
#   held     a flip search on the held deck
#   balance  a flip search on the held deck at the reference; elsewhere the DC balance on the held deck plus
#            the latch's share, which is the reference's flip less its balance, held at the latch's input
# The first bracket is centred on the Vos predicted from the points that the method measured before, in the
# dict of the variable state names (vos by point name, and share and gain after the reference). Returns a
# dict of vos and the method's own figures, and records the vos in the state.
proc offset::at_point {method code point ports stateVar} {
    variable reference
    upvar 1 $stateVar state
    if {$method ni {flip held balance}} {
        error "offset: no method $method"
    }
    if {![dict exists $state vos]} {
        dict set state vos {}
    }
    lassign $point volts celsius
    set name [point_name $volts $celsius]
    if {$point eq $reference} {
        set guess 0.0
        set width 0.00064
    } else {
        set guess [predict [dict get $state vos] $volts $celsius $reference]
        set width 80e-6
    }
    switch $method {
        flip { set found [vos_at $code $ports $guess $width] }
        held { set found [vos_at $code $ports $guess $width held] }
        balance {
            if {$point eq $reference} {
                set found [vos_at $code $ports $guess $width held]
                set dc [balance $code $ports [dict get $found vos]]
                dict set state share [expr {[dict get $found vos] - [dict get $dc vos]}]
                dict set state gain [dict get $dc gain]
                set share [dict get $state share]
            } else {
                set found [balance $code $ports $guess]
                set dc $found
                set share [share_at [dict get $state share] [dict get $state gain] [dict get $dc gain]]
                dict set found vos [expr {[dict get $dc vos] + $share}]
            }
            dict set found dc [dict get $dc vos]
            dict set found gain [dict get $dc gain]
            dict set found share $share
        }
    }
    dict set state vos $name [dict get $found vos]
    return $found
}

# The production trim at 1.2 V and 27 C, then the offset at the held code at every point, on the sessions
# that open_die started (methods held and balance need its held deck). The trim runs on the reduced deck
# with the stand-ins measured at code 32 (V(A) - V(B) moves by less than 0.1 uV with the code), and the code
# is held once the full deck has read c and c + 1 alike. At each point, Vos by method (offset::at_point); at
# the reference the full deck must read the flip as the reduced or held deck does, and a held deck must
# compare as the reduced deck does. With each set, the script runs at every point with the variables point,
# name, code and ports set, while the full deck is at that point. Returns a dict: code, trimmed
# (trim::search's dict), ca, cb, and the dicts vos, dv, idd and seconds (the time of the method) by point name.
proc offset::drift_die {{each ""} {method flip}} {
    variable reference
    variable points
    if {$method ni {flip held balance}} {
        error "offset: no method $method"
    }
    supply 1.2
    temperature 27
    set ports [arrays 32]
    lassign [arrays_capacitance 32 $ports] ca cb
    set trimmed [trim::search offset::evaluate -log stdout]
    set code [dict get $trimmed code]
    check_code $trimmed

    # Offset at each point
    set state {}
    set dvs {}
    set idds {}
    set seconds {}
    foreach point $points {
        lassign $point volts celsius
        set name [point_name $volts $celsius]
        set ports [offset::point $volts $celsius $code]
        set begin [clock milliseconds]
        set found [at_point $method $code $point $ports state]
        dict set seconds $name [expr {([clock milliseconds] - $begin) / 1000.0}]
        if {$point eq $reference} {
            check_flip $code [dict get $found flip]
            if {$method ne "flip"} {
                check_held $code [dict get $found flip]
            }
        }
        dict set dvs $name [dict get $ports dv]
        dict set idds $name [dict get $ports idd]
        if {$each ne ""} {
            apply [list {point name code ports flip} $each] $point $name $code $ports [dict get $found flip]
        }
    }

    # Same die check
    # Back at the reference, the arrays' difference must come back exactly: the temperature and the supplies
    # were restored and the session holds the same mismatch.
    supply 1.2
    temperature 27
    set again [dict get [arrays_port $code] dv]
    set first [dict get $dvs [point_name {*}$reference]]
    if {abs($again - $first) > 1e-7} {
        error "offset: V(A) - V(B) at the reference moved from $first to $again"
    }
    return [dict create code $code trimmed $trimmed ca $ca cb $cb vos [dict get $state vos] dv $dvs idd $idds \
        seconds $seconds]
}

#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------

# Latch estimate, as the noise deck states it: the input pair's gm at the start of evaluation, the
# integration time before regeneration, and its noise factor.
namespace eval offset {
    variable latch_gm 100e-6
    variable latch_time 1e-9
    variable latch_factor 1.4
}

# Input-referred noise on the full deck at code with CAL low and the given step, at the present point, the
# latch in reset as the preamplifier's load (the clock is low at the operating point). The step must be the
# point's flip: with three stages a few millivolts at the input saturate the preamplifier, whose gain then
# collapses and its input-referred noise grows tenfold. One noise run from 1 Hz to 10 GHz: the
# output density at the preamplifier's differential output, integrated over the whole band and up to 1 MHz
# (offset::integrate), each over the low-frequency gain from the step source in series with node B's side,
# which is the ratio of the output and input densities at 1 Hz. The run's own integral must agree with
# ngspice's onoise_total within 0.5%. The sparse solver serves the noise runs because KLU breaks .noise;
# the session returns to KLU after them. Returns a dict of gain, total, slow and latch (V rms).
proc offset::noise {code {step 0}} {
    variable session
    variable temp
    variable latch_gm
    variable latch_time
    variable latch_factor
    variable stops
    variable folder
    use full
    # The session saves a few nodes for the transients, and a noise run needs every vector saved. The
    # stop breakpoints would be tested in the noise run too, where the latch's nodes are no vectors.
    set commands [list "save all" status]
    if {[llength $stops]} {
        set commands [linsert $commands 0 "delete [join $stops]"]
        set stops {}
    }
    set listed [ngspice::run $session $commands]
    set numbers {}
    foreach line $listed {
        if {[regexp {^\s*([0-9]+)\s+save\s+all\s*$} $line -> n]} {
            lappend numbers $n
        }
    }
    if {[llength $numbers] != 1} {
        error "offset: status lists {$numbers} for save all"
    }
    set spectrum [file join $folder noise_spectrum.txt]
    file delete $spectrum
    # destroy all first, so that the run's plots are noise1 (densities) and noise2 (integrals)
    set commands [list {destroy all} {*}[Sources $code 0 $step] {alter @vstep[acmag]=1} {option sparse} \
        "noise v(xcmp.op, xcmp.on) vstep dec 10 1 10g" "print onoise_total" \
        "setplot noise1" "wrdata $spectrum onoise_spectrum inoise_spectrum"]
    set lines [ngspice::run $session $commands]
    set reported [dict get [ngspice::values $lines onoise_total] onoise_total]
    ngspice::run $session [list {alter @vstep[acmag]=0} {option klu} {destroy all} "delete [lindex $numbers 0]"]
    Stops

    set rows [read_spectrum $spectrum]
    lassign [lindex $rows 0] f0 out0 in0
    if {$f0 != 1.0 || $in0 <= 0} {
        error "offset: the noise spectrum does not start at 1 Hz with an input density: [lindex $rows 0]"
    }
    set gain [expr {$out0 / $in0}]
    set total [integrate $rows 1e10]
    set slow [integrate $rows 1e6]
    if {abs($total - $reported) > 0.005 * $reported} {
        error "offset: the spectrum integrates to $total V, ngspice's onoise_total is $reported V"
    }
    set kt [expr {1.380649e-23 * ($temp + 273.15)}]
    set latch [expr {sqrt(4 * $kt * $latch_factor / ($latch_gm * $latch_time)) / $gain}]
    return [dict create gain $gain total [expr {$total / $gain}] slow [expr {$slow / $gain}] latch $latch]
}

# Rows of frequency, output density and input density from wrdata's file of two vectors (each vector's
# scale column before its values). Any other line is an error, as are fewer than two rows, frequencies
# that do not rise, or scales that differ.
proc offset::read_spectrum {path} {
    if {![file exists $path]} { error "offset: no noise spectrum $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set last 0.0
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 0]]} {
            error "offset: noise spectrum line '$line'"
        }
        lassign $line f out g in
        foreach v [list $out $g $in] {
            if {![string is double -strict $v]} { error "offset: noise spectrum line '$line'" }
        }
        if {$f != $g || $f <= $last || $out <= 0} { error "offset: noise spectrum line '$line'" }
        set last $f
        lappend rows [list $f $out $in]
    }
    if {[llength $rows] < 2} { error "offset: noise spectrum $path has [llength $rows] rows" }
    return $rows
}

# sqrt of the integral of the squared density (V/sqrt(Hz)) from the first row to stop (Hz), the density a
# power of frequency between rows, as ngspice integrates it. An error when stop lies outside the rows.
proc offset::integrate {rows stop} {
    set first [lindex $rows 0 0]
    if {$stop <= $first || $stop > [lindex $rows end 0] * (1 + 1e-9)} {
        error "offset: integration to $stop Hz outside [lindex $rows 0 0] to [lindex $rows end 0] Hz"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] f1 v1
        lassign [lindex $rows $i] f2 v2
        if {$f1 >= $stop} break
        # exponent of the squared density
        set a [expr {2.0 * log($v2 / $v1) / log($f2 / $f1)}]
        set f2 [expr {min($f2, $stop)}]
        set s1 [expr {$v1 * $v1}]
        set r [expr {$f2 / $f1}]
        if {abs($a + 1) < 1e-9} {
            set sum [expr {$sum + $s1 * $f1 * log($r)}]
        } else {
            set sum [expr {$sum + $s1 * $f1 / ($a + 1) * ($r ** ($a + 1) - 1)}]
        }
    }
    return [expr {sqrt($sum)}]
}
