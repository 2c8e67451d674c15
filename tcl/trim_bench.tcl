# trim_bench.tcl: the trim bench (residual offset after the production trim, one die a run).
# The arrays as the source: both puf_arrays with the first challenge of the fixed list closed, the input
# switches, the bias, the trim DAC with its level shifters and the comparator; a bench source in series with
# node B's side (vstep) moves the differential input through the arrays' own source impedance. The latch
# evaluates once a run, on a bench clock edge through the kit's buffer and the macro's level shifter (50 ns
# high, as one 10 MHz evaluate phase); V(A) - V(B) is read just before it, as the latch's kickback moves the
# nodes by several mV while it evaluates.
#
# 1. The production search (tcl/trim.tcl) with CAL high; an evaluation is one ngspice run that reads CMP at
#    the end of the evaluate phase (valid only when CMP is a clean logic level).
# 2. With CAL low at the trimmed code, a bisection of vstep to 20 uV finds the flip. The residual offset is
#    Vres = vstep_flip - (V(A) - V(B)), since RESP = 1 when V(A) - V(B) - vstep + Vos + K > 0.
# Prints residual_offset_mv, trim_code, dv_arrays_mv, evaluations and the wall time trim_s.
# Every run uses the same netlist and seed (only the parameter file changes), so the same die.

set root [pwd]
source [file join $root tcl trim.tcl]
source [file join $root tcl challenges.tcl]
source [file join $root tcl bench_env.tcl]
bench::require_env trim_bench {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD}
set dir $::env(SIGNOFF_DIR)
set stdcells [bench::stdcells trim_bench]
set chal [lindex [challenges::read [file join $root tests cases challenges.txt]] 0]
lassign [challenges::cells $chal] acells bcells

set c [bench::preamble "trim bench circuit" $stdcells \
    [list $root/spice/puf_array.sp $root/spice/comparator.sp] {params.sp} $::env(SIGNOFF_VDDD)]
append c "* logic levels from sources through the kit's buffers on VDDD, then the macro's level shifters
"
foreach {pin value} {slp 0 cal {vddd*pcal} t0 {vddd*pt0} t1 {vddd*pt1} t2 {vddd*pt2} t3 {vddd*pt3} t4 {vddd*pt4} t5 {vddd*pt5}} {
    append c "vp_$pin p_$pin 0 {$value}\nxb_$pin ${pin}_d p_$pin vddd 0 sg13g2_buf_1\nxls_$pin vddd vdda 0 ${pin}_d $pin ${pin}b lvl_shift\n"
}
append c "* comparator clock: one evaluation, high from 10 ns to 60 ns, 1 ns edges (the transient starts from the
* operating point, so the nodes are settled from the start)
vp_ck p_ck 0 pulse(0 {vddd} 10n 1n 1n 49n 100n)
xb_ck ck_d p_ck vddd 0 sg13g2_buf_1
xls_ck vddd vdda 0 ck_d ck ckb lvl_shift
* the challenge's switches closed, the others open, driven at VDDD: SEL is static in this bench, so one kit
* buffer drives every closed switch's gate and one every open one's (a buffer a line, as in the top bench,
* made each run about a quarter slower)
vp_on p_on 0 {vddd}
xbs_on sel_on p_on vddd 0 sg13g2_buf_1
xbs_off sel_off 0 vddd 0 sg13g2_buf_1
"
set sa {}; set sb {}
for {set k 0} {$k < 32} {incr k} {
    lappend sa [expr {$k in $acells ? "sel_on" : "sel_off"}]
    lappend sb [expr {$k in $bcells ? "sel_on" : "sel_off"}]
}
append c "xarra vdda 0 slp nodea [join $sa] puf_array
xarrb vdda 0 slp nodeb [join $sb] puf_array
* the bench's differential step, in series with node B's side
vstep nodeb_s nodeb {pstep}
xcal vdda 0 nodea nodeb_s cal calb inp inn cal_sw
xbias vdda 0 iref slp slpb pbias bias
xdac vdda 0 slp t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b cal calb vtrim vmid trim_dac
xcmp vdda 0 pbias slpb inp inn vtrim vmid ckb cmp comparator
* the controller's input that CMP drives
xrcv cmp_v cmp vddd 0 sg13g2_buf_1
.control
save nodea nodeb cmp
tran 1n 62n
* the nodes just before the latch evaluates: its kickback moves them by several mV during the evaluation
meas tran va find v(nodea) at=9n
meas tran vb find v(nodeb) at=9n
meas tran vcmp find v(cmp) at=58n
.endc
.end
"
set f [open [file join $dir trim_bench.sp] w]
puts $f $c
close $f

set nruns 0
# One comparison: returns {cmp_volts va vb}.
proc compare {code cal step} {
    global dir nruns
    incr nruns
    set f [open [file join $dir params.sp] w]
    puts $f ".param pcal=$cal pstep=$step"
    for {set i 0} {$i < 6} {incr i} { puts $f ".param pt$i=[expr {($code >> $i) & 1}]" }
    close $f
    set log [file join $dir trim_run.log]
    catch {exec ngspice -b trim_bench.sp > $log 2>@1}
    set f [open $log r]; set out [read $f]; close $f
    foreach name {va vb vcmp} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $out -> value] || ![string is double -strict $value]} {
            error "trim_bench: run $nruns (code $code cal $cal step $step): no $name measured; see $log"
        }
        set $name $value
    }
    if {[regexp -line {^Error.*$} $out line]} { error "trim_bench: run $nruns: ngspice: $line" }
    return [list $vcmp $va $vb]
}

proc resp_of {vcmp} {
    set vdd $::env(SIGNOFF_VDD)
    if {$vcmp > 0.8 * $vdd} { return 1 }
    if {$vcmp < 0.2 * $vdd} { return 0 }
    return -1
}

proc evaluate {code} {
    set r [resp_of [lindex [compare $code 1 0] 0]]
    if {$r < 0} { return [dict create resp 0 valid 0 err 0 timeout 0] }
    return [dict create resp $r valid 1 err 0 timeout 0]
}

cd $dir
set t0 [clock milliseconds]
set trimmed [trim::search evaluate -log stdout]
set code [dict get $trimmed code]

# the bisection, CAL low at the trimmed code
lassign [compare $code 0 0] vcmp va vb
set dv [expr {$va - $vb}]
# the flip lies within a step or so of dV on a trimmed die: bracket it within 3 mV, else within 20 mV
set bracketed 0
foreach w {0.003 0.020} {
    set lo [expr {$dv - $w}]
    set hi [expr {$dv + $w}]
    if {[resp_of [lindex [compare $code 0 $lo] 0]] == 1 && [resp_of [lindex [compare $code 0 $hi] 0]] == 0} {
        set bracketed 1
        break
    }
}
if {!$bracketed} {
    error "trim_bench: the flip does not lie within 20 mV of the arrays' difference at code $code"
}
while {$hi - $lo > 20e-6} {
    set mid [expr {($lo + $hi) / 2}]
    set r [resp_of [lindex [compare $code 0 $mid] 0]]
    if {$r < 0} { error "trim_bench: no clean decision at step $mid" }
    if {$r == 1} { set lo $mid } else { set hi $mid }
}
set flip [expr {($lo + $hi) / 2}]
puts "residual_offset_mv = [format %.4f [expr {($flip - $dv) * 1e3}]]"
puts "trim_code = $code"
puts "dv_arrays_mv = [format %.4f [expr {$dv * 1e3}]]"
puts "evaluations = $nruns"
puts "trim_s = [expr {([clock milliseconds] - $t0) / 1000.0}]"
