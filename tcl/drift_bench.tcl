#------------------------------------------------------------------------------
# drift_bench.tcl  trimmed offset over supply and temperature
#------------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl offset_bench.tcl]

bench::require_env drift_bench {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
set dir $::env(SIGNOFF_DIR)
set stdcells [bench::stdcells drift_bench]
set chal [lindex [challenges::read [file join $root tests cases challenges.txt]] 0]
set t0 [clock milliseconds]

# Points
# The reference first, then the supplies at 27 C, then each temperature, so that every prediction below
# has its neighbours measured.
set reference {1.2 27}
set points {{1.2 27} {1.08 27} {1.32 27} {1.2 0} {1.08 0} {1.32 0} {1.2 70} {1.08 70} {1.32 70}}

# Sessions and trim
# The full deck measures the arrays at each point and the reduced deck of the same die makes every
# comparison (tcl/offset_bench.tcl). The production trim runs at 1.2 V and 27 C of the run's process corner
# on the reduced deck, with the stand-ins measured at code 32 (V(A) - V(B) moves by less than 0.1 uV with
# the code), and the code is then held once the full deck has read c and c + 1 alike.
offset::open_die $dir $root $stdcells $chal [file join $dir session.log]
offset::supply 1.2
offset::temperature 27
set ports [offset::arrays 32]
lassign [offset::arrays_capacitance 32 $ports] ca cb
set trimmed [trim::search offset::evaluate -log stdout]
set code [dict get $trimmed code]
offset::check_code $trimmed

# Offset at each point
# Vos = flip - (V(A) - V(B)). The first bracket is centred on Vos predicted from the points already
# measured, as the sum of the supply's and the temperature's shift from the reference. At the reference the
# full deck must read the flip as the reduced deck does.
set vos {}
set dvs {}
set idds {}
foreach point $points {
    lassign $point volts celsius
    set name [offset::point_name $volts $celsius]
    set ports [offset::point $volts $celsius $code]
    if {$point eq $reference} {
        set guess 0.0
        set width 0.00064
    } else {
        set guess [offset::predict $vos $volts $celsius $reference]
        set width 80e-6
    }
    set found [offset::vos_at $code $ports $guess $width]
    if {$point eq $reference} {
        offset::check_flip $code [dict get $found flip]
    }
    dict set vos $name [dict get $found vos]
    dict set dvs $name [dict get $ports dv]
    dict set idds $name [dict get $ports idd]
}

# Same die check
# Back at the reference, the arrays' difference must come back exactly: the temperature and the supplies
# were restored and the session holds the same mismatch.
offset::supply 1.2
offset::temperature 27
set again [dict get [offset::arrays_port $code] dv]
set first [dict get $dvs [offset::point_name {*}$reference]]
if {abs($again - $first) > 1e-7} {
    error "drift_bench: V(A) - V(B) at the reference moved from $first to $again"
}
set iterations [offset::iterations]
offset::finish

# Figures
lassign [offset::worst_shift $vos [offset::point_name {*}$reference]] shift where
dict for {name value} $vos {
    puts "vos_${name}_mv = [format %.4f [expr {$value * 1e3}]]"
}
dict for {name value} $dvs {
    puts "dv_${name}_mv = [format %.4f [expr {$value * 1e3}]]"
}
dict for {name value} $idds {
    puts "idd_${name}_ua = [format %.4f [expr {$value * 1e6}]]"
}
puts "vos_shift_mv = [format %.4f [expr {$shift * 1e3}]]"
puts "worst point: $where"
puts "trim_code = $code"
puts "array_ca_ff = [format %.2f [expr {$ca * 1e15}]]"
puts "array_cb_ff = [format %.2f [expr {$cb * 1e15}]]"
puts "evaluations = $offset::comparisons"
puts "evaluations_full = [dict get $offset::runs full]"
puts "stopped_early = $offset::halted"
puts "reused_reads = $offset::reused"
puts "iterations = $iterations"
puts "drift_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
