# top_bench.tcl: the top bench. The whole macro on transistors with the controller acting in the run
# (ngspice d_cosim with Icarus), the kit's standard cells as the controller's drivers; the trim by the
# production procedure (tcl/trim.tcl) through the macro's own START/VALID handshake; then the first 16
# challenges of the fixed list. Run by signoff as a command bench, once for each corner and sample.
#
# Prints: idd_ua (mean current into VDDA from 2 us to the end of the challenge run, IREF included),
# judged_bits and wrong_bits (as tcl/top_judge.tcl defines them), trim_code, trim_reads, and the wall time
# of the trim and of the challenge run (trim_s, run_s), and how often d_cosim reported a time reversal
# (cosim_time_reversals, see run_sim), and how many transients were run again with a finer step
# (sim_retries). Exits non-zero when a simulation fails.
#
# One ngspice batch run an evaluation: d_cosim's Icarus image runs once per process. Every run uses the same
# netlist and seed, so the same die: only stim.txt, which the digital sequencer reads, changes.

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl top_judge.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]

bench::require_env top_bench {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD SIGNOFF_CORNER}
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
set vddd $::env(SIGNOFF_VDDD)
set vvp [file join $root build rtl burrid_digital.vvp]
if {![file exists $vvp]} { error "top_bench: $vvp is missing: run make rtl" }
set stdcells [bench::stdcells top_bench]
# ngspice lowers the case of a path in sim_args: link the image into the run folder under a plain name
file delete [file join $dir burrid_digital.vvp]
file link -symbolic [file join $dir burrid_digital.vvp] $vvp

set challenges [lrange [challenges::read [file join $root tests cases challenges.txt]] 0 15]

# ---- the circuit, the same for every run ----
proc circuit {} {
    global root vdd vddd stdcells
    set sel {}
    for {set k 0} {$k < 64} {incr k} { lappend sel sel$k }
    set c [bench::preamble "top bench circuit" $stdcells \
        [list $root/spice/puf_array.sp $root/spice/comparator.sp $root/spice/burrid.sp] {} $vddd]
    append c "* the controller's 10 MHz clock, made in the digital domain (d_osc): the clock reaches only the logic,
* which runs in Icarus, so it needs no analog node; an analog clock source put a breakpoint on every edge
* and tripled the run time. The analog blocks see the clock only through CMP_CLK and SEL, which leave the
* controller through the kit's buffers with real edges.
vcntl cntl 0 0.5
aclk cntl clk_d osc10m
.model osc10m d_osc(cntl_array=\[0 1\] freq_array=\[10e6 10e6\] duty_cycle=0.5 init_phase=180 rise_delay=1e-10 fall_delay=1e-10)
* Newton and time-step tolerance 1e-3 here, not the project's 1e-4: the bench judges dV against 1.5 mV,
* and at 1e-4 the comparisons took twice the time steps and d_cosim reported a time reversal in Icarus.
.option reltol=1e-3
* the controller and its stimulus sequencer (tb/digital/burrid_digital.sv), in Icarus
.model dig d_cosim simulation=\"ivlng\" sim_args=\[\"burrid_digital.vvp\"\]
"
    # output order of burrid_digital: sel63..sel0, cmp_clk, trim5..trim0, cal, sleep (see its header)
    set outs {}
    for {set k 63} {$k >= 0} {incr k -1} { lappend outs sel$k }
    lappend outs cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 cal sleep
    set douts {}
    foreach o $outs { lappend douts ${o}_d }
    append c "adig \[clk_d cmp_d\] \[[join $douts]\] dig\n"
    append c ".model adc_vddd adc_bridge in_low={vddd/2} in_high={vddd/2}\n"
    append c ".model dac_vddd dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n\n"
    append c "* each digital output through a bridge into the kit's buffer on VDDD: the controller's own drivers\n"
    foreach o $outs {
        append c "ab_$o \[${o}_d\] \[${o}_b\] dac_vddd\n"
        append c "xdrv_$o $o ${o}_b vddd 0 sg13g2_buf_1\n"
    }
    append c "xdut vdda 0 vddd iref [join $sel] cmp_clk trim0 trim1 trim2 trim3 trim4 trim5 cal sleep cmp burrid\n"
    append c "* CMP into the controller: the kit's buffer on VDDD, then the bridge\n"
    append c "xrcv cmp_v cmp vddd 0 sg13g2_buf_1\n"
    append c "acmp \[cmp_v\] \[cmp_d\] adc_vddd\n"
    return $c
}

