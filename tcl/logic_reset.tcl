# ------------------------------------------------------------------------------
# logic_reset.tcl  controller reset test in Icarus and its unknown-bit count
# ------------------------------------------------------------------------------

namespace eval logic_reset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable phases {asserted 1 held 16 idle 32 evaluation 160}
    variable outputs {}
    for {set bit 63} {$bit >= 0} {incr bit -1} { lappend outputs "sel\[$bit\]" }
    lappend outputs cmp_clk resp valid err busy
}

# Compiles and runs tb/digital/reset_tb.sv in dir. Returns what vvp printed. A
# failed compile or run, or a missing tool, is an error.
proc logic_reset::simulate {dir {plusargs {}}} {
    variable root
    file mkdir $dir
    set image [file join $dir reset_tb.vvp]
    file delete $image
    exec iverilog -g2012 -Wall -s reset_tb -o $image \
        [file join $root rtl burrid_ctrl.sv] [file join $root tb digital reset_tb.sv] 2>@1
    set log [exec vvp -N $image {*}$plusargs 2>@1]
    set channel [open [file join $dir reset_tb.log] w]
    puts $channel $log
    close $channel
    return $log
}

# vvp's output into a list of samples {phase time bits}. Every line must be a
# SAMPLE line, the END line or Icarus's own $finish line, the END line must come
# last and give the number of samples, and each phase must have exactly its count
# of readings (expected: phase and count pairs, by default the bench's own).
proc logic_reset::parse {log {expected ""}} {
    variable phases
    variable outputs
    if {$expected eq ""} { set expected $phases }
    set width   [llength $outputs]
    set samples {}
    set ended   0
    foreach line [split $log "\n"] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[regexp {^\S+: \$finish called at \d+ \(1ps\)$} $line]} { continue }
        if {$ended} { error "logic_reset: a line after END: '$line'" }
        if {[regexp {^END samples=(\d+)$} $line -> count]} {
            if {$count != [llength $samples]} {
                error "logic_reset: END counts $count samples, [llength $samples] were read"
            }
            set ended 1
            continue
        }
        if {![regexp {^SAMPLE (\S+) (\d+) ([01xzXZ]+)$} $line -> phase time bits]} {
            error "logic_reset: not a sample line: '$line'"
        }
        if {[string length $bits] != $width} {
            error "logic_reset: [string length $bits] output bits, not $width: '$line'"
        }
        lappend samples [list $phase $time $bits]
    }
    if {!$ended} { error "logic_reset: no END line: the simulation did not finish" }

    set counts [dict create]
    foreach sample $samples { dict incr counts [lindex $sample 0] }
    if {[lsort [dict keys $counts]] ne [lsort [dict keys $expected]]} {
        error "logic_reset: phases [dict keys $counts], expected [dict keys $expected]"
    }
    dict for {phase count} $expected {
        if {[dict get $counts $phase] != $count} {
            error "logic_reset: [dict get $counts $phase] readings in phase $phase, expected $count"
        }
    }
    return $samples
}

# The output bits that read x or z in any sample, by name, in port order.
proc logic_reset::unknown {samples} {
    variable outputs
    set flagged [lrepeat [llength $outputs] 0]
    foreach sample $samples {
        set bits [lindex $sample 2]
        for {set index 0} {$index < [string length $bits]} {incr index} {
            if {[string index $bits $index] in {x z X Z}} { lset flagged $index 1 }
        }
    }
    set names {}
    foreach name $outputs flag $flagged {
        if {$flag} { lappend names $name }
    }
    return $names
}
