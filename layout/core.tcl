#------------------------------------------------------------------------------
# core.tcl  comparator core layout: tail, preamp, trim pair, latch
#------------------------------------------------------------------------------

# Sizes (um); w is the total width, ng the fingers
set tail_w      2.0    ;# one unit
set tail_l      2.0
set tail_main   8
set tail_trim   6
set tail_second 4
set tail_third  4
set pair_w      40.0   ;# every stage
set pair_l      1.0
set pair_ng     8
set load_w      1.4
set load_l      167.0
set load_seg    4      ;# series segments a load
set load2_w     1.0
set load2_l     300.0  ;# two 150 um resistors in series
set load2_seg   8
set load3_w     1.0
set load3_l     300.0  ;# two 150 um resistors in series
set load3_seg   8
set mim_w       11.0   ;# o1p and o1n to vssa, 0.5 pF each
set mim_l       30.0
set trim_w      32.0
set trim_l      2.0
set trim_ng     4
set lt_tail_w   2.0
set lt_tail_l   0.13
set lt_in_w     16.0
set lt_in_l     0.5
set lt_in_ng    2
set lt_xp_w     4.0
set lt_xp_l     0.13
set lt_xn_w     1.0
set lt_xn_l     0.13
set lt_rst_w    0.5
set lt_rst_l    0.13

set out_dir build/layout
file mkdir $out_dir

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

set rail_w   0.3
set pitch    0.6
set halo     8.0    ;# Magic's side halo in the kit's extraction rules

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc setbox {x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
}

proc rect {layer x0 y0 x1 y1} {
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

# Centre on the 5 nm grid first, so that the cut keeps its full size
proc cut {kind x y {size 0.2}} {
    set h [expr {round($size * 100)}]
    set ix [expr {round($x * 200)}]
    set iy [expr {round($y * 200)}]
    box values [expr {($ix - $h) / 200.0}]um [expr {($iy - $h) / 200.0}]um \
        [expr {($ix + $h) / 200.0}]um [expr {($iy + $h) / 200.0}]um
    kit_draw ${kind}_draw
}

# The kit's via procedures read the box in internal units
proc kit_draw {args} {
    set saved [units]
    units internal
    sg13g2::[lindex $args 0] {*}[lrange $args 1 end]
    units {*}$saved
}

proc place {device x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args]
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    return $cell
}

# Rails are M3, one net each, in x from x0 to x1
proc rail {net y x0 x1} {
    global rails
    lappend rails [list $net $y $x0 $x1]
}

proc new_cell {name} {
    global rails vias
    cellname create $name
    load $name
    set rails {}
    set vias {}
}

# Via2 on an M2 column, kept until the rails are drawn
proc via2_at {x y} {
    global vias
    lappend vias [list $x $y]
}

#------------------------------------------------------------------------------
# MOS row: one kit device of several fingers, every finger's gate net and
# every contact column's net given. Source and drain rails run under the
# row, gate rails over it.
#------------------------------------------------------------------------------

proc mos_row {device x y w l gates columns {sd_level 0} {g_level 0} {sd_y ""} {g_y ""}} {
    global pitch
    set nf [llength $gates]
    if {[llength $columns] != $nf + 1} {
        error "mos_row: $nf gates need [expr {$nf + 1}] columns"
    }
    # One gate net: the kit joins the pads, whose single pads crowd at short
    # l. Narrow rows: the gate via goes 0.4 um up on M1, clear of the drain
    # and source M2, which the kit's own gate via is not.
    set joined [expr {$nf > 1 && [llength [lsort -unique $gates]] == 1}]
    set narrow [expr {$w < 0.8}]
    place $device $x $y w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        gate_ring 0 conn_gates $joined viasrc 100 viadrn 100 \
        viagate [expr {$narrow ? 0 : 100}] doports 0

    set p [expr {$l + 0.38}]
    set cdw [expr {$w - 0.14}]
    if {$l < 0.42 && $w >= 0.58} {
        set cvw [expr {$cdw - 0.22}]
    } else {
        set cvw [expr {$cdw - 0.01}]
    }
    set stripe_bottom [expr {$y - ($cvw + 0.09) / 2.0}]
    set pad_y [expr {$y + $w / 2.0 + 0.22}]

    # source and drain rails under the row, each as long as its columns; a
    # level is a number (the first level, nets in order) or a list of net
    # and level
    set x_first [expr {$x - $nf / 2.0 * $p}]
    set x_last  [expr {$x + $nf / 2.0 * $p}]
    if {$sd_y eq ""} {set sd_y [expr {$y - $w / 2.0 - 0.55}]}
    set k 0
    foreach net [lsort -unique $columns] {
        if {[llength $sd_level] > 1} {
            set ry($net) [expr {$sd_y - [dict get $sd_level $net] * $pitch}]
        } else {
            set ry($net) [expr {$sd_y - ($sd_level + $k) * $pitch}]
        }
        incr k
    }
    set c 0
    foreach net $columns {
        set cx [expr {$x_first + $c * $p}]
        lappend cxs($net) $cx
        rect m2 [expr {$cx - 0.1}] [expr {$ry($net) - 0.145}] \
            [expr {$cx + 0.1}] [expr {$stripe_bottom + 0.1}]
        via2_at $cx $ry($net)
        incr c
    }
    foreach net [array names cxs] {
        rail $net $ry($net) [expr {[tcl::mathfunc::min {*}$cxs($net)] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$cxs($net)] + 0.3}]
    }
    set sd_bottom [expr {[tcl::mathfunc::min {*}[dict values [array get ry]]] - 0.3}]

    # gate rails over the row
    if {$g_y eq ""} {set g_y [expr {$pad_y + 0.55}]}
    set k 0
    foreach net [lsort -unique $gates] {
        if {[llength $g_level] > 1} {
            set gy($net) [expr {$g_y + [dict get $g_level $net] * $pitch}]
        } else {
            set gy($net) [expr {$g_y + ($g_level + $k) * $pitch}]
        }
        incr k
    }
    set i 0
    foreach net $gates {
        lappend gxs($net) [expr {$x_first + ($i + 0.5) * $p}]
        incr i
    }
    foreach net [array names gxs] {
        rail $net $gy($net) [expr {[tcl::mathfunc::min {*}$gxs($net)] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$gxs($net)] + 0.3}]
    }
    set i 0
    foreach net $gates {
        set gx [expr {$x_first + ($i + 0.5) * $p}]
        set m2_y [expr {$pad_y - 0.1}]
        set m2_top [expr {$gy($net) + 0.145}]
        if {$narrow} {
            set m2_y [expr {$pad_y + 0.4}]
            rect m1 [expr {$gx - 0.1}] [expr {$pad_y - 0.1}] [expr {$gx + 0.1}] $m2_y
            cut via1 $gx $m2_y
        }
        rect m2 [expr {$gx - 0.1}] $m2_y [expr {$gx + 0.1}] $m2_top
        via2_at $gx $gy($net)
        incr i
    }
    set bottom $sd_bottom
    set top [expr {[tcl::mathfunc::max {*}[dict values [array get gy]]] + 0.3}]
    return [list [expr {$x_first - 0.5}] $bottom [expr {$x_last + 0.5}] $top]
}

