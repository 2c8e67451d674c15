# ------------------------------------------------------------------------------
# top_bench.tcl  whole macro, trimmed once, answering challenges
# ------------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl top_judge.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl replay.tcl]

bench::require_env top_bench {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP SIGNOFF_CORNER}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vddd $::env(SIGNOFF_VDDD)
set temp $::env(SIGNOFF_TEMP)
set vvp [file join $root build rtl burrid_replay.vvp]
if {![file exists $vvp]} { error "top_bench: $vvp is missing: run make rtl" }
set stdcells [bench::stdcells top_bench]

set challenges [lrange [challenges::read [file join $root tests cases challenges.txt]] 0 15]

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# The die is the same in both modes because the instances that draw mismatch (drivers, macro, receiver)
# stand in the same order. Mode replay drives the controller's outputs from the PWL sources in the dict
# drive (pin to source value); mode session drives them from DC sources that the trim session alters,
# with CMP_CLK high from 10 ns to 60 ns.
proc circuit {mode {drive {}}} {
    global root vddd stdcells
    set sel {}
    for {set k 0} {$k < 64} {incr k} { lappend sel sel$k }
    set c [bench::preamble "top bench circuit, $mode" $stdcells \
        [list $root/spice/puf_array.sp $root/spice/comparator.sp $root/spice/burrid.sp] {} $vddd]
    if {$mode eq "replay"} {
        append c "* Tolerance 1e-3 against the project's 1e-4: dV is judged against 1.5 mV, and 1e-4 doubled the time
* steps of each comparison. trtol 1: at 7 the step of dV after the first vote read 13 uV more.
.option reltol=1e-3 trtol=1
"
    } elseif {$mode ne "session"} {
        error "top_bench: no circuit mode $mode"
    }
    # SEL is driven straight from the sources at the VDDD level, because the lines move once a
    # challenge and their 64 kit buffers cost a quarter of the transient without moving dV or the current.
    append c "* controller drivers: SEL direct, the rest through kit buffers on VDDD\n"
    foreach o [replay::pins] {
        set node ${o}_b
        if {[string match sel* $o]} { set node $o }
        if {$mode eq "replay"} {
            append c "vs_$o $node 0 [dict get $drive $o]\n"
        } elseif {$o eq "cmp_clk"} {
            append c "vs_$o $node 0 pulse(0 {vddd} 10n 1n 1n 49n 100n)\n"
        } else {
            append c "vs_$o $node 0 dc 0\n"
        }
        if {$node ne $o} { append c "xdrv_$o $o $node vddd 0 sg13g2_buf_1\n" }
    }
    append c "xdut vdda 0 vddd iref [join $sel] cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 cal sleep cmp burrid\n"
    append c "* CMP into the controller\n"
    append c "xrcv cmp_v cmp vddd 0 sg13g2_buf_1\n"
    return $c
}

# ------------------------------------------------------------------------------
# Trim session
# ------------------------------------------------------------------------------

namespace eval session {
    variable id ""
    variable logic_level 1.2
    variable sent {}
    variable comparisons 0
}

proc session::start {} {
    variable id
    variable sent {}
    set f [open [file join $::dir session.sp] w]
    puts $f "[circuit session].end"
    close $f
    set id [ngspice::start session.sp $::dir -timeout 600 -log [file join $::dir session.log]]
    ngspice::run $id {{option noinit} {option noopiter} {save xdut.nodea xdut.nodeb cmp}}
}

# Supplies and temperature; the logic sources follow on the next drive.
proc session::conditions {volts logic celsius} {
    variable id
    variable sent {}
    variable logic_level $logic
    ngspice::run $id [list "alter vdda dc=$volts" "alter vddd dc=$logic" "option temp=$celsius" \
        "alter @vs_cmp_clk\[pulse\] = \[ 0 $logic 10n 1n 1n 49n 100n \]"]
}

# The controller's outputs for challenge chal, CAL and code; only sources that moved are altered.
proc session::drive {chal cal code} {
    variable id
    variable sent
    variable logic_level
    lassign [challenges::cells $chal] acells bcells
    set want [dict create sleep 0 cal [expr {$cal * $logic_level}]]
    for {set i 0} {$i < 6} {incr i} {
        dict set want trim$i [expr {(($code >> $i) & 1) * $logic_level}]
    }
    for {set k 0} {$k < 32} {incr k} {
        dict set want sel$k [expr {$k in $acells ? $logic_level : 0}]
        dict set want sel[expr {$k + 32}] [expr {$k in $bcells ? $logic_level : 0}]
    }
    set commands {}
    dict for {pin value} $want {
        if {![dict exists $sent $pin] || [dict get $sent $pin] != $value} {
            lappend commands "alter vs_$pin dc=$value"
        }
    }
    set sent $want
    if {[llength $commands]} { ngspice::run $id $commands }
}

