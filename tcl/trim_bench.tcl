#------------------------------------------------------------------------------
# trim_bench.tcl  residual offset after the production trim
#------------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl offset_bench.tcl]

bench::require_env trim_bench {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD}
set dir $::env(SIGNOFF_DIR)
set stdcells [bench::stdcells trim_bench]
set chal [lindex [challenges::read [file join $root tests cases challenges.txt]] 0]
set t0 [clock milliseconds]

# Session
offset::start $dir [offset::deck $root $stdcells $chal] [file join $dir session.log] 1
offset::supply $::env(SIGNOFF_VDD) $::env(SIGNOFF_VDDD)

# Production search, CAL high
set trimmed [trim::search offset::evaluate -log stdout]
set code [dict get $trimmed code]

# Flip with CAL low
# RESP = 1 while V(A) - V(B) - step + Vos + K > 0, so the residual is the flip step less V(A) - V(B). The
# search leaves it within about half a code step, so the first bracket is 0.64 mV wide (five halvings to
# 20 uV).
set dv [offset::arrays_dv $code]
set found [offset::flip $code $dv 0.00064]
set flip [dict get $found flip]

# Same die check
# The operating point once more, after the search has altered every source: the session must still hold
# the same die.
set again [offset::arrays_dv $code]
if {abs($again - $dv) > 1e-7} {
    error "trim_bench: V(A) - V(B) moved from $dv to $again between two equal operating points"
}
set iterations [offset::iterations]
offset::finish

puts "residual_offset_mv = [format %.4f [expr {[offset::vos $flip $dv] * 1e3}]]"
puts "trim_code = $code"
puts "dv_arrays_mv = [format %.4f [expr {$dv * 1e3}]]"
puts "evaluations = $offset::comparisons"
puts "stopped_early = $offset::halted"
puts "reused_reads = $offset::reused"
puts "iterations = $iterations"
puts "trim_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