#------------------------------------------------------------------------------
# Taps: a 1 um strip of n+ (in a well) or p+ diffusion, on an M3 rail
#------------------------------------------------------------------------------

# With an inner span, the strip reaches its rail only outside it, so that M2
# stubs can cross the strip there
proc tap {kind net x0 x1 y {inner {}}} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x0 [expr {$y - 0.5}] $x1 [expr {$y + 0.5}]
    rect $cont [expr {$x0 + 0.2}] [expr {$y - 0.3}] [expr {$x1 - 0.2}] [expr {$y + 0.3}]
    rect m1 [expr {$x0 + 0.15}] [expr {$y - 0.35}] [expr {$x1 - 0.15}] [expr {$y + 0.35}]
    rail $net $y [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]
    if {$inner ne ""} {
        lassign $inner c0 c1
        foreach {a b} [list [expr {$x0 + 0.3}] $c0 $c1 [expr {$x1 - 0.3}]] {
            rect m2 $a [expr {$y - 0.145}] $b [expr {$y + 0.145}]
        }
        foreach {a b} [list [expr {$x0 + 0.3}] [expr {$x0 + 0.9}] [expr {$x1 - 0.9}] [expr {$x1 - 0.3}]] {
            setbox $a [expr {$y - 0.1}] $b [expr {$y + 0.1}]
            kit_draw via1_draw horz
        }
        via2_at [expr {$c0 - 0.3}] $y
        via2_at [expr {$c1 + 0.3}] $y
        return
    }
    set xm [expr {($x0 + $x1) / 2.0}]
    setbox [expr {$x0 + 0.3}] [expr {$y - 0.1}] [expr {$xm - 0.2}] [expr {$y + 0.1}]
    kit_draw via1_draw horz
    rect m2 [expr {$x0 + 0.3}] [expr {$y - 0.145}] [expr {$x1 - 0.3}] [expr {$y + 0.145}]
    for {set x [expr {$xm + 0.4}]} {$x < $x1 - 0.4} {set x [expr {$x + 1.0}]} {
        via2_at $x $y
    }
}

#------------------------------------------------------------------------------
# Wiring: rails of the wide nets run to a strap column each, right of the
# devices; an M4 strap with via3 joins every rail of its net.
#------------------------------------------------------------------------------

proc finish {wide x_strap {pins {}}} {
    global rails vias rail_w
    set h [expr {$rail_w / 2.0}]
    set k 0
    foreach net $wide {
        set sx($net) [expr {$x_strap + $k * 0.8}]
        incr k
    }
    set drawn {}
    foreach r $rails {
        lassign $r net y x0 x1
        if {[info exists sx($net)]} {
            set x1 [expr {max($x1, $sx($net) + 0.3)}]
            lappend ys($net) $y
        }
        rect m3 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
        lappend drawn [list $net $y $x0 $x1]
    }
    foreach v $vias {
        cut via2 {*}$v
    }
    foreach net $wide {
        if {![info exists ys($net)]} {
            puts stderr "finish: warning: net $net has no rail"
            continue
        }
        set lo [tcl::mathfunc::min {*}$ys($net)]
        set hi [tcl::mathfunc::max {*}$ys($net)]
        if {[llength $ys($net)] > 1} {
            rect m4 [expr {$sx($net) - 0.15}] [expr {$lo - 0.145}] \
                [expr {$sx($net) + 0.15}] [expr {$hi + 0.145}]
            foreach y $ys($net) {
                cut via3 $sx($net) $y
            }
        }
    }

    # port labels on the first rail of each port net
    set index 1
    foreach net $pins {
        set found 0
        foreach r $drawn {
            lassign $r n y x0 x1
            if {$n eq $net} {
                setbox $x0 [expr {$y - $h}] [expr {$x0 + 0.3}] [expr {$y + $h}]
                label $net c m3
                port make $index
                incr index
                set found 1
                break
            }
        }
        # A port that nothing reaches still gets its pin, a lone stub in
        # its strap column, so that LVS reports the open.
        if {!$found} {
            if {![info exists sx($net)]} {
                error "finish: port $net has no rail and no strap column"
            }
            puts stderr "finish: warning: port $net has no rail"
            set y [lindex [lindex $drawn 0] 1]
            rect m4 [expr {$sx($net) - 0.15}] [expr {$y - 0.3}] [expr {$sx($net) + 0.15}] [expr {$y + 0.3}]
            label $net c m4
            port make $index
            incr index
        }
    }
}

