#------------------------------------------------------------------------------
# noise_share.test  noise bench post script
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl noise_share.tcl]

#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

# extracted style: each load in segments out of order, fingers in both
# orientations, a dummy, and a second cell with the same net names
set extracted {
* preamp, extracted by Magic
.subckt preamp vssa tm tm2 inp inn o1p o1n op on
X0 o1n inp tm tm sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u
+ w=5u l=1u
X1 net_b o1p vssa rhigh l=41.75u w=1.4u
X2 tm inp o1n tm sg13_lv_pmos w=5u l=1u
X3 net_a vssa vssa rhigh l=41.75u w=1.4u
X4 o1n net_a vssa rhigh l=41.75u w=1.4u
X5 o1p inn tm tm sg13_lv_pmos w=5u l=1u
X6 vssa vssa vssa rhigh l=41.75u w=1.4u
X7 net_b vssa vssa rhigh l=41.75u w=1.4u
X8 tm tm tm tm sg13_lv_pmos w=5u l=1u
Cw0 o1n o1p 1f
.ends preamp
.subckt other vssa o1n
X0 o1n vssa vssa rhigh l=1u w=1u
.ends other
}

set schematic {
.subckt preamp vssa tm tm2 inp inn o1p o1n op on
xm1n  o1n  inp  tm   tm    sg13_lv_pmos w=40u l=1u ng=8   $ comment
xm1p  o1p  inn  tm   tm    sg13_lv_pmos w=40u l=1u ng=8
xr1n  o1n  vssa vssa rhigh w=1.4u l=167u
xr1p  o1p  vssa vssa rhigh w=1.4u l=167u
.ends preamp
}

# ngspice ASCII raw file of one noise point
proc raw {pairs {points 1}} {
    set text "Title: noise\nDate: today\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: [expr {[llength $pairs] / 2 + 1}]\nNo. Points: $points\nVariables:\n"
    append text "\t0\tfrequency\tfrequency\tgrid=3\n"
    set i 1
    foreach {name value} $pairs {
        append text "\t$i\t$name\tvoltage\n"
        incr i
    }
    append text "Values:\n 0\t1.000000000000000e+03\n"
    foreach {name value} $pairs {
        append text "\t$value\n"
    }
    return $text
}

