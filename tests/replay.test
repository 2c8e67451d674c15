# ------------------------------------------------------------------------------
# replay.test  controller events, PWL sources and CMP crossings
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl replay.tcl]
source [file join $root tcl top_judge.tcl]

set scratch [file join [temporaryDirectory] replay_test_[pid]]
file mkdir $scratch

proc write {name text} {
    set path [file join $::scratch $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# ------------------------------------------------------------------------------
# Event file
# ------------------------------------------------------------------------------

set events_text "0.000 xxxxxxxx xxxxxxxx x 21 0 0
0.001 00000000 00000000 0 21 0 0
900.000 80000001 00000008 0 21 0 0
13700.000 80000001 00000008 1 21 0 0
13800.000 80000001 00000008 0 21 0 1
"

test events-1 {known events: X before reset reads 0, hex fields as numbers} -body {
    set records [replay::read_events [write ev1.txt $events_text]]
    list [llength $records] [lindex $records 0] [lindex $records 2]
} -result {5 {0.000 0 0 0 33 0 0} {900.000 2147483649 8 0 33 0 0}}

test events-2 {SEL halves: bit 3 of the low half is sel3, bit 0 and 31 of the high half sel32 and sel63} -body {
    set changes [replay::changes [replay::read_events [write ev2.txt $events_text]]]
    list [dict get $changes sel3] [dict get $changes sel32] [dict get $changes sel63] \
        [dict get $changes sel0] [dict get $changes sel35]
} -result {{{900.000 1}} {{900.000 1}} {{900.000 1}} {} {}}

test events-3 {code 33 sets trim0 and trim5 at time 0, CMP_CLK rises and falls, SLEEP rises} -body {
    set changes [replay::changes [replay::read_events [write ev3.txt $events_text]]]
    list [dict get $changes trim0] [dict get $changes trim1] [dict get $changes trim5] \
        [dict get $changes cmp_clk] [dict get $changes sleep]
} -result {{{0.000 1}} {} {{0.000 1}} {{13700.000 1} {13800.000 0}} {{13800.000 1}}}

test events-4 {an unknown level after reset fails} -body {
    replay::read_events [write ev4.txt "0.001 00000000 00000000 0 21 0 0\n50.000 0000000x 00000000 0 21 0 0\n"]
} -returnCodes error -match glob -result {*unknown level at 50.000 ns*}

test events-5 {a garbled line fails} -body {
    replay::read_events [write ev5.txt "0.001 00000000 00000000 0 21 0 0\n900.000 00000000 0 21 0 0\n"]
} -returnCodes error -match glob -result {*line 2 is not an event*}

test events-6 {time going back fails} -body {
    replay::read_events [write ev6.txt "900.000 00000000 00000000 0 21 0 0\n800.000 00000000 00000000 1 21 0 0\n"]
} -returnCodes error -match glob -result {*line 2 goes back in time*}

test events-7 {an empty file fails} -body {
    replay::read_events [write ev7.txt ""]
} -returnCodes error -match glob -result {*holds no event*}

test events-8 {a missing file fails} -body {
    replay::read_events [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {*no such file*}

# ------------------------------------------------------------------------------
# PWL sources
# ------------------------------------------------------------------------------

test pwl-1 {a pin that never moves is a DC source} -body {
    replay::pwl {} {{vddd}}
} -result {dc 0}

test pwl-2 {ramps start 1 ns after each change and take 1 ns, up then down} -body {
    replay::pwl {{13700.000 1} {13800.000 0}} {{vddd}}
} -result {pwl(0 0 13701.000n 0 13702.000n {vddd} 13801.000n {vddd} 13802.000n 0)}

test pwl-3 {a change at time 0} -body {
    replay::pwl {{0.000 1}} 1.2
} -result {pwl(0 0 1.000n 0 2.000n 1.2)}

test pwl-4 {a change inside the last ramp fails} -body {
    replay::pwl {{100.0 1} {100.5 0}} 1.2
} -returnCodes error -match glob -result {*before the last ramp has ended*}

# ------------------------------------------------------------------------------
# CMP crossings
# ------------------------------------------------------------------------------

test cross-1 {rise then fall, interpolated, 1 ns later} -body {
    replay::crossings {{0 1e-9 2e-9 3e-9 4e-9} {0 0.2 1.0 1.2 0.0}} 0.6
} -result {{2.500 1} {4.500 0}}

test cross-2 {fall then rise} -body {
    replay::crossings {{0 1e-9 2e-9 3e-9} {1.2 1.2 0.0 1.2}} 0.6
} -result {{1.000 1} {2.500 0} {3.500 1}}

test cross-3 {a level that stays low gives no line} -body {
    replay::crossings {{0 1e-9} {0.1 0.2}} 0.6
} -result {}

test cross-4 {fewer than two samples fail} -body {
    replay::crossings {{0} {0.1}} 0.6
} -returnCodes error -match glob -result {*fewer than two samples*}

# ------------------------------------------------------------------------------
# Controller replay in Icarus
# ------------------------------------------------------------------------------

set vvp [file join $scratch burrid_replay.vvp]
set build [catch {exec iverilog -g2012 -s burrid_replay -o $vvp \
    [file join $root rtl burrid_ctrl.sv] [file join $root tb digital burrid_digital.sv] \
    [file join $root tb digital burrid_replay.sv] 2>@1} build_out]

proc replay_run {folder stim args} {
    file mkdir $folder
    set f [open [file join $folder stim.txt] w]
    puts -nonewline $f $stim
    close $f
    set here [pwd]
    cd $folder
    set failed [catch {exec vvp -N $::vvp {*}$args 2>@1} out]
    cd $here
    if {$failed} { error "vvp: $out" }
    return $out
}

set stim "trim 33\ncal 0\nchal 008500041000040a\n"

test vvp-1 {the image builds} -body {
    list $build $build_out
} -result {0 {}}

test vvp-2 {CMP low: seven zero votes, and the events of the first pass} -body {
    set out [replay_run [file join $scratch low] $stim +stop_ns=20000 +events=events.txt]
    regexp {votes=(\S+)} $out -> votes
    regexp {resp=(\S+)} $out -> resp
    list $resp $votes [string match "*BURRID done*" $out]
} -result {0 0000000 1}

test vvp-3 {CMP high from 10 us: seven one votes, and the same output events} -body {
    set folder [file join $scratch high]
    file mkdir $folder
    set f [open [file join $folder cmp_in.txt] w]
    puts $f "10000.000 1"
    close $f
    set out [replay_run $folder $stim +stop_ns=20000 +events=events.txt +cmp=cmp_in.txt]
    regexp {votes=(\S+)} $out -> votes
    regexp {resp=(\S+)} $out -> resp
    list $resp $votes [expr {[replay::read_events [file join $folder events.txt]] eq \
        [replay::read_events [file join $scratch low events.txt]]}]
} -result {1 1111111 1}

test vvp-4 {CMP high only for the first three votes: majority low} -body {
    set folder [file join $scratch split]
    file mkdir $folder
    set low [replay::read_events [file join $scratch low events.txt]]
    set rises {}
    foreach change [dict get [replay::changes $low] cmp_clk] {
        if {[lindex $change 1] == 1} { lappend rises [lindex $change 0] }
    }
    set f [open [file join $folder cmp_in.txt] w]
    puts $f "[expr {[lindex $rises 0] + 5}] 1"
    puts $f "[expr {[lindex $rises 3] + 5}] 0"
    close $f
    set out [replay_run $folder $stim +stop_ns=20000 +events=events.txt +cmp=cmp_in.txt]
    regexp {votes=(\S+)} $out -> votes
    regexp {resp=(\S+)} $out -> resp
    list [llength $rises] $resp $votes
} -result {7 0 1110000}

test vvp-5 {a garbled CMP file stops the controller} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set f [open [file join $folder cmp_in.txt] w]
    puts $f "10000.000 high"
    close $f
    replay_run $folder $stim +stop_ns=20000 +events=events.txt +cmp=cmp_in.txt
} -match glob -result {*BURRID error replay: * line 1 is not 'time_ns bit'*}

test vvp-6 {CMP times that go back stop the controller} -body {
    set folder [file join $scratch back]
    file mkdir $folder
    set f [open [file join $folder cmp_in.txt] w]
    puts $f "10000.000 1\n9000.000 0"
    close $f
    replay_run $folder $stim +stop_ns=20000 +events=events.txt +cmp=cmp_in.txt
} -match glob -result {*BURRID error replay: * line 2 is not 'time_ns bit'*}

test vvp-7 {no run length stops the controller} -body {
    replay_run [file join $scratch nostop] $stim +events=events.txt
} -match glob -result {*BURRID error replay: no +stop_ns*}

file delete -force $scratch
cleanupTests