# One comparison from the operating point: V(A) - V(B) before CMP_CLK rises, CMP before it falls.
proc session::compare {} {
    variable id
    variable comparisons
    incr comparisons
    set v [ngspice::values [ngspice::run $id [list {destroy all} "tran 1n 59n 0 1.24n" \
        "meas tran va find v(xdut.nodea) at=9n" "meas tran vb find v(xdut.nodeb) at=9n" \
        "meas tran vcmp find v(cmp) at=58n"]] {va vb vcmp}]
    return $v
}

# V(A) - V(B) from an operating point.
proc session::arrays_dv {} {
    variable id
    set v [ngspice::values [ngspice::run $id [list {destroy all} op \
        "let va = v(xdut.nodea)" "let vb = v(xdut.nodeb)" "print va vb"]] {va vb}]
    return [expr {[dict get $v va] - [dict get $v vb]}]
}

proc session::finish {} {
    variable id
    ngspice::finish $id
    set id ""
}

# The production search's evaluator. CAL ties both inputs to node A and the read is one comparison,
# because the transient has no noise and the seven votes of a read through the controller agree.
proc evaluate {code} {
    global challenges
    session::drive [lindex $challenges 0] 1 $code
    set vcmp [dict get [session::compare] vcmp]
    if {$vcmp > 0.8 * $session::logic_level} { return [dict create resp 1 valid 1 err 0 timeout 0] }
    if {$vcmp < 0.2 * $session::logic_level} { return [dict create resp 0 valid 1 err 0 timeout 0] }
    return [dict create resp 0 valid 0 err 0 timeout 0]
}

# ------------------------------------------------------------------------------
# Challenge runs
# ------------------------------------------------------------------------------

# The controller's outputs to the macro do not depend on CMP, so each run is played in three passes: the
# controller alone gives its output events, ngspice answers them from PWL sources, and the controller
# alone again takes CMP as the transistors gave it. The second pass of the controller must give the same
# output events as the first, which shows that the sequence did not depend on CMP.
proc replay_controller {folder stop_ns args} {
    global vvp
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -N $vvp +stop_ns=$stop_ns {*}$args 2>@1} out]
    cd $here
    if {$failed} { error "top_bench: vvp in $folder failed: $out" }
    if {[regexp {BURRID error[^\n\r]*} $out line]} { error "top_bench: $folder: $line" }
    return $out
}

proc results_of {out} {
    set results {}
    foreach line [regexp -all -inline {BURRID k=[^\n\r]*} $out] {
        lappend results [top_judge::parse_line $line]
    }
    return $results
}

# Pass one and the deck of a segment of challenges, in its own folder. Returns the segment's dict.
proc segment_prepare {name chals tmax} {
    global dir code vddd
    set folder [file join $dir $name]
    file mkdir $folder
    set f [open [file join $folder stim.txt] w]
    puts $f "trim $code\ncal 0"
    foreach ch $chals { puts $f "chal $ch" }
    close $f

    # 16 challenges take about 235 us
    set long [expr {2000.0 + 20000.0 * [llength $chals]}]
    set out [replay_controller $folder $long +events=events.txt]
    if {![string match "*BURRID done*" $out]} { error "top_bench: $name: the controller did not finish its challenges alone" }
    set events [replay::read_events [file join $folder events.txt]]
    set tstop [expr {[replay::last_event $events] + 1000.0}]

    set changes [replay::changes $events]
    set drive [dict create]
    foreach pin [replay::pins] { dict set drive $pin [replay::pwl [dict get $changes $pin] "{vddd}"] }
    set f [open [file join $folder run.sp] w]
    puts $f [circuit replay $drive]
    puts $f ".control\nsave xdut.nodea xdut.nodeb vdda#branch cmp_v\ntran 2n ${tstop}n 0 $tmax
meas tran ivdda avg i(vdda) from=2u to=${tstop}n\nlet dv = v(xdut.nodea) - v(xdut.nodeb)
wrdata dv.txt dv\nwrdata cmp.txt cmp_v\n.endc\n.end"
    close $f
    return [dict create name $name folder $folder chals $chals events $events tstop $tstop tmax $tmax]
}

