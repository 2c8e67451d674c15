#------------------------------------------------------------------------------
# offset_compare.tcl  trimmed offset by the flip and cheaper methods
#------------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl offset_bench.tcl]

bench::require_env offset_compare {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set dir $::env(SIGNOFF_DIR)
set stdcells [bench::stdcells offset_compare]
set chal [lindex [challenges::read [file join $root tests cases challenges.txt]] 0]
set t0 [clock milliseconds]

# Sessions, trim and every method at each point
# The drift bench's method (flip on the reduced deck) runs as offset::drift_die runs it. At each point, once
# it is done, the held deck's flip search and the DC balance measure the same die at the same point, each
# with its own predictions.
offset::open_die $dir $root $stdcells $chal [file join $dir session.log] 1
set held_state {}
set balance_state {}
set figures {}
set die [offset::drift_die {
    set begin [clock milliseconds]
    set found [offset::at_point held $code $point $ports ::held_state]
    set held_flip [dict get $found flip]
    dict set ::figures $name held [dict get $found vos]
    dict set ::figures $name held_s [expr {([clock milliseconds] - $begin) / 1000.0}]
    dict set ::figures $name held_probes [dict get $found probes]

    set begin [clock milliseconds]
    set found [offset::at_point balance $code $point $ports ::balance_state]
    dict set ::figures $name balance [dict get $found vos]
    dict set ::figures $name balance_s [expr {([clock milliseconds] - $begin) / 1000.0}]
    dict set ::figures $name dc [dict get $found dc]
    dict set ::figures $name gain [dict get $found gain]

    if {$point eq $offset::reference} {
        set ::held_check [offset::check_held $code $held_flip]
        set ::dac [list [dict get $ports rtrim] [dict get $ports rmid]]
    }
} flip]
dict with die {}
offset::finish

# Figures
# balance_input carries the latch's share as a constant at the input, for comparison with balance, which
# holds it at the latch's input.
set reference [offset::point_name {*}$offset::reference]
set share [expr {[dict get $figures $reference held] - [dict get $figures $reference dc]}]
set worst {held {-1 ""} balance {-1 ""} balance_input {-1 ""}}
set total {flip 0.0 held 0.0 balance 0.0}
puts [format "%-8s %9s %9s %9s %9s %9s %8s %7s %7s %7s" point flip_mv held_mv bal_mv bal_in_mv dc_mv gain \
    flip_s held_s bal_s]
dict for {name value} $vos {
    set f [dict get $figures $name]
    set candidates [dict create held [dict get $f held] balance [dict get $f balance] \
        balance_input [expr {[dict get $f dc] + $share}]]
    dict for {method v} $candidates {
        set d [expr {$v - $value}]
        puts "${method}_diff_${name}_mv = [format %.4f [expr {$d * 1e3}]]"
        if {abs($d) > [lindex [dict get $worst $method] 0]} {
            dict set worst $method [list [expr {abs($d)}] $name]
        }
    }
    puts [format "%-8s %+9.4f %+9.4f %+9.4f %+9.4f %+9.4f %8.2f %7.2f %7.2f %7.2f" $name [expr {$value * 1e3}] \
        [expr {[dict get $f held] * 1e3}] [expr {[dict get $f balance] * 1e3}] \
        [expr {[dict get $candidates balance_input] * 1e3}] [expr {[dict get $f dc] * 1e3}] [dict get $f gain] \
        [dict get $seconds $name] [dict get $f held_s] [dict get $f balance_s]]
    dict set total flip [expr {[dict get $total flip] + [dict get $seconds $name]}]
    dict set total held [expr {[dict get $total held] + [dict get $f held_s]}]
    dict set total balance [expr {[dict get $total balance] + [dict get $f balance_s]}]
}
foreach name [dict keys $vos] {
    puts "vos_${name}_mv = [format %.4f [expr {[dict get $vos $name] * 1e3}]]"
}
foreach method {held balance balance_input} {
    lassign [dict get $worst $method] d where
    puts "${method}_worst_mv = [format %.4f [expr {$d * 1e3}]]"
    puts "${method} worst point: $where"
}
puts "latch_share_mv = [format %.4f [expr {$share * 1e3}]]"
puts "held_check_dv_uv = [format %.4f [expr {[dict get $held_check dv] * 1e6}]]"
puts "held_check_latch_mv = [format %.4f [expr {[dict get $held_check latch] * 1e3}]]"
puts "dac_rtrim_kohm = [format %.2f [expr {[lindex $dac 0] / 1e3}]]"
puts "dac_rmid_kohm = [format %.2f [expr {[lindex $dac 1] / 1e3}]]"
puts "trim_code = $code"
foreach method {flip held balance} {
    puts "${method}_s = [format %.2f [dict get $total $method]]"
}
puts "retried = $offset::retried"
puts "compare_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