#------------------------------------------------------------------------------
# Mirror wiring: every net has a strap on each side, the partners of a
# group at equal distances. A rail in one half runs to its own side, a rail
# across the middle to both; a tie rail under the cell joins the two straps
# of a net that has no rail across.
#------------------------------------------------------------------------------

proc finish_mirror {groups pins} {
    global rails vias rail_w pitch halo
    set h [expr {$rail_w / 2.0}]
    set xs {}
    set ys {}
    foreach r $rails {
        lappend xs [lindex $r 2] [lindex $r 3]
        lappend ys [lindex $r 1]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    # a pair takes two slots a side, each net the inner one on its own side
    set k 0
    foreach group $groups {
        lassign $group first second
        set sx($first,L) [expr {$left - $k * 0.8}]
        set sx($first,R) [expr {$right + ($k + [llength $group] - 1) * 0.8}]
        if {$second ne ""} {
            set sx($second,R) [expr {$right + $k * 0.8}]
            set sx($second,L) [expr {$left - ($k + 1) * 0.8}]
        }
        incr k [llength $group]
    }

    set placed {}
    foreach r $rails {
        lassign $r net y x0 x1
        if {[info exists sx($net,L)]} {
            if {$x1 <= 0.001} {
                set sides L
            } elseif {$x0 >= -0.001} {
                set sides R
            } else {
                set sides {L R}
                set across($net) 1
            }
            foreach side $sides {
                lappend sy($net,$side) $y
            }
            if {"L" in $sides} {set x0 [expr {$sx($net,L) - 0.3}]}
            if {"R" in $sides} {set x1 [expr {$sx($net,R) + 0.3}]}
        }
        lappend placed [list $net $y $x0 $x1]
    }
    # Tie order: the first nets of the pairs, then the second nets in
    # reverse, so that each tie's neighbours are the mirror of its partner's
    set firsts {}
    set seconds {}
    foreach group $groups {
        lassign $group first second
        lappend firsts $first
        if {$second ne ""} {set seconds [linsert $seconds 0 $second]}
    }
    # A shield rail of the first common net above and below the ties gives
    # the outer two the same surroundings.
    set shield [lindex $groups 0]
    set step [expr {$pitch + 0.3}]
    set tie [expr {[tcl::mathfunc::min {*}$ys] - 1.5}]

    # The first tie under the shield stays a halo and 0.5 um clear of every
    # other net's rail. Extraction credits a tie with fringe to any net within
    # the halo, which only the upper ties of the stack reach, so the partners
    # of a pair would differ (by 0.12 fF to vssa for outp and outn in the latch).
    set others {}
    foreach r $rails {
        if {[lindex $r 0] ne $shield} {lappend others [lindex $r 1]}
    }
    if {[llength $others] > 0} {
        set clear [expr {[tcl::mathfunc::min {*}$others] - $rail_w - $halo - 0.5 + $step}]
        set tie [expr {min($tie, $clear)}]
    }
    set ties {}
    foreach net [concat $firsts $seconds] {
        if {[info exists sy($net,L)] && [info exists sy($net,R)] && ![info exists across($net)]} {
            lappend ties $net
        }
    }
    if {[llength $ties] > 0} {
        set ties [concat [list $shield] $ties [list $shield]]
    }
    set tie_top $tie
    foreach net $ties {
        lappend placed [list $net $tie [expr {$sx($net,L) - 0.3}] [expr {$sx($net,R) + 0.3}]]
        lappend sy($net,L) $tie
        lappend sy($net,R) $tie
        set tie_bottom $tie
        set tie [expr {$tie - $step}]
    }

    foreach r $placed {
        lassign $r net y x0 x1
        rect m3 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
    }
    foreach v $vias {
        cut via2 {*}$v
    }
    # Every strap of a tied net spans the whole tie stack, so that a strap
    # and its mirror partner cross the same ties over the same length.
    foreach key [array names sy] {
        lassign [split $key ,] net side
        set lo [tcl::mathfunc::min {*}$sy($key)]
        set hi [tcl::mathfunc::max {*}$sy($key)]
        if {$net in $ties} {
            set lo [expr {min($lo, $tie_bottom)}]
            set hi [expr {max($hi, $tie_top)}]
        }
        set x $sx($net,$side)
        rect m4 [expr {$x - 0.15}] [expr {$lo - 0.145}] [expr {$x + 0.15}] [expr {$hi + 0.145}]
        foreach y $sy($key) {
            cut via3 $x $y
        }
    }

    set index 1
    foreach net $pins {
        set r [lsearch -inline -index 0 $placed $net]
        if {$r eq ""} {
            error "finish_mirror: port $net has no rail"
        }
        lassign $r n y x0 x1
        setbox $x0 [expr {$y - $h}] [expr {$x0 + 0.3}] [expr {$y + $h}]
        label $net c m3
        port make $index
        incr index
    }
}

#------------------------------------------------------------------------------
# Side wiring: the first net of each pair strapped on the left, its partner
# at the same distance on the right. The columns are given from the inside
# out for the left side; the right side has the partners in the same places.
# A net without a partner takes a column on each side over the full height,
# as a shield between the signal straps.
#------------------------------------------------------------------------------

proc finish_sides {order pairs pins} {
    global rails vias rail_w
    set h [expr {$rail_w / 2.0}]
    set xs {}
    set ys {}
    foreach r $rails {
        lappend xs [lindex $r 2] [lindex $r 3]
        lappend ys [lindex $r 1]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.6}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    set partner [dict create]
    set shields {}
    foreach {a b} $pairs {
        dict set partner $a $b
    }
    set k 0
    foreach net $order {
        set sx($net,L) [expr {$left - $k * 0.8}]
        if {[dict exists $partner $net]} {
            set sx([dict get $partner $net],R) [expr {$right + $k * 0.8}]
        } else {
            set sx($net,R) [expr {$right + $k * 0.8}]
            lappend shields $net
        }
        incr k
    }

    set placed {}
    foreach r $rails {
        lassign $r net y x0 x1
        if {[info exists sx($net,L)]} {
            set x0 [expr {min($x0, $sx($net,L) - 0.3)}]
            lappend sy($net,L) $y
        }
        if {[info exists sx($net,R)]} {
            set x1 [expr {max($x1, $sx($net,R) + 0.3)}]
            lappend sy($net,R) $y
        }
        lappend placed [list $net $y $x0 $x1]
    }
    foreach r $placed {
        lassign $r net y x0 x1
        rect m3 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
    }
    foreach v $vias {
        cut via2 {*}$v
    }

    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]
    foreach key [array names sx] {
        if {![info exists sy($key)]} {
            error "finish_sides: net [lindex [split $key ,] 0] has no rail"
        }
        lassign [split $key ,] net side
        set lo [tcl::mathfunc::min {*}$sy($key)]
        set hi [tcl::mathfunc::max {*}$sy($key)]
        if {$net in $shields} {
            set lo $bottom
            set hi $top
        }
        set x $sx($key)
        rect m4 [expr {$x - 0.15}] [expr {$lo - 0.145}] [expr {$x + 0.15}] [expr {$hi + 0.145}]
        foreach y $sy($key) {
            cut via3 $x $y
        }
    }

    set index 1
    foreach net $pins {
        set r [lsearch -inline -index 0 $placed $net]
        if {$r eq ""} {
            error "finish_sides: port $net has no rail"
        }
        lassign $r n y x0 x1
        setbox $x0 [expr {$y - $h}] [expr {$x0 + 0.3}] [expr {$y + $h}]
        label $net c m3
        port make $index
        incr index
    }
}

