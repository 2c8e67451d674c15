# ------------------------------------------------------------------------------
# logic_bench.tcl  the controller's logic bench: the reset test
# ------------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl logic_reset.tcl]
source [file join $root tcl bench_env.tcl]

bench::require_env logic_bench {SIGNOFF_DIR}

# Reset test
set samples [logic_reset::parse [logic_reset::simulate $::env(SIGNOFF_DIR)]]
set unknown [logic_reset::unknown $samples]
if {[llength $unknown]} { puts stderr "logic_bench: unknown after reset: [join $unknown]" }
puts "unknown_outputs = [llength $unknown]"
