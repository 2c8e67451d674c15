#------------------------------------------------------------------------------
# noise_share.tcl  one load's and one input device's noise share
#------------------------------------------------------------------------------
# Usage: tclsh tcl/noise_share.tcl CELL PATH OUT INPUT RAIL
#   e.g. preamp xcmp.xpre o1n inp vssa, run as the noise bench's post script.
# Device names differ between the schematic and the extracted netlist (where
# a load is a chain of segments and an input device a set of fingers), so
# the devices are found by their connections in the run's own netlist.

package require Tcl 8.6

namespace eval noise_share {}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

# Instances of one subcircuit as a list of {name model nodes}, names and
# nets in lower case
proc noise_share::devices {text cell} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cell [string tolower $cell]
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {incr found}
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {break}
            lappend plain $word
        }
        if {[llength $plain] < 2} {
            error "noise_share: instance line without a model: '$line'"
        }
        lappend result [list $first [lindex $plain end] [lrange $plain 0 end-1]]
    }
    if {$found != 1} {
        error "noise_share: subcircuit $cell found $found times in the netlist"
    }
    return $result
}

# The rhigh segments in series from net out to the rail
proc noise_share::load_chain {devices out rail} {
    set chain {}
    set net $out
    set used {}
    while {$net ne $rail} {
        set next {}
        foreach device $devices {
            lassign $device name model nodes
            if {$model ne "rhigh" || $name in $used} {continue}
            lassign $nodes a b
            if {$a eq $net} {
                lappend next [list $name $b]
            } elseif {$b eq $net} {
                lappend next [list $name $a]
            }
        }
        if {[llength $next] != 1} {
            error "noise_share: [llength $next] rhigh segments continue the load of $out at net $net"
        }
        lassign [lindex $next 0] name net
        lappend chain $name
        lappend used $name
    }
    if {[llength $chain] == 0} {
        error "noise_share: no load from $out to $rail"
    }
    return $chain
}

# The fingers whose gate is on the input and whose drain or source is out
proc noise_share::input_fingers {devices out input} {
    set fingers {}
    foreach device $devices {
        lassign $device name model nodes
        if {![string match sg13_*mos $model] || [llength $nodes] != 4} {continue}
        lassign $nodes d g s
        if {$g eq $input && ($d eq $out || $s eq $out)} {
            lappend fingers $name
        }
    }
    if {[llength $fingers] == 0} {
        error "noise_share: no device with gate $input on $out"
    }
    return $fingers
}

#------------------------------------------------------------------------------
# Raw file
#------------------------------------------------------------------------------

# An ASCII raw file of one point into a dict of vector name and value
proc noise_share::read_raw {text} {
    set lines [split $text \n]
    set count -1
    set points -1
    set names {}
    set values {}
    set part head
    foreach line $lines {
        switch -- $part {
            head {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} {continue}
                if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} {continue}
                if {[regexp {^Variables:} $line]} {set part names}
            }
            names {
                if {[regexp {^Values:} $line]} {
                    set part values
                } elseif {[regexp {^\s+\d+\s+(\S+)} $line -> name]} {
                    lappend names [string tolower $name]
                }
            }
            values {
                foreach word [regexp -all -inline {\S+} $line] {
                    lappend values $word
                }
            }
        }
    }
    if {$count < 1 || $points != 1 || [llength $names] != $count} {
        error "noise_share: raw file with $count vectors, [llength $names] names and $points points, not one point"
    }
    # the point's index comes first
    if {[llength $values] != $count + 1} {
        error "noise_share: raw file holds [llength $values] numbers for $count vectors"
    }
    set result [dict create]
    foreach name $names value [lrange $values 1 end] {
        if {![string is double -strict $value]} {
            error "noise_share: value '$value' of $name is no number"
        }
        dict set result $name $value
    }
    return $result
}

# Root sum of squares of the devices' output noise densities
proc noise_share::share {raw path names leaf} {
    set sum 0.0
    foreach name $names {
        set key onoise_n.$path.$name.$leaf
        if {![dict exists $raw $key]} {
            error "noise_share: the raw file has no vector $key"
        }
        set sum [expr {$sum + [dict get $raw $key] ** 2}]
    }
    return [expr {sqrt($sum)}]
}

proc noise_share::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

proc noise_share::main {argv} {
    global env
    if {[llength $argv] != 5} {
        error "usage: noise_share.tcl CELL PATH OUT INPUT RAIL"
    }
    lassign $argv cell path out input rail
    if {![info exists env(SIGNOFF_DIR)]} {
        error "noise_share: SIGNOFF_DIR is not set"
    }
    set dir $env(SIGNOFF_DIR)
    set devices [devices [read_file [file join $dir cells.spice]] $cell]
    set raw [read_raw [read_file [file join $dir noise_1k.raw]]]
    set path [string tolower $path]

    set load [load_chain $devices [string tolower $out] [string tolower $rail]]
    set fingers [input_fingers $devices [string tolower $out] [string tolower $input]]
    set load_nv [expr {1e9 * [share $raw $path $load nr1]}]
    set pair_nv [expr {1e9 * [share $raw $path $fingers nsg13_lv_pmos]}]
    puts "noise_share: load of $out in [llength $load] segments ($load), input in [llength $fingers] fingers"
    puts [format "load_1k_nv = %.4g" $load_nv]
    puts [format "pair_1k_nv = %.4g" $pair_nv]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {noise_share::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