# Writes the deck and stim.txt for one run, runs ngspice in the run folder, returns its output.
# A transient that stops on "Timestep too small" is run again with the largest step halved (100, 50, then
# 25 ns): the same circuit, a finer step control. The first seen was at ss_cold with VDDD 1.32 V, at a
# comparison's end; with 50 ns it ran through. Each rerun is counted (sim_retries) and printed.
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
    global dir
    set f [open [file join $dir stim.txt] w]
    puts -nonewline $f $stim
    close $f
    set f [open [file join $dir $name.sp] w]
    puts $f [circuit]
    puts $f ".control\nsave xdut.nodea xdut.nodeb vdda#branch\ntran 2n $tstop 0 $tmax\n$extra\n.endc\n.end"
    close $f
    # stdout and stderr apart: d_cosim's messages go to stderr unbuffered and, in one file, landed in the
    # middle of the sequencer's result lines
    set log [file join $dir $name.log]
    set errlog [file join $dir $name.err]
    if {[catch {exec ngspice -b $name.sp > $log 2> $errlog} msg opts] && [lindex [dict get $opts -errorcode] 0] ne "NONE"} {
        # ngspice's exit status: kept in the logs; the checks below decide
    }
    set f [open $log r]
    set out [read $f]
    close $f
    set f [open $errlog r]
    set err [read $f]
    close $f
    if {[regexp {BURRID error[^\n\r]*} $out line]} { error "top_bench: $name: $line" }
    if {[regexp {Timestep too small} $err]} { return [list retry {}] }
    # d_cosim's Icarus shim reports "time reversal" when ngspice rejects a time step after Icarus has run up
    # to its end: Icarus cannot go back, so it waits until ngspice catches up (ngspice's icarus shim source,
    # vpi.c). The logic then acts up to one rejected step (a few ns) early. Here that moves no decision: CMP
    # settles within 4 ns of CMP_CLK rising and is sampled 100 ns later. Those lines are counted and
    # printed; any other error line fails the run.
    global reversals
    # (ngspice's progress lines have no line end, so an error can follow one on the same line)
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
    # a result line can follow one of ngspice's progress lines, which have no line end
    foreach line [regexp -all -inline {BURRID k=[^\n\r]*} $out] {
        lappend results [top_judge::parse_line $line]
    }
    return $results
}

set reversals 0
set retries 0

# ---- the trim: production procedure, evaluating through START/VALID with CAL high ----
set nread 0
proc evaluate {code} {
    global challenges nread
    incr nread
    set stim "trim $code\ncal 1\nchal [lindex $challenges 0]\n"
    set out [run_sim trim_$nread $stim 16.5u ""]
    set results [results_of $out]
    if {[llength $results] != 1 || ![string match "*BURRID done*" $out]} {
        return [dict create resp 0 valid 0 err 0 timeout 1]
    }
    set r [lindex $results 0]
    return [dict create resp [dict get $r resp] valid [dict get $r valid] err [dict get $r err] timeout [dict get $r timeout]]
}

cd $dir
set t0 [clock milliseconds]
set trimmed [trim::search evaluate -log stdout]
set code [dict get $trimmed code]
set trim_s [expr {([clock milliseconds] - $t0) / 1000.0}]
trim::write_code [file join $dir trim_record.txt] "seed$::env(SIGNOFF_SEED)" \
    [dict create corner $::env(SIGNOFF_CORNER) vdd $vdd vddd $vddd temp $::env(SIGNOFF_TEMP)] $code

# ---- the challenges ----
set stim "trim $code\ncal 0\n"
foreach ch $challenges { append stim "chal $ch\n" }
# 16 challenges of about 147 cycles each after 8 cycles of reset: 240 us
set tstop 240u
set t0 [clock milliseconds]
set out [run_sim run $stim $tstop "meas tran ivdda avg i(vdda) from=2u to=$tstop\nlet dv = v(xdut.nodea) - v(xdut.nodeb)\nwrdata dv.txt dv"]
set run_s [expr {([clock milliseconds] - $t0) / 1000.0}]
if {![string match "*BURRID done*" $out]} { error "top_bench: the challenge run did not finish its challenges (see run.log)" }
if {![regexp {ivdda\s*=\s*(\S+)} $out -> ivdda]} { error "top_bench: no supply current measured (see run.log)" }
set results [results_of $out]
if {[llength $results] != [llength $challenges]} { error "top_bench: [llength $results] results for [llength $challenges] challenges" }
set wave [top_judge::read_wave [file join $dir dv.txt]]
# dV is read one clock period (100 ns) before each sample edge: when CMP_CLK rose and the latch decided.
# At the sample edge itself the nodes still carry the latch's kickback (a few mV, partly differential).
set verdict [top_judge::judge $results $wave 100e-9]
foreach row [dict get $verdict rows] {
    puts "challenge [dict get $row k]: dV_mV [dict get $row dv_mv] judged [dict get $row judged] wrong [dict get $row wrong] [dict get $row why]"
}
puts "idd_ua = [format %.4f [expr {-$ivdda * 1e6}]]"
puts "judged_bits = [dict get $verdict judged]"
puts "wrong_bits = [dict get $verdict wrong]"
puts "trim_code = $code"
puts "trim_reads = [dict get $trimmed reads]"
puts "trim_s = $trim_s"
puts "run_s = $run_s"
puts "cosim_time_reversals = $reversals"
puts "sim_retries = $retries"
