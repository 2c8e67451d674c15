# ------------------------------------------------------------------------------
# logic_bench.tcl  the controller's logic bench: reset test, model bench
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] logic_reset.tcl]
source [file join [file dirname [file normalize [info script]]] bench_env.tcl]

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # checks of a complete run on the shortest list logic_tb takes (64 challenges)
    variable min_checks 1486
}

# Compiles tb/digital/logic_tb.sv with the controller and the model in dir and runs
# it there on a die file and a challenge list; options go to iverilog. Returns what
# vvp printed. A failed compile or run, or a missing tool, is an error.
proc logic_bench::simulate {dir die challenges {options {}}} {
    variable root
    file mkdir $dir
    set dir     [file normalize $dir]
    set image   [file join $dir logic_tb.vvp]
    set logfile [file join $dir logic_tb.log]
    file delete $image $logfile
    exec iverilog -g2012 -Wall {*}$options -s logic_tb -o $image \
        [file join $root rtl burrid_ctrl.sv] [file join $root model burrid_model.sv] \
        [file join $root tb digital logic_tb.sv] 2>@1
    set die        [file normalize $die]
    set challenges [file normalize $challenges]
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec vvp -N $image +die=$die +chal=$challenges 2>@1} log]
    } finally {
        cd $here
    }
    set channel [open $logfile w]
    puts $channel $log
    close $channel
    if {$status} { error "logic_bench: vvp failed (log in $logfile): $log" }
    return $log
}

# The bench's counts from vvp's output: a dict of checks, failures and splits
# (empty when the bench did not print it). The last two lines must be "checks = M"
# and "failures = N", one FAIL line must stand for each failure, and checks must
# reach floor (default min_checks).
proc logic_bench::parse {log {floor ""}} {
    variable min_checks
    if {$floor eq ""} { set floor $min_checks }
    set lines {}
    foreach line [split $log "\n"] {
        set line [string trim $line]
        if {$line ne ""} { lappend lines $line }
    }
    if {[llength $lines] < 2} { error "logic_bench: no checks and failures lines: the bench did not finish" }

    set last [lindex $lines end]
    if {![regexp {^failures = (\d+)$} $last -> failures]} {
        error "logic_bench: last line is not \"failures = N\": '$last'"
    }
    set before [lindex $lines end-1]
    if {![regexp {^checks = (\d+)$} $before -> checks]} {
        error "logic_bench: line before the failures is not \"checks = M\": '$before'"
    }

    set failed 0
    set splits ""
    foreach line [lrange $lines 0 end-2] {
        if {[string match "FAIL *" $line]} { incr failed }
        if {[regexp {^(checks|failures) =} $line]} { error "logic_bench: a second count line: '$line'" }
        if {[regexp {^splits = (\d+)$} $line -> count]} { set splits $count }
    }
    if {$failed != $failures} {
        error "logic_bench: $failures failures counted, $failed FAIL lines printed"
    }
    if {$failures > $checks} { error "logic_bench: $failures failures in $checks checks" }
    if {$checks < $floor} { error "logic_bench: $checks checks, fewer than $floor: part of the bench did not run" }
    return [dict create checks $checks failures $failures splits $splits]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bench::require_env logic_bench {SIGNOFF_DIR}

    # Reset test
    set samples [logic_reset::parse [logic_reset::simulate $::env(SIGNOFF_DIR)]]
    set unknown [logic_reset::unknown $samples]
    if {[llength $unknown]} { puts stderr "logic_bench: unknown after reset: [join $unknown]" }
    puts "unknown_outputs = [llength $unknown]"

    # Controller around the model
    set cases [file join $logic_bench::root tests cases]
    set result [logic_bench::parse [logic_bench::simulate $::env(SIGNOFF_DIR) \
        [file join $cases logic_die.txt] [file join $cases challenges.txt]]]
    puts "logic_bench: [dict get $result checks] checks, [dict get $result splits] responses from a 4/3 or 3/4 split"
    puts "failures = [dict get $result failures]"
}