proc well {x0 y0 x1 y1} {
    rect nwell $x0 $y0 $x1 $y1
}

proc write_cell {name} {
    global out_dir
    load $name
    select top cell
    gds write $out_dir/$name.gds
}

#------------------------------------------------------------------------------
# Matched pair: two devices in units of two fingers that share a drain,
# ABBA repeated, a shorted dummy finger at each end on the common source
#------------------------------------------------------------------------------

proc pair_row {x y w l ng source gate_a drain_a gate_b drain_b {sd_level 0} {g_level 0} {sd_y ""} {g_y ""}} {
    if {$ng % 4 != 0} {
        error "pair_row: ng = $ng gives no whole ABBA pattern"
    }
    set gates   [list $source]
    set columns [list $source $source]
    for {set u 0} {$u < $ng} {incr u} {
        if {[lsearch {0 3} [expr {$u % 4}]] >= 0} {
            lappend gates $gate_a $gate_a
            lappend columns $drain_a $source
        } else {
            lappend gates $gate_b $gate_b
            lappend columns $drain_b $source
        }
    }
    lappend gates $source
    lappend columns $source
    return [mos_row sg13_lv_pmos $x $y [expr {$w / $ng}] $l $gates $columns \
        $sd_level $g_level $sd_y $g_y]
}

# Rails of the given nets drawn since rail number from run the full width
# x0 to x1, so that partner nets see the same neighbours over one length
proc widen {from nets x0 x1} {
    global rails
    for {set i $from} {$i < [llength $rails]} {incr i} {
        lassign [lindex $rails $i] net y r0 r1
        if {$net in $nets} {
            lset rails $i [list $net $y [expr {min($r0, $x0)}] [expr {max($r1, $x1)}]]
        }
    }
}

#------------------------------------------------------------------------------
# Loads: rhigh segments side by side, ABBA repeated, each load a series chain
# joined on M3 at alternate ends; a shorted dummy at each end on vssa
#------------------------------------------------------------------------------

