# ------------------------------------------------------------------------------
# crossings.tcl  each block's shortest bench at the crossing corners
# ------------------------------------------------------------------------------
# usage: tclsh tcl/crossings.tcl ?jobs?   (make crossings; results in build/crossings/)

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 3}]
set corners        {ss_cold ff_hot_low ss_passive_fast ff_passive_slow}
set core_corners   {ss_hot ff_hot_low ss_passive_fast ff_passive_slow}
set models_benches {trim arrays sleep wake noise trim_span dac_steps}
set sampled        {arrays trim}
set out_dir build/crossings
file delete -force $out_dir
file mkdir $out_dir

# run list, longest benches first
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

proc start {run} {
    global out_dir running
    lassign $run bench corner config samples

    # Each run gets its own folder, so that no later corner empties it, and one core, so that the job
    # count is the core count; signoff sim takes every core by default.
    set folder [file join $out_dir sim $bench.$corner]
    set command "signoff sim $config $bench --corner $corner -j 1 --out $folder $samples"
    set channel [open "| $command 2>@1" r]
    fconfigure $channel -blocking 0
    set running($channel) [list $bench $corner $command [clock seconds] ""]
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running done out_dir
    lassign $running($channel) bench corner command started text
    append text [read $channel]
    if {![eof $channel]} {
        set running($channel) [list $bench $corner $command $started $text]
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set seconds [expr {[clock seconds] - $started}]

    set log [file join $out_dir $bench.$corner.txt]
    set f [open $log w]
    puts $f "\$ $command"
    puts -nonewline $f $text
    puts $f "wall time $seconds s"
    close $f

    set rows {}
    foreach line [split $text \n] {
        if {[string match "row *" $line] || [string match "$bench *: *" $line]} { lappend rows $line }
    }
    if {[llength $rows] == 0} { set rows [list "no row printed (exit [expr {$failed ? "non-zero" : 0}]); see $log"] }
    lappend rows "wall time $seconds s"
    lappend done [list $bench $corner $rows]
    unset running($channel)
    set ::tick 1
}

# scheduler
set done {}
array set running {}
set queue $runs
while {1} {
    while {[array size running] < $jobs && [llength $queue] > 0} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {[array size running] == 0} break
    vwait ::tick
}

# summary
set summary [open [file join $out_dir summary.txt] w]
foreach item [lsort -index 0 [lsort -index 1 $done]] {
    lassign $item bench corner rows
    foreach row $rows {
        set line [format "%-14s %-16s %s" $bench $corner $row]
        puts $line
        puts $summary $line
    }
}
close $summary