# Starts ngspice on a prepared segment; stdout and stderr go to files.
proc segment_start {segment} {
    set here [pwd]
    cd [dict get $segment folder]
    set pipe [open [list |sh -c {ngspice -b run.sp > run.log 2> run.err; echo "rc=$?"}] r]
    cd $here
    dict set segment pipe $pipe
    return $segment
}

# Waits for ngspice and reads its answer: {ok segment} or {retry segment} on a too small time step.
proc segment_finish {segment} {
    set folder [dict get $segment folder]
    set pipe [dict get $segment pipe]
    set status [string trim [read $pipe]]
    close $pipe
    dict unset segment pipe
    set f [open [file join $folder run.log] r]
    set out [read $f]
    close $f
    set f [open [file join $folder run.err] r]
    set err [read $f]
    close $f
    if {[regexp {Timestep too small} $err]} { return [list retry $segment] }
    if {$status ne "rc=0"} { error "top_bench: [dict get $segment name]: ngspice ended with $status (see $folder)" }
    foreach line [regexp -all -inline {(?:Error|ERROR)[^\n\r]*} "$out\n$err"] {
        if {![string match "*measure*" $line]} {
            error "top_bench: [dict get $segment name]: ngspice: $line (see $folder)"
        }
    }
    if {![regexp {ivdda\s*=\s*(\S+)} $out -> ivdda]} { error "top_bench: [dict get $segment name]: no supply current measured" }
    dict set segment ivdda $ivdda

    # CMP back through the controller
    global vddd
    set cmp [replay::crossings [top_judge::read_wave [file join $folder cmp.txt]] [expr {$vddd / 2.0}]]
    set f [open [file join $folder cmp_in.txt] w]
    if {[llength $cmp]} { puts $f [join $cmp \n] }
    close $f
    set out [replay_controller $folder [dict get $segment tstop] +events=events_check.txt +cmp=cmp_in.txt]
    if {![string match "*BURRID done*" $out]} { error "top_bench: [dict get $segment name]: the controller did not finish its challenges" }
    if {[replay::read_events [file join $folder events_check.txt]] ne [dict get $segment events]} {
        error "top_bench: [dict get $segment name]: the controller's outputs changed with CMP, so the replay does not hold"
    }
    set results [results_of $out]
    if {[llength $results] != [llength [dict get $segment chals]]} {
        error "top_bench: [dict get $segment name]: [llength $results] results for [llength [dict get $segment chals]] challenges"
    }
    dict set segment results $results
    dict set segment wave [top_judge::read_wave [file join $folder dv.txt]]
    return [list ok $segment]
}

# Every segment side by side. A transient that stops on "Timestep too small" is run again alone with the
# largest step halved (100, 50, then 25 ns). The first seen was at ss_cold with VDDD 1.32 V at a
# comparison's end.
proc run_segments {plan} {
    set running {}
    foreach {name chals} $plan { lappend running [segment_start [segment_prepare $name $chals 100n]] }
    set done {}
    foreach segment $running { lappend done [segment_settle $segment] }
    return $done
}

proc segment_settle {segment} {
    global retries
    lassign [segment_finish $segment] status segment
    foreach tmax {50n 25n} {
        if {$status eq "ok"} break
        incr retries
        puts "top_bench: [dict get $segment name]: timestep too small; run again with a largest step of $tmax"
        set segment [segment_start [segment_prepare [dict get $segment name] [dict get $segment chals] $tmax]]
        lassign [segment_finish $segment] status segment
    }
    if {$status ne "ok"} { error "top_bench: [dict get $segment name]: timestep too small even with a largest step of 25 ns" }
    return $segment
}

set retries 0
cd $dir

# ------------------------------------------------------------------------------
# Trim at 1.2 V and 27 C
# ------------------------------------------------------------------------------

set t0 [clock milliseconds]
session::start
session::conditions 1.2 1.2 27
set trimmed [trim::search evaluate -log stdout]
set code [dict get $trimmed code]
trim::write_code [file join $dir trim_record.txt] "seed$::env(SIGNOFF_SEED)" \
    [dict create corner $::env(SIGNOFF_CORNER) vdd 1.2 vddd 1.2 temp 27] $code

# reference for the same-die check
session::conditions $vdd $vddd $temp
session::drive [lindex $challenges 0] 0 $code
set dv_session [session::arrays_dv]
session::finish
set trim_s [expr {([clock milliseconds] - $t0) / 1000.0}]

