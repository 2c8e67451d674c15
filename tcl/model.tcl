#------------------------------------------------------------------------------
# model.tcl  die files, Icarus runs and the model's figures
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide burrid_model 1.0

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

#------------------------------------------------------------------------------
# Die file
#------------------------------------------------------------------------------

# A die file's text from the seed and a list of points, each a dict of index, vdd, temp, vos, slow, white,
# rsw and cells (the cell lines of cells::records for that point).
proc model::die_text {seed points} {
    if {![regexp {^[0-9]+$} $seed]} {
        error "model: bad seed \"$seed\""
    }
    set lines [list "# die file written by the model benches (tcl/model.tcl)" "seed $seed"]
    foreach point $points {
        foreach key {index vdd temp vos slow white rsw cells} {
            if {![dict exists $point $key]} {
                error "model: point without $key: [dict keys $point]"
            }
        }
        lassign [lmap key {index vdd temp vos slow white rsw cells} {dict get $point $key}] \
            index vdd temp vos slow white rsw cells
        foreach value [list $vdd $temp $vos $slow $white $rsw] {
            if {![ngspice::is_number $value]} {
                error "model: point $index holds \"$value\""
            }
        }
        if {$slow < 0 || $white < 0 || $rsw <= 0} {
            error "model: point $index: noise below zero or switch resistance not positive"
        }
        lappend lines [format "point %d %g %g %.6e %.6e %.6e %.6e" $index $vdd $temp $vos $slow $white $rsw]
        lappend lines {*}$cells
    }
    return "[join $lines \n]\n"
}

proc model::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

#------------------------------------------------------------------------------
# Icarus
#------------------------------------------------------------------------------

# Compiles top from the controller, the model and its bench into dir; returns the image's path.
proc model::compile {dir top} {
    variable root
    set image [file join $dir $top.vvp]
    file delete $image
    set sources [list [file join $root rtl burrid_ctrl.sv] [file join $root model burrid_model.sv] \
        [file join $root tb digital $top.sv]]
    exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1
    return $image
}

# Runs an image with plusargs (a dict); the output file must then exist. Returns what vvp printed.
proc model::simulate {image plusargs out} {
    set args {}
    dict for {key value} $plusargs {
        lappend args +$key=$value
    }
    file delete $out
    set log [exec vvp -N $image {*}$args +out=$out 2>@1]
    if {![file exists $out]} {
        error "model: $image wrote no $out: $log"
    }
    return $log
}

# model_dv's output: one "index dV" line a challenge, indices from 0 in order. Returns the dV list.
proc model::read_dv {path count} {
    set f [open $path r]
    set text [read $f]
    close $f
    set dv {}
    set n 0
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\d+) (\S+)$} $line -> index value] || $index != $n || ![ngspice::is_number $value]} {
            error "model: $path line [expr {$n + 1}] is not \"$n dV\": $line"
        }
        lappend dv $value
        incr n
    }
    if {$n != $count} {
        error "model: $path has $n challenges, not $count"
    }
    return $dv
}

# model_run's output ("set point bits" lines) as the responses of tcl/hd.tcl: set 0 is the die, set 1 its
# partner, and the points are named from names (point index -> name).
proc model::responses {path names} {
    set f [open $path r]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^([01]) (\d+) ([01]+)$} $line -> set index bits]} {
            error "model: $path holds \"$line\""
        }
        if {$index >= [llength $names]} {
            error "model: $path names point $index of [llength $names]"
        }
        lappend lines "[lindex {die partner} $set] [lindex $names $index] $bits"
    }
    if {[llength $lines] == 0} {
        error "model: $path holds no responses"
    }
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# The largest |model - transistors| over two equal lists, with its index, and the rms: {worst index rms}.
proc model::worst_error {transistors modelled} {
    if {[llength $transistors] != [llength $modelled] || [llength $transistors] == 0} {
        error "model: [llength $transistors] and [llength $modelled] values to compare"
    }
    set worst -1.0
    set where -1
    set sum 0.0
    set n 0
    foreach t $transistors m $modelled {
        if {![ngspice::is_number $t] || ![ngspice::is_number $m]} {
            error "model: \"$t\" or \"$m\" is not a number"
        }
        set d [expr {abs($m - $t)}]
        if {$d > $worst} {
            set worst $d
            set where $n
        }
        set sum [expr {$sum + $d * $d}]
        incr n
    }
    return [list $worst $where [expr {sqrt($sum / $n)}]]
}

# rms of a list
proc model::rms {values} {
    if {[llength $values] == 0} {
        error "model: rms of nothing"
    }
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + $v * $v}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}
