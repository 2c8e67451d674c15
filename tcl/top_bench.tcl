# ------------------------------------------------------------------------------
# top_bench.tcl  whole macro, trimmed once, answering challenges
# ------------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl top_judge.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]
source [file join $root tcl ngspice_session.tcl]

bench::require_env top_bench {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_TEMP SIGNOFF_CORNER}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vddd $::env(SIGNOFF_VDDD)
set temp $::env(SIGNOFF_TEMP)
set vvp [file join $root build rtl burrid_digital.vvp]
if {![file exists $vvp]} { error "top_bench: $vvp is missing: run make rtl" }
set stdcells [bench::stdcells top_bench]
# ngspice lowers the case of a path in sim_args, so the image is linked in under a plain name
file delete [file join $dir burrid_digital.vvp]
file link -symbolic [file join $dir burrid_digital.vvp] $vvp

set challenges [lrange [challenges::read [file join $root tests cases challenges.txt]] 0 15]

# output order of burrid_digital: sel63..sel0, cmp_clk, trim5..trim0, cal, sleep
set outs {}
for {set k 63} {$k >= 0} {incr k -1} { lappend outs sel$k }
lappend outs cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 cal sleep

# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

# The die is the same in both modes because the instances that draw mismatch (drivers, macro, receiver)
# stand in the same order. Mode cosim runs the controller in Icarus; mode session drives the controller's
# outputs from sources that the trim session alters, with CMP_CLK high from 10 ns to 60 ns.
proc circuit {mode} {
    global root vddd stdcells outs
    set sel {}
    for {set k 0} {$k < 64} {incr k} { lappend sel sel$k }
    set c [bench::preamble "top bench circuit, $mode" $stdcells \
        [list $root/spice/puf_array.sp $root/spice/comparator.sp $root/spice/burrid.sp] {} $vddd]
    if {$mode eq "cosim"} {
        append c "* controller clock in the digital domain: an analog clock source put a breakpoint on every edge
vcntl cntl 0 0.5
aclk cntl clk_d osc10m
.model osc10m d_osc(cntl_array=\[0 1\] freq_array=\[10e6 10e6\] duty_cycle=0.5 init_phase=180 rise_delay=1e-10 fall_delay=1e-10)
* Tolerance 1e-3 against the project's 1e-4: dV is judged against 1.5 mV, and 1e-4 doubled the time
* steps of each comparison.
.option reltol=1e-3
.model dig d_cosim simulation=\"ivlng\" sim_args=\[\"burrid_digital.vvp\"\]
"
        set douts {}
        foreach o $outs { lappend douts ${o}_d }
        append c "adig \[clk_d cmp_d\] \[[join $douts]\] dig\n"
        append c ".model adc_vddd adc_bridge in_low={vddd/2} in_high={vddd/2}\n"
        append c ".model dac_vddd dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n\n"
    } elseif {$mode ne "session"} {
        error "top_bench: no circuit mode $mode"
    }
    # SEL is driven straight from the bridges or sources at the VDDD level, because the lines move once a
    # challenge and their 64 kit buffers cost a quarter of the transient without moving dV or the current.
    append c "* controller drivers: SEL direct, the rest through kit buffers on VDDD\n"
    foreach o $outs {
        set node ${o}_b
        if {[string match sel* $o]} { set node $o }
        if {$mode eq "cosim"} {
            append c "ab_$o \[${o}_d\] \[$node\] dac_vddd\n"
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
    if {$mode eq "cosim"} {
        append c "acmp \[cmp_v\] \[cmp_d\] adc_vddd\n"
    }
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
# Challenge run
# ------------------------------------------------------------------------------

# A transient that stops on "Timestep too small" is run again with the largest step halved (100, 50,
# then 25 ns). The first seen was at ss_cold with VDDD 1.32 V at a comparison's end.
proc run_sim {name stim tstop extra} {
    global retries
    foreach tmax {100n 50n 25n} {
        set r [run_sim_once $name $stim $tstop $extra $tmax]
        if {[lindex $r 0] eq "ok"} { return [lindex $r 1] }
        incr retries
        puts "top_bench: $name: timestep too small with a largest step of $tmax; run again"
    }
    error "top_bench: $name: timestep too small even with a largest step of 25 ns (see [file join $::dir $name.err])"
}

proc run_sim_once {name stim tstop extra tmax} {
    global dir reversals
    set f [open [file join $dir stim.txt] w]
    puts -nonewline $f $stim
    close $f
    set f [open [file join $dir $name.sp] w]
    puts $f [circuit cosim]
    puts $f ".control\nsave xdut.nodea xdut.nodeb vdda#branch\ntran 2n $tstop 0 $tmax\n$extra\n.endc\n.end"
    close $f
    # stdout and stderr apart: d_cosim writes to stderr unbuffered, which split the result lines
    set log [file join $dir $name.log]
    set errlog [file join $dir $name.err]
    catch {exec ngspice -b $name.sp > $log 2> $errlog}
    set f [open $log r]
    set out [read $f]
    close $f
    set f [open $errlog r]
    set err [read $f]
    close $f
    if {[regexp {BURRID error[^\n\r]*} $out line]} { error "top_bench: $name: $line" }
    if {[regexp {Timestep too small} $err]} { return [list retry {}] }
    # Icarus cannot go back when ngspice rejects a step after it, so the shim reports a time reversal and
    # the logic acts up to one rejected step early. CMP settles within 4 ns of CMP_CLK and is sampled
    # 100 ns later, so these are counted and any other error line fails the run.
    foreach line [regexp -all -inline {(?:Error|ERROR)[^\n\r]*} "$out\n$err"] {
        if {[regexp {^Error: time reversal \([-0-9.e+]+->[-0-9.e+]+\) in Icarus Shim VPI!} $line]} {
            incr reversals
        } elseif {![string match "*measure*" $line]} {
            error "top_bench: $name: ngspice: $line (see $log and $errlog)"
        }
    }
    return [list ok $out]
}

proc results_of {out} {
    set results {}
    foreach line [regexp -all -inline {BURRID k=[^\n\r]*} $out] {
        lappend results [top_judge::parse_line $line]
    }
    return $results
}

set reversals 0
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

set stim "trim $code\ncal 0\n"
foreach ch $challenges { append stim "chal $ch\n" }
# 16 challenges of about 147 cycles each after 8 cycles of reset
set tstop 240u
set t0 [clock milliseconds]
set out [run_sim run $stim $tstop "meas tran ivdda avg i(vdda) from=2u to=$tstop\nlet dv = v(xdut.nodea) - v(xdut.nodeb)\nwrdata dv.txt dv"]
set run_s [expr {([clock milliseconds] - $t0) / 1000.0}]
if {![string match "*BURRID done*" $out]} { error "top_bench: the challenge run did not finish its challenges (see run.log)" }
if {![regexp {ivdda\s*=\s*(\S+)} $out -> ivdda]} { error "top_bench: no supply current measured (see run.log)" }
set results [results_of $out]
if {[llength $results] != [llength $challenges]} { error "top_bench: [llength $results] results for [llength $challenges] challenges" }
set wave [top_judge::read_wave [file join $dir dv.txt]]

# dV one clock period before each sample edge, when CMP_CLK rose, ahead of the latch's kickback
set verdict [top_judge::judge $results $wave 100e-9]
foreach row [dict get $verdict rows] {
    puts "challenge [dict get $row k]: dV_mV [dict get $row dv_mv] judged [dict get $row judged] wrong [dict get $row wrong] [dict get $row why]"
}

# same die
set dv_run [top_judge::first_dv $results $wave 100e-9]
set die_diff [expr {abs($dv_run - $dv_session)}]
puts "same die: dV of challenge 0 at its first vote [format %.4f [expr {$dv_run * 1e3}]] mV in the run,\
    [format %.4f [expr {$dv_session * 1e3}]] mV at the session's operating point"
if {$die_diff > $top_judge::same_die_tolerance} {
    error "top_bench: the challenge run and the trim session disagree on challenge 0's dV by\
        [format %.4f [expr {$die_diff * 1e3}]] mV: not the same die"
}

puts "idd_ua = [format %.4f [expr {-$ivdda * 1e6}]]"
puts "judged_bits = [dict get $verdict judged]"
puts "wrong_bits = [dict get $verdict wrong]"
puts "dv_shift_uv = [format %.2f [expr {[dict get $verdict dv_shift] * 1e6}]]"
puts "same_die_uv = [format %.2f [expr {$die_diff * 1e6}]]"
puts "trim_code = $code"
puts "trim_reads = [dict get $trimmed reads]"
puts "trim_s = $trim_s"
puts "run_s = $run_s"
puts "cosim_time_reversals = $reversals"
puts "sim_retries = $retries"
