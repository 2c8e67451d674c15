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

# Sessions, trim and offset at each point
# The full deck measures the arrays and the DAC's outputs at each point, the reduced deck of the same die
# makes the production search and the held deck every flip search (tcl/offset_bench.tcl).
offset::open_die $dir $root $stdcells $chal [file join $dir session.log] 1
# A bracket of 5 uV, so that a nominal die's shift is read well inside the drift_nominal row's 0.03 mV
set offset::resolution 5e-6
set die [offset::drift_die {} held]
dict with die {}
set iterations [offset::iterations]
offset::finish

# Figures
lassign [offset::worst_shift $vos [offset::point_name {*}$offset::reference]] shift where
dict for {name value} $vos {
    puts "vos_${name}_mv = [format %.4f [expr {$value * 1e3}]]"
}
dict for {name value} $dv {
    puts "dv_${name}_mv = [format %.4f [expr {$value * 1e3}]]"
}
dict for {name value} $idd {
    puts "idd_${name}_ua = [format %.4f [expr {$value * 1e6}]]"
}
puts "vos_shift_mv = [format %.4f [expr {$shift * 1e3}]]"
puts "worst point: $where"
puts "trim_code = $code"
puts "array_ca_ff = [format %.2f [expr {$ca * 1e15}]]"
puts "array_cb_ff = [format %.2f [expr {$cb * 1e15}]]"
puts "evaluations = $offset::comparisons"
puts "evaluations_full = [dict get $offset::runs full]"
puts "evaluations_held = [dict get $offset::runs held]"
puts "stopped_early = $offset::halted"
puts "retried = $offset::retried"
puts "reused_reads = $offset::reused"
puts "iterations = $iterations"
puts "drift_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