proc names {devices} {
    lmap d $devices {lindex $d 0}
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

test devices-1 {one cell's instances, continuation joined, capacitors left out} {
    set d [noise_share::devices $extracted preamp]
    list [llength $d] [lindex $d 0]
} {9 {x0 sg13_lv_pmos {o1n inp tm tm}}}

test devices-2 {a missing cell fails} -body {
    noise_share::devices $extracted latch
} -returnCodes error -match glob -result {*latch found 0 times*}

test chain-1 {segments followed from the output to the rail} {
    noise_share::load_chain [noise_share::devices $extracted preamp] o1n vssa
} {x4 x3}

test chain-2 {the partner's chain, not the first one found} {
    noise_share::load_chain [noise_share::devices $extracted preamp] o1p vssa
} {x1 x7}

test chain-3 {a schematic load of one resistor} {
    noise_share::load_chain [noise_share::devices $schematic preamp] o1n vssa
} {xr1n}

test chain-4 {a broken chain fails} -body {
    set d [noise_share::devices $extracted preamp]
    noise_share::load_chain [lsearch -all -inline -not -index 0 $d x3] o1n vssa
} -returnCodes error -match glob -result {*0 rhigh segments*net_a*}

test chain-5 {a branch fails} -body {
    set d [noise_share::devices $extracted preamp]
    lappend d {x9 rhigh {net_a tm vssa}}
    noise_share::load_chain $d o1n vssa
} -returnCodes error -match glob -result {*2 rhigh segments*}

test fingers-1 {fingers in both orientations, other gate left out} {
    noise_share::input_fingers [noise_share::devices $extracted preamp] o1n inp
} {x0 x2}

test fingers-2 {a schematic device} {
    noise_share::input_fingers [noise_share::devices $schematic preamp] o1p inn
} {xm1p}

test fingers-3 {no device fails} -body {
    noise_share::input_fingers [noise_share::devices $extracted preamp] o1n inn
} -returnCodes error -match glob -result {*no device with gate inn on o1n*}

#------------------------------------------------------------------------------
# Raw file and shares
#------------------------------------------------------------------------------

test raw-1 {names in lower case with their values} {
    dict get [noise_share::read_raw [raw {onoise_spectrum 2e-8 onoise_n.X1.nr1 3e-9}]] onoise_n.x1.nr1
} 3e-9

test raw-2 {two points fail} -body {
    noise_share::read_raw [raw {onoise_spectrum 2e-8} 2]
} -returnCodes error -match glob -result {*not one point*}

test raw-3 {a missing value fails} -body {
    noise_share::read_raw [string map [list "\t2e-9\n" ""] [raw {a 1e-9 b 2e-9}]]
} -returnCodes error -match glob -result {*holds 3 numbers for 3 vectors*}

test raw-4 {a value that is no number fails} -body {
    noise_share::read_raw [raw {a 1e-9 b nan?}]
} -returnCodes error -match glob -result {*no number*}

test raw-5 {an empty file fails} -body {
    noise_share::read_raw ""
} -returnCodes error -match glob -result {*not one point*}

test share-1 {root sum of squares: 3 and 4 give 5} {
    set r [noise_share::read_raw [raw {onoise_n.xp.x4.nr1 3e-9 onoise_n.xp.x3.nr1 4e-9 onoise_n.xp.x1.nr1 1e-6}]]
    format %.6g [noise_share::share $r xp {x4 x3} nr1]
} 5e-09

test share-2 {a missing vector fails} -body {
    set r [noise_share::read_raw [raw {onoise_n.xp.x4.nr1 3e-9}]]
    noise_share::share $r xp {x4 x3} nr1
} -returnCodes error -match glob -result {*no vector onoise_n.xp.x3.nr1*}

#------------------------------------------------------------------------------
# Whole script
#------------------------------------------------------------------------------

proc run_dir {netlist rawtext} {
    set dir [makeDirectory noise_share_run]
    foreach f {cells.spice noise_1k.raw} {file delete [file join $dir $f]}
    if {$netlist ne ""} {
        set f [open [file join $dir cells.spice] w]; puts $f $netlist; close $f
    }
    if {$rawtext ne ""} {
        set f [open [file join $dir noise_1k.raw] w]; puts $f $rawtext; close $f
    }
    return $dir
}

proc run_script {dir} {
    set env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_DIR) $dir
    exec [info nameofexecutable] [file join $::root tcl noise_share.tcl] preamp xcmp.xpre o1n inp vssa 2>@1
}

set full [raw {
    onoise_spectrum 2e-5
    onoise_n.xcmp.xpre.x4.nr1 3e-7 onoise_n.xcmp.xpre.x3.nr1 4e-7
    onoise_n.xcmp.xpre.x1.nr1 1e-6 onoise_n.xcmp.xpre.x7.nr1 1e-6
    onoise_n.xcmp.xpre.x0.nsg13_lv_pmos 6e-7 onoise_n.xcmp.xpre.x2.nsg13_lv_pmos 8e-7
    onoise_n.xcmp.xpre.x5.nsg13_lv_pmos 5e-6
}]

test script-1 {figures in nV/rtHz from the output's own load and fingers} {
    set out [run_script [run_dir $extracted $full]]
    regexp -all -inline {\w+_1k_nv = \S+} $out
} {{load_1k_nv = 500} {pair_1k_nv = 1000}}

test script-2 {a missing raw file fails} -body {
    run_script [run_dir $extracted ""]
} -returnCodes error -match glob -result {*noise_1k.raw*}

test script-3 {a missing netlist fails} -body {
    run_script [run_dir "" $full]
} -returnCodes error -match glob -result {*cells.spice*}

test script-4 {a noiseless load reads 0} {
    set quiet [string map {3e-7 0 4e-7 0} $full]
    set out [run_script [run_dir $extracted $quiet]]
    regexp -inline {load_1k_nv = \S+} $out
} {{load_1k_nv = 0}}

cleanupTests