proc load_array {x y w l seg out_a out_b} {
    global pitch
    set nx [expr {2 * $seg + 2}]
    set ls [expr {$l / $seg}]
    place rhigh $x $y w $w l $ls nx $nx m 1 guard 0 bar 0 doports 0
    set rp [expr {$w + 0.48}]

    # nets at each end of every column
    set order(a) {}
    set order(b) {}
    for {set i 0} {$i < 2 * $seg} {incr i} {
        if {[lsearch {0 3} [expr {$i % 4}]] >= 0} {
            lappend order(a) [expr {$i + 1}]
        } else {
            lappend order(b) [expr {$i + 1}]
        }
    }
    foreach end {top bottom} {
        set at($end) [dict create]
        dict lappend at($end) vssa 0 [expr {$nx - 1}]
    }
    foreach side {a b} out [list $out_a $out_b] {
        set cols $order($side)
        dict lappend at(top) $out [lindex $cols 0]
        for {set j 1} {$j < $seg} {incr j} {
            set end [expr {$j % 2 ? "bottom" : "top"}]
            dict lappend at($end) link_${side}$j [lindex $cols [expr {$j - 1}]] [lindex $cols $j]
        }
        set end [expr {$seg % 2 ? "bottom" : "top"}]
        dict lappend at($end) vssa [lindex $cols end]
    }

    # Links packed next to the array, then vssa, the two outputs and a vssa
    # shield, so that each output lies between vssa and its partner. Every
    # net that leaves the array spans its whole width.
    set tc [expr {$l / 2.0 / $seg + 0.28}]
    set x_left [expr {$x - ($nx - 1) / 2.0 * $rp - 0.3}]
    set x_right [expr {$x + ($nx - 1) / 2.0 * $rp + 0.3}]
    foreach end {top bottom} sign {1 -1} {
        set spans {}
        dict for {net cols} $at($end) {
            if {[string match link_* $net]} {
                lappend spans [list $net [tcl::mathfunc::min {*}$cols] [tcl::mathfunc::max {*}$cols]]
            }
        }
        set ends {}
        set level [dict create]
        foreach s [lsort -integer -index 1 $spans] {
            lassign $s net lo hi
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] >= $lo} {incr k}
            if {$k == [llength $ends]} {lappend ends $hi} else {lset ends $k $hi}
            dict set level $net $k
        }
        set k [llength $ends]
        foreach net [list vssa $out_a $out_b] {
            if {[dict exists $at($end) $net]} {
                dict set level $net $k
                incr k
            }
        }
        if {[dict exists $at($end) $out_a]} {
            rail vssa [expr {$y + $sign * ($tc + 0.7 + $k * $pitch)}] $x_left $x_right
            incr k
        }
        set levels($end) $k

        dict for {net k} $level {
            set ry [expr {$y + $sign * ($tc + 0.7 + $k * $pitch)}]
            set cols [dict get $at($end) $net]
            if {[string match link_* $net]} {
                set x0 [expr {$x + ([tcl::mathfunc::min {*}$cols] - ($nx - 1) / 2.0) * $rp - 0.3}]
                set x1 [expr {$x + ([tcl::mathfunc::max {*}$cols] - ($nx - 1) / 2.0) * $rp + 0.3}]
                rail $net $ry $x0 $x1
            } else {
                rail $net $ry $x_left $x_right
            }
            foreach c $cols {
                set cx [expr {$x + ($c - ($nx - 1) / 2.0) * $rp}]
                set ty [expr {$y + $sign * $tc}]
                rect m2 [expr {$cx - 0.1}] [expr {min($ty, $ry) - 0.145}] \
                    [expr {$cx + 0.1}] [expr {max($ty, $ry) + 0.145}]
                via2_at $cx $ry
            }
        }
    }
    set half [expr {($nx - 1) / 2.0 * $rp + $w / 2.0}]
    return [list [expr {$x - $half}] \
        [expr {$y - $tc - 0.7 - ($levels(bottom) - 1) * $pitch - 0.3}] \
        [expr {$x + $half}] [expr {$y + $tc + 0.7 + ($levels(top) - 1) * $pitch + 0.3}]]
}

#------------------------------------------------------------------------------
# tail
#------------------------------------------------------------------------------

# Units in pairs that share a drain, the pattern a palindrome so that every
# group has its centroid in the middle; only one group may have an odd
# number of pairs, and it takes the centre
proc tail_pattern {groups} {
    set centre {}
    set counts [dict create]
    foreach {net units} $groups {
        if {$units % 2} {
            error "tail_pattern: $net has $units units, not whole pairs"
        }
        set pairs [expr {$units / 2}]
        if {$pairs % 2} {
            if {$centre ne ""} {
                error "tail_pattern: $centre and $net both have an odd number of pairs"
            }
            set centre $net
        }
        dict set counts $net [expr {$pairs / 2}]
    }

    # left half round robin over the groups, right half its mirror
    set left {}
    set more 1
    while {$more} {
        set more 0
        dict for {net n} $counts {
            if {$n > 0} {
                lappend left $net
                dict set counts $net [expr {$n - 1}]
                set more 1
            }
        }
    }
    return [concat $left $centre [lreverse $left]]
}

