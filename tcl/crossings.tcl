# ------------------------------------------------------------------------------
# crossings.tcl  each block's shortest bench at the crossing corners
# ------------------------------------------------------------------------------
# usage: tclsh tcl/crossings.tcl ?jobs?   (make crossings; results in build/crossings/)

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 3}]
set corners {ss_cold ff_hot_low ss_passive_fast ff_passive_slow}
set core_corners {ss_hot ff_hot_low ss_passive_fast ff_passive_slow}
set models_benches {trim sleep arrays wake noise trim_span dac_steps}
set sampled {arrays trim}
set out_dir build/crossings
file mkdir $out_dir

# run list
set runs {}
foreach bench $models_benches {
    foreach corner $corners {
        set samples [expr {$bench in $sampled ? "--samples 2" : ""}]
        lappend runs [list $bench $corner signoff/crossings/burrid_crossings.toml $samples]
    }
}
# The core's own configuration already runs ss_cold in CI, but not ss_hot.
foreach corner $core_corners {
    lappend runs [list core_decision $corner signoff/crossings/core_crossings.toml ""]
}

# Runs of one bench share signoff's sim folder, so a bench's corners go one after another and only
# different benches run side by side.
proc bench_queue {bench} {
    global runs
    set queue {}
    foreach run $runs {
        if {[lindex $run 0] eq $bench} { lappend queue $run }
    }
    return $queue
}

set pending {}
foreach run $runs {
    set bench [lindex $run 0]
    if {$bench ni $pending} { lappend pending $bench }
}

proc start {bench} {
    global queue_of out_dir running
    set run [lindex $queue_of($bench) 0]
    set queue_of($bench) [lrange $queue_of($bench) 1 end]
    lassign $run bench corner config samples
    set log [file join $out_dir $bench.$corner.txt]
    # Each run on one core, so that the job count is the core count; signoff sim takes every core by default.
    set command "signoff sim $config $bench --corner $corner -j 1 $samples"
    set channel [open "| $command 2>@1" r]
    fconfigure $channel -blocking 0
    set running($channel) [list $bench $corner $log $command ""]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running done
    lassign $running($channel) bench corner log command text
    append text [read $channel]
    if {![eof $channel]} {
        set running($channel) [list $bench $corner $log $command $text]
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set f [open $log w]
    puts $f "\$ $command"
    puts -nonewline $f $text
    close $f
    set rows {}
    foreach line [split $text \n] {
        if {[string match "row *" $line] || [string match "$bench *: *" $line]} { lappend rows $line }
    }
    if {[llength $rows] == 0} { set rows [list "no row printed (exit [expr {$failed ? "non-zero" : 0}]); see $log"] }
    lappend done [list $bench $corner $rows]
    unset running($channel)
    set ::tick 1
}

foreach bench $pending { set queue_of($bench) [bench_queue $bench] }
set done {}
array set running {}
while {1} {
    foreach bench $pending {
        if {[array size running] >= $jobs} { break }
        set busy 0
        foreach {channel info} [array get running] {
            if {[lindex $info 0] eq $bench} { set busy 1 }
        }
        if {!$busy && [llength $queue_of($bench)] > 0} { start $bench }
    }
    if {[array size running] == 0} { break }
    vwait ::tick
}

# summary
set summary [open [file join $out_dir summary.txt] w]
foreach item [lsort -index 0 $done] {
    lassign $item bench corner rows
    foreach row $rows {
        set line [format "%-14s %-16s %s" $bench $corner $row]
        puts $line
        puts $summary $line
    }
}
close $summary
