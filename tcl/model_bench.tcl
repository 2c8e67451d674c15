#------------------------------------------------------------------------------
# model_bench.tcl  intra- and inter-HD of a die from the model
#------------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl offset_bench.tcl]
source [file join $root tcl cells.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl hd.tcl]

bench::require_env model_bench {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set dir $::env(SIGNOFF_DIR)
set stdcells [bench::stdcells model_bench]
set chal_file [file join $root tests cases challenges.txt]
set words [challenges::read $chal_file]
set t0 [clock milliseconds]
# a run without mismatch has no seed; its noise draws take seed 0
set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 0}]

# Cells at every point
# The die's arrays in a deck of their own at the nine points, then the die's and its partner's in one deck
# at the reference only, where the partner is answered (tcl/cells.tcl). The partner's arrays follow the
# die's, so the die's draw the same mismatch in both decks; a die cell that reads otherwise there fails.
set id [cells::start $dir [cells::deck $root $stdcells $words 0] [file join $dir cells.log]]
set laws {}
foreach point $offset::points {
    cells::point $id {*}$point
    dict set laws [offset::point_name {*}$point] [cells::measure $id $dir 0]
}
ngspice::finish $id
set id [cells::start $dir [cells::deck $root $stdcells $words 1] [file join $dir cells_partner.log] cells_partner.sp]
cells::point $id {*}$offset::reference
set both [cells::measure $id $dir 1]
ngspice::finish $id
set reference_law [dict get $laws [offset::point_name {*}$offset::reference]]
foreach mine [dict get $reference_law e] again [lrange [dict get $both e] 0 63] {
    if {abs($mine - $again) > 1e-6} {
        error "model_bench: a die cell's tap reads $mine V alone and $again V beside the partner: other mismatch"
    }
}
foreach key {e i a} {
    dict set reference_law $key [concat [dict get $reference_law $key] [lrange [dict get $both $key] 64 end]]
}
dict set laws [offset::point_name {*}$offset::reference] $reference_law
set t_cells [clock milliseconds]

# Comparator trimmed once
# The drift bench's method on the offset decks of the same seed (tcl/offset_bench.tcl), every flip on the
# held deck, and the noise at each point on the full deck at the held code and the point's flip.
set noise {}
offset::open_die $dir $root $stdcells [lindex $words 0] [file join $dir session.log] 1
set die [offset::drift_die {dict set ::noise $name [offset::noise $code $flip]} held]
set retried $offset::retried
offset::finish
set t_offset [clock milliseconds]

# Die file
# White noise of a vote: the preamplifier's noise above 1 MHz and the latch's estimate. The part below
# 1 MHz is common to the seven votes.
set points {}
set names {}
set index 0
foreach point $offset::points {
    lassign $point volts celsius
    set name [offset::point_name $volts $celsius]
    set n [dict get $noise $name]
    set white [expr {sqrt(max(0.0, [dict get $n total] ** 2 - [dict get $n slow] ** 2) + [dict get $n latch] ** 2)}]
    set law [dict get $laws $name]
    lappend points [dict create index $index vdd $volts temp $celsius vos [dict get $die vos $name] \
        slow [dict get $n slow] white $white rsw [dict get $law rsw] cells [cells::records $index $law]]
    lappend names $name
    incr index
}
set die_file [file join $dir die.txt]
model::write $die_file [model::die_text $seed $points]

# Model with the controller
set image [model::compile $dir model_run]
set out [file join $dir model_run.txt]
model::simulate $image [dict create die $die_file chal $chal_file] $out
set responses_file [file join $dir responses.txt]
model::write $responses_file [model::responses $out $names]
set responses [hd::read $responses_file]
set t_model [clock milliseconds]

# Figures
set reference [offset::point_name {*}$offset::reference]
lassign [hd::intra $responses die $reference] intra where
lassign [offset::worst_shift [dict get $die vos] $reference] shift shift_where
puts "intra_hd_pct = [format %.3f [expr {100.0 * $intra}]]"
puts "worst point: $where"
foreach name $names {
    if {$name eq $reference} continue
    puts "hd_${name}_pct = [format %.3f [expr {100.0 * [hd::distance [dict get $responses [list die $reference]] \
        [dict get $responses [list die $name]]]}]]"
}
puts "inter_hd = [format %.4f [hd::inter $responses die partner $reference]]"
puts "uniformity = [format %.4f [hd::uniformity [dict get $responses [list die $reference]]]]"
puts "uniformity_partner = [format %.4f [hd::uniformity [dict get $responses [list partner $reference]]]]"
puts "trim_code = [dict get $die code]"
puts "vos_shift_mv = [format %.4f [expr {$shift * 1e3}]]"
puts "worst offset point: $shift_where"
foreach name $names {
    set n [dict get $noise $name]
    puts "vos_${name}_mv = [format %.4f [expr {[dict get $die vos $name] * 1e3}]]"
    puts "noise_slow_${name}_mv = [format %.4f [expr {[dict get $n slow] * 1e3}]]"
    puts "noise_total_${name}_mv = [format %.4f [expr {[dict get $n total] * 1e3}]]"
}
puts "offset_retried = $retried"
puts "cells_s = [expr {($t_cells - $t0) / 1000.0}]"
puts "offset_s = [expr {($t_offset - $t_cells) / 1000.0}]"
puts "icarus_s = [expr {($t_model - $t_offset) / 1000.0}]"
puts "model_s = [expr {($t_model - $t0) / 1000.0}]"