proc draw_tail {} {
    global tail_w tail_l tail_main tail_trim tail_second tail_third
    new_cell tail
    set gates   {vdda}
    set columns {vdda vdda}
    foreach net [tail_pattern [list tm $tail_main ttrim $tail_trim tm2 $tail_second tm3 $tail_third]] {
        lappend gates pbias pbias
        lappend columns $net vdda
    }
    lappend gates vdda
    lappend columns vdda
    lassign [mos_row sg13_lv_pmos 0 0 $tail_w $tail_l $gates $columns] xl yb xr yt
    tap n vdda $xl $xr [expr {$yt + 0.8}]
    well [expr {$xl - 0.5}] [expr {$yb - 0.5}] [expr {$xr + 0.5}] [expr {$yt + 1.8}]
    finish {vdda tm ttrim tm2 tm3 pbias} [expr {$xr + 0.8}] {vdda pbias tm ttrim tm2 tm3}
    write_cell tail
}

#------------------------------------------------------------------------------
# preamp
#------------------------------------------------------------------------------

# Stage 1 on top, stage 2 under it with its gates facing up, so that the
# first-stage output rails serve as both drain rails of stage 1 and gate
# rails of stage 2. Stage 3 faces stage 2 the same way. Each output rail lies
# between its partner and a tail rail: tm, o1n, o1p, tm, tm2 down from stage
# 1, tm2, o2n, o2p, tm2 under stage 2 and tm3, on, op, tm3 under stage 3. The
# inputs lie between tm rails as well.
proc draw_preamp {} {
    global pair_w pair_l pair_ng load_w load_l load_seg load2_w load2_l load2_seg
    global load3_w load3_l load3_seg pitch
    new_cell preamp
    set wf [expr {$pair_w / $pair_ng}]

    # stage 1
    set y1 0.0
    set top [expr {$y1 - $wf / 2.0 - 0.55}]
    set from [llength [set ::rails]]
    lassign [pair_row 0 $y1 $pair_w $pair_l $pair_ng tm inp o1n inn o1p \
        {tm 0 o1n 1 o1p 2} {tm 0 inp 1 inn 2} $top] xl yb xr yt
    widen $from {tm o1n o1p inp inn} $xl $xr
    rail tm [expr {$top - 3 * $pitch}] $xl $xr
    rail tm [expr {$yt - 0.3 + $pitch}] $xl $xr
    set yt [expr {$yt + $pitch}]
    tap n tm $xl $xr [expr {$yt + 0.8}]
    well [expr {$xl - 0.5}] [expr {$y1 - $wf / 2.0 - 0.5}] [expr {$xr + 0.5}] [expr {$yt + 1.8}]

    # stage 2
    set g2 [expr {$top - 4 * $pitch}]
    set y2 [expr {$g2 - $wf / 2.0 - 0.77}]
    set top2 [expr {$y2 - $wf / 2.0 - 0.55}]
    set from [llength [set ::rails]]
    lassign [pair_row 0 $y2 $pair_w $pair_l $pair_ng tm2 o1p o2n o1n o2p \
        {tm2 0 o2n 1 o2p 2} {tm2 0 o1p 2 o1n 3} $top2 $g2] xl2 yb2 xr2 yt2
    widen $from {tm2 o2n o2p o1p o1n} $xl2 $xr2
    rail tm2 [expr {$top2 - 3 * $pitch}] $xl2 $xr2

    # The stage 3 gate stubs of o2p and o2n cross the stage 2 tap on M2, so
    # the tap reaches its rail only beyond the second finger from each end
    # (the dummies' gates stop at tm3, under the tap).
    set tap2 [expr {$top2 - 3 * $pitch - 0.9}]
    set clear [expr {0.5 + 1.5 * ($pair_l + 0.38) - 0.4}]
    tap n tm2 $xl2 $xr2 $tap2 [list [expr {$xl2 + $clear}] [expr {$xr2 - $clear}]]
    well [expr {$xl2 - 0.5}] [expr {$tap2 - 1.0}] [expr {$xr2 + 0.5}] [expr {$y2 + $wf / 2.0 + 0.5}]

    # stage 3, its well at least 1.8 um under that of stage 2 (NW.b1)
    set g3 [expr {$tap2 - 2.6}]
    set y3 [expr {$g3 - $wf / 2.0 - 0.77}]
    set top3 [expr {$y3 - $wf / 2.0 - 0.55}]
    set up [expr {($top2 - $g3) / $pitch}]
    set from [llength [set ::rails]]
    lassign [pair_row 0 $y3 $pair_w $pair_l $pair_ng tm3 o2p on o2n op \
        {tm3 0 on 1 op 2} [list tm3 0 o2p [expr {$up - 2}] o2n [expr {$up - 1}]] \
        $top3 $g3] xl3 yb3 xr3 yt3
    widen $from {tm3 on op o2p o2n} $xl3 $xr3
    rail tm3 [expr {$top3 - 3 * $pitch}] $xl3 $xr3
    set tap3 [expr {$top3 - 3 * $pitch - 0.9}]
    tap n tm3 $xl3 $xr3 $tap3
    well [expr {$xl3 - 0.5}] [expr {$tap3 - 1.0}] [expr {$xr3 + 0.5}] [expr {$y3 + $wf / 2.0 + 0.5}]

    # loads
    set h1 [expr {$load_l / $load_seg}]
    set ry1 [expr {$tap3 - 1.5 - 3.0 - $h1 / 2.0}]
    lassign [load_array 0 $ry1 $load_w $load_l $load_seg o1p o1n] rxl ryb rxr ryt
    set h2 [expr {$load2_l / $load2_seg}]
    set ry2 [expr {$ryb - 1.0 - ($load2_seg + 1) * $pitch - $h2 / 2.0 - 0.98}]
    lassign [load_array 0 $ry2 $load2_w $load2_l $load2_seg o2p o2n] rxl2 ryb2 rxr2 ryt2
    set h3 [expr {$load3_l / $load3_seg}]
    set ry3 [expr {$ryb2 - 1.0 - ($load3_seg + 1) * $pitch - $h3 / 2.0 - 0.98}]
    lassign [load_array 0 $ry3 $load3_w $load3_l $load3_seg op on] rxl3 ryb3 rxr3 ryt3

    set left [expr {min($xl, $rxl, $rxl2, $rxl3) - 0.5}]
    set right [expr {max($xr, $rxr, $rxr2, $rxr3) + 0.5}]
    tap p vssa $left $right [expr {$ryb3 - 1.2}]
    finish_sides {tm o1p tm2 o2p tm3 op vssa} {o1p o1n o2p o2n op on} \
        {vssa tm tm2 tm3 inp inn o1p o1n op on}

    mim_pair $ryb $ryt
    write_cell preamp
}

