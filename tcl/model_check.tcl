#------------------------------------------------------------------------------
# model_check.tcl  the model's dV against the transistors
#------------------------------------------------------------------------------

set root [pwd]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]
source [file join $root tcl ngspice_session.tcl]
source [file join $root tcl cells.tcl]
source [file join $root tcl model.tcl]

bench::require_env model_check {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED}
set dir $::env(SIGNOFF_DIR)
set stdcells [bench::stdcells model_check]
set chal_file [file join $root tests cases challenges.txt]
set words [challenges::read $chal_file]
set t0 [clock milliseconds]

# Transistors
# One deck holds the die's arrays: the law of each cell from its tap with every switch open, the switch
# resistance with every switch closed, then V(A) - V(B) of every challenge, all at the corner's point.
set id [cells::start $dir [cells::deck $root $stdcells $words 0] [file join $dir session.log]]
cells::point $id $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP)
set measured [cells::measure $id $dir 0]
set dv_tran [cells::challenge_dv $id $dir [llength $words]]
ngspice::finish $id

# Model
# The die file holds this point alone, without offset or noise, since the figure is dV.
set point [dict create index 0 vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP) vos 0 slow 0 white 0 \
    rsw [dict get $measured rsw] cells [cells::records 0 $measured]]
set die [file join $dir die.txt]
model::write $die [model::die_text $::env(SIGNOFF_SEED) [list $point]]
set image [model::compile $dir model_dv]
set out [file join $dir model_dv.txt]
model::simulate $image [dict create die $die chal $chal_file] $out
set dv_model [model::read_dv $out [llength $words]]

# Figures
lassign [model::worst_error $dv_tran $dv_model] worst where rms
puts "dv_error_mv = [format %.4f [expr {$worst * 1e3}]]"
puts "worst challenge: $where ([lindex $words $where])"
puts "dv_error_rms_mv = [format %.4f [expr {$rms * 1e3}]]"
puts "dv_rms_mv = [format %.4f [expr {[model::rms $dv_tran] * 1e3}]]"
puts "challenges = [llength $words]"
puts "switch_kohm = [format %.3f [expr {[dict get $measured rsw] * 1e-3}]]"
puts "law_step_na = [format %.4f [expr {[dict get $measured scale] * 1e9}]]"
puts "model_check_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