# ------------------------------------------------------------------------------
# Challenges at the corner
# ------------------------------------------------------------------------------

# Segments side by side, each of a quarter of the challenges. Every segment after the first answers the
# challenge before its own again and does not judge it, so that its first challenge follows its
# predecessor's votes: started from reset instead, its step after the first vote read 5 uV more at ss_hot.
set parts 4
set size [expr {[llength $challenges] / $parts}]
set plan {}
set starts {}
for {set k 0} {$k < $parts} {incr k} {
    set first [expr {$k ? $k * $size - 1 : 0}]
    set last [expr {$k == $parts - 1 ? [llength $challenges] - 1 : ($k + 1) * $size - 1}]
    lappend plan seg$k [lrange $challenges $first $last]
    lappend starts $first
}
set t0 [clock milliseconds]
set segments [run_segments $plan]
set run_s [expr {([clock milliseconds] - $t0) / 1000.0}]

# dV one clock period before each sample edge, when CMP_CLK rose, ahead of the latch's kickback
set lead 100e-9
set judged 0
set wrong 0
set shift 0.0
set charge 0.0
set span 0.0
foreach segment $segments offset $starts {
    set skip [expr {$offset > 0}]
    set verdict [top_judge::judge [lrange [dict get $segment results] $skip end] [dict get $segment wave] $lead]
    incr judged [dict get $verdict judged]
    incr wrong [dict get $verdict wrong]
    set shift [expr {max($shift, [dict get $verdict dv_shift])}]
    foreach row [dict get $verdict rows] {
        puts "challenge [expr {$offset + [dict get $row k]}]: dV_mV [dict get $row dv_mv] judged [dict get $row judged]\
            wrong [dict get $row wrong] [dict get $row why]"
    }
    set length [expr {[dict get $segment tstop] * 1e-9 - 2e-6}]
    set charge [expr {$charge + [dict get $segment ivdda] * $length}]
    set span [expr {$span + $length}]
}
set ivdda [expr {$charge / $span}]

# same die
set first [lindex $segments 0]
set dv_run [top_judge::first_dv [dict get $first results] [dict get $first wave] $lead]
set die_diff [expr {abs($dv_run - $dv_session)}]
puts "same die: dV of challenge 0 at its first vote [format %.4f [expr {$dv_run * 1e3}]] mV in the run,\
    [format %.4f [expr {$dv_session * 1e3}]] mV at the session's operating point"
if {$die_diff > $top_judge::same_die_tolerance} {
    error "top_bench: the challenge run and the trim session disagree on challenge 0's dV by\
        [format %.4f [expr {$die_diff * 1e3}]] mV: not the same die"
}

# the challenges two segments answer
set warm_diff 0.0
for {set k 1} {$k < $parts} {incr k} {
    set before [lindex $segments [expr {$k - 1}]]
    set after [lindex $segments $k]
    set shared [lindex $starts $k]
    set dv_late [top_judge::first_dv [lrange [dict get $before results] end end] [dict get $before wave] $lead]
    set dv_warm [top_judge::first_dv [dict get $after results] [dict get $after wave] $lead]
    set diff [expr {abs($dv_late - $dv_warm)}]
    set warm_diff [expr {max($warm_diff, $diff)}]
    puts "segments: dV of challenge $shared at its first vote [format %.4f [expr {$dv_late * 1e3}]] mV\
        after challenge [expr {$shared - 1}], [format %.4f [expr {$dv_warm * 1e3}]] mV after reset"
    if {$diff > $top_judge::same_die_tolerance} {
        error "top_bench: segments [expr {$k - 1}] and $k disagree on challenge ${shared}'s dV by\
            [format %.4f [expr {$diff * 1e3}]] mV"
    }
}

puts "idd_ua = [format %.4f [expr {-$ivdda * 1e6}]]"
puts "judged_bits = $judged"
puts "wrong_bits = $wrong"
puts "dv_shift_uv = [format %.2f [expr {$shift * 1e6}]]"
puts "same_die_uv = [format %.2f [expr {$die_diff * 1e6}]]"
puts "segment_uv = [format %.2f [expr {$warm_diff * 1e6}]]"
puts "trim_code = $code"
puts "trim_reads = [dict get $trimmed reads]"
puts "trim_s = $trim_s"
puts "run_s = $run_s"
puts "sim_retries = $retries"