# M3 rails of a net between two heights, lowest first
proc rail_ys {net y0 y1} {
    set ys {}
    foreach r $::rails {
        lassign $r n y
        if {$n eq $net && $y > $y0 && $y < $y1} {lappend ys $y}
    }
    if {$ys eq ""} {error "rail_ys: no $net rail between $y0 and $y1"}
    return [lsort -real $ys]
}

# Via3 and Via4 on an M3 rail, with an M4 pad of the minimum area
proc stack_m5 {x y} {
    cut via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via4 $x $y
}

#------------------------------------------------------------------------------
# Kickback capacitors: one MIM from each first-stage output to vssa, above
# the stage 1 loads (Metal5 and up are free in the core). Mirror images about
# x = 0, o1p on the left. The top plate reaches its output rail at the head
# of the loads, the Metal5 bottom plate runs down to the vssa rail at their
# foot.
#------------------------------------------------------------------------------

proc mim_pair {yb yt} {
    global mim_w mim_l
    set y_heads [concat [rail_ys o1p $yb $yt] [rail_ys o1n $yb $yt]]
    set y_vssa [lindex [rail_ys vssa $yb $yt] 0]

    # plates 0.6 um apart, their tops 1 um under the lower output rail
    set plate_x [expr {$mim_w / 2.0 + 0.6}]
    set plate_y [expr {$mim_l / 2.0 + 0.6}]
    set xc [expr {0.3 + $plate_x}]
    set yc [expr {[tcl::mathfunc::min {*}$y_heads] - 1.0 - $plate_y}]
    set top_plate [expr {$yc + $mim_l / 2.0 - 0.2}]

    foreach net {o1p o1n} sign {-1 1} {
        set x [expr {$sign * $xc}]
        set y_rail [rail_ys $net $yb $yt]
        place cap_cmim $x $yc w $mim_w l $mim_l nx 1 ny 1 guard 0 doports 0

        # top plate: TopMetal1 lead up to a stack on the output rail, 0.4 um
        # inward of the plate's centre to stay off the Via2 of o1p's load at
        # x = -6.58
        set xs [expr {$sign * ($xc - 0.4)}]
        stack_m5 $xs $y_rail
        cut via5 $xs $y_rail 0.62
        rect m6 [expr {$xs - 1.0}] [expr {$top_plate - 1.0}] \
            [expr {$xs + 1.0}] [expr {$y_rail + 0.63}]

        # bottom plate: Metal5 tab down to the vssa rail
        rect m5 [expr {$x - 1.5}] [expr {$y_vssa - 0.4}] \
            [expr {$x + 1.5}] [expr {$yc - $plate_y + 0.1}]
        foreach dx {-0.6 0.6} {
            stack_m5 [expr {$x + $dx}] $y_vssa
        }
    }
}

#------------------------------------------------------------------------------
# trim_pair
#------------------------------------------------------------------------------

proc draw_trim_pair {} {
    global trim_w trim_l trim_ng pitch
    new_cell trim_pair
    set from [llength [set ::rails]]
    lassign [pair_row 0 0 $trim_w $trim_l $trim_ng ttrim vtrim on vmid op \
        {ttrim 0 on 1 op 2} {ttrim 0 vtrim 1 vmid 2}] xl yb xr yt
    widen $from {ttrim on op vtrim vmid} $xl $xr

    # ttrim shields outside the output and the gate rails
    rail ttrim [expr {$yb + 0.3 - $pitch}] $xl $xr
    rail ttrim [expr {$yt - 0.3 + $pitch}] $xl $xr
    set yb [expr {$yb - $pitch}]
    set yt [expr {$yt + $pitch}]
    tap n ttrim $xl $xr [expr {$yt + 0.8}]
    well [expr {$xl - 0.5}] [expr {$yb - 0.5}] [expr {$xr + 0.5}] [expr {$yt + 1.8}]
    finish {ttrim vtrim vmid op on} [expr {$xr + 0.8}] {ttrim vtrim vmid op on}
    write_cell trim_pair
}

#------------------------------------------------------------------------------
# latch
#------------------------------------------------------------------------------

# Rail levels of a band of rows side by side: its source and drain rails
# start under the widest row, its gate rails over it
proc band_rails {y w} {
    return [list [expr {$y - $w / 2.0 - 0.55}] [expr {$y + $w / 2.0 + 0.77}]]
}

