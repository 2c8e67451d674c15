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

# Sessions
# The full deck and the reduced deck of the same die (tcl/offset_bench.tcl).
offset::open_die $dir $root $stdcells $chal [file join $dir session.log]
offset::supply $::env(SIGNOFF_VDD) $::env(SIGNOFF_VDDD)

# Stand-ins
# The arrays do not depend on the code (V(A) - V(B) moves by less than 0.1 uV), so their stand-ins are
# measured once at code 32 before the search.
set ports [offset::arrays 32]
lassign [offset::arrays_capacitance 32 $ports] ca cb

# Production search on the reduced deck, CAL high
set trimmed [trim::search offset::evaluate -log stdout]
set code [dict get $trimmed code]

# Same die on the full deck
# The full deck reads codes c and c + 1 as the reduced deck did (offset::check_code), and its last read is
# then repeated on the reduced deck, whose operating point must be the full deck's.
offset::check_code $trimmed
set same [offset::check_static]
set ports [offset::arrays $code]
set dv [dict get $ports dv]

# Flip with CAL low, on the reduced deck
# RESP = 1 while V(A) - V(B) - step + Vos + K > 0, so the residual is the flip step less V(A) - V(B). The
# search leaves it within about half a code step, so the first bracket is 0.64 mV wide (five halvings to
# 20 uV).
set found [offset::vos_at $code $ports 0.0 0.00064]
set flip [dict get $found flip]

# Same die check
# The arrays once more on the full deck, after the search has altered every source: the session must still
# hold the same die.
set again [dict get [offset::arrays_port $code] dv]
if {abs($again - $dv) > 1e-7} {
    error "trim_bench: V(A) - V(B) moved from $dv to $again between two equal operating points"
}
set iterations [offset::iterations]
offset::finish

puts "residual_offset_mv = [format %.4f [expr {[offset::vos $flip $dv] * 1e3}]]"
puts "trim_code = $code"
puts "dv_arrays_mv = [format %.4f [expr {$dv * 1e3}]]"
puts "array_ra_kohm = [format %.1f [expr {[dict get $ports ra] * 1e-3}]]"
puts "array_rb_kohm = [format %.1f [expr {[dict get $ports rb] * 1e-3}]]"
puts "array_ca_ff = [format %.2f [expr {$ca * 1e15}]]"
puts "array_cb_ff = [format %.2f [expr {$cb * 1e15}]]"
puts "same_die_latch_uv = [format %.2f [expr {[dict get $same latch] * 1e6}]]"
puts "evaluations = $offset::comparisons"
puts "evaluations_full = [dict get $offset::runs full]"
puts "stopped_early = $offset::halted"
puts "retried = $offset::retried"
puts "reused_reads = $offset::reused"
puts "iterations = $iterations"
puts "trim_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