proc draw_latch {} {
    global lt_tail_w lt_tail_l lt_in_w lt_in_l lt_in_ng lt_xp_w lt_xp_l
    global lt_xn_w lt_xn_l lt_rst_w lt_rst_l pitch
    new_cell latch

    # Mirror image about x = 0, the p side on the left. Clocked tail in two
    # fingers between the cross-coupled PMOS, VDDA well.
    set ya 0.0
    set wt [expr {$lt_tail_w / 2.0}]
    lassign [band_rails $ya [expr {max($wt, $lt_xp_w)}]] sd g
    set xa 3.0
    set levels {ntail 0 vdda 1 outp 2 outn 2 d1 3 d2 3}
    set gates {clkb 0 outn 1 outp 1}
    set r1 [mos_row sg13_lv_pmos [expr {-$xa}] $ya $lt_xp_w $lt_xp_l {outn} {d1 outp} $levels $gates $sd $g]
    mos_row sg13_lv_pmos 0 $ya $wt $lt_tail_l {clkb clkb} {vdda ntail vdda} $levels $gates $sd $g
    set r3 [mos_row sg13_lv_pmos $xa $ya $lt_xp_w $lt_xp_l {outp} {outn d2} $levels $gates $sd $g]
    set xl [expr {[lindex $r1 0] - 0.5}]
    set xr [expr {[lindex $r3 2] + 0.5}]
    set top_a [expr {$g + $pitch + 0.3}]
    set bottom_a [expr {$sd - 3 * $pitch - 0.3}]
    tap n vdda $xl $xr [expr {$top_a + 0.8}]
    well [expr {$xl - 0.5}] [expr {$bottom_a - 0.3}] [expr {$xr + 0.5}] [expr {$top_a + 1.8}]

    # input pair, a finger of each side in each row, crossed: own well on ntail
    set wb [expr {$lt_in_w / $lt_in_ng}]
    set levels {ntail 0 d1 1 d2 1}
    set gates {gp 0 gn 0}
    set y1 [expr {$bottom_a - 3.0 - 1.8 - $wb / 2.0 - 0.77}]
    set y2 [expr {$y1 - $wb - 0.55 - 2 * $pitch - 1.3 - 0.77}]
    for {set i 0} {$i < $lt_in_ng / 2} {incr i} {
        set yi [expr {$y1 + $i * 2 * ($y2 - $y1)}]
        set p1 [mos_row sg13_lv_pmos 0 $yi $wb $lt_in_l {gp gn} {d1 ntail d2} $levels $gates]
        set yi [expr {$y2 + $i * 2 * ($y2 - $y1)}]
        set p2 [mos_row sg13_lv_pmos 0 $yi $wb $lt_in_l {gn gp} {d2 ntail d1} $levels $gates]
    }
    set top_b [expr {$y1 + $wb / 2.0 + 0.77 + 0.3}]
    set bottom_b [expr {[lindex $p2 1] - 1.3}]
    tap n ntail [expr {[lindex $p1 0] - 0.5}] [expr {[lindex $p1 2] + 0.5}] [expr {$top_b + 0.8}]
    tap n ntail [expr {[lindex $p1 0] - 0.5}] [expr {[lindex $p1 2] + 0.5}] [expr {$bottom_b + 0.5}]
    well [expr {[lindex $p1 0] - 1.0}] [expr {$bottom_b - 0.3}] \
        [expr {[lindex $p1 2] + 1.0}] [expr {$top_b + 1.8}]

    # cross-coupled NMOS over the resets, on the substrate
    set levels {vssa 0 outp 1 outn 1 d1 1 d2 1}
    set gates {outn 0 outp 0 clkb 0}
    set yc [expr {$bottom_b - 2.5 - $lt_xn_w / 2.0 - 0.77}]
    # Two rows apart: at short l the pads of two gate nets side by side
    # would touch.
    set xc 1.5
    mos_row sg13_lv_nmos [expr {-$xc}] $yc $lt_xn_w $lt_xn_l {outn} {outp vssa} $levels $gates
    set n1 [mos_row sg13_lv_nmos $xc $yc $lt_xn_w $lt_xn_l {outp} {vssa outn} $levels $gates]
    # the resets' gate rails one level up, so that their gate M2 has its area
    set gates {clkb 1}
    set yc [expr {[lindex $n1 1] - 1.1 - $lt_rst_w / 2.0 - 0.77}]
    set n2 [mos_row sg13_lv_nmos 0 $yc $lt_rst_w $lt_rst_l {clkb clkb} {outp vssa outn} $levels $gates]
    set yc [expr {[lindex $n2 1] - 1.1 - $lt_rst_w / 2.0 - 0.77}]
    set n3 [mos_row sg13_lv_nmos 0 $yc $lt_rst_w $lt_rst_l {clkb clkb} {d1 vssa d2} $levels $gates]
    tap p vssa $xl $xr [expr {[lindex $n3 1] - 0.8}]

    finish_mirror {vssa vdda clkb ntail {outp outn} {d1 d2} {gp gn}} \
        {vdda vssa clkb gp gn outp outn}
    write_cell latch
}

if {[catch {
    draw_tail
    draw_preamp
    draw_trim_pair
    draw_latch
} message]} {
    puts stderr "core.tcl: $message"
    exit 1
}
quit -noprompt
