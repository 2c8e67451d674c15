#------------------------------------------------------------------------------
# ngspice_session.test  parsing and process handling of the session
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl ngspice_session.tcl]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# ---- Numbers ----

test session-1.1 {numbers ngspice prints are numbers} -body {
    lmap text {2.237048e-01 -6.2328778163e-07 1.2 -3 .5 +1E+3} { ngspice::is_number $text }
} -result {1 1 1 1 1 1}

test session-1.2 {nan, inf and garbled text are not} -body {
    lmap text {nan NaN inf -inf 1.2.3 {} e-3 1e 0x10 {1 2}} { ngspice::is_number $text }
} -result {0 0 0 0 0 0 0 0 0 0}

# ---- Problem lines ----

test session-2.1 {an error line, a failed measure and an aborted run are problems} -body {
    ngspice::problem_lines {
        {Error: no such vector as v(zz).}
        { meas tran vb find v(zz) at=30n failed!}
        {dc simulation(s) aborted}
        {doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node "x"}
        {vp_cal: no such command available in ngspice}
    }
} -result {{Error: no such vector as v(zz).} { meas tran vb find v(zz) at=30n failed!} {dc simulation(s) aborted} {doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20: trouble with node "x"} {vp_cal: no such command available in ngspice}}

test session-2.2 {a gmin stepping hand-over, a note and an echoed command are not} -body {
    ngspice::problem_lines {
        {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping}
        {ngspice 12 -> meas tran vcmp find v(cmp) at=58n}
        {vcmp                =  1.200000e+00}
    }
} -result {}

test session-2.3 {a transient halted by a stop breakpoint is not a problem} -body {
    ngspice::problem_lines {
        {ngspice 9 -> tran 1n 59n 0 1.24n}
        {7 : condition met: stop  when v(xcmp.outn) > 1.08}
        {doAnalyses: Too many iterations without convergence}
        {}
        {tran simulation interrupted}
    }
} -result {}

test session-2.4 {two conditions met at one time point are one halt} -body {
    ngspice::problem_lines {
        {6 : condition met: stop  when v(cmp) > 0.96}
        {7 : condition met: stop  when v(xcmp.outn) > 1.08}
        {doAnalyses: Too many iterations without convergence}
        {tran simulation interrupted}
    }
} -result {}

test session-2.5 {a resumed transient halted again is not a problem} -body {
    ngspice::problem_lines {
        {ngspice 20 -> resume}
        {9 : condition met: stop  when v(cmp) < 0.24}
        {doAnalyses: pause requested}
        {simulation interrupted}
    }
} -result {}

test session-2.6 {the same line without a met condition is a problem} -body {
    ngspice::problem_lines {
        {Note: Dynamic gmin stepping completed}
        {doAnalyses: Too many iterations without convergence}
        {tran simulation(s) aborted}
    }
} -result {{doAnalyses: Too many iterations without convergence} {tran simulation(s) aborted}}

test session-2.7 {a halt excuses only its own doAnalyses line} -body {
    ngspice::problem_lines {
        {6 : condition met: stop  when v(cmp) > 0.96}
        {doAnalyses: pause requested}
        {tran simulation interrupted}
        {doAnalyses: Too many iterations without convergence}
        {doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20}
    }
} -result {{doAnalyses: Too many iterations without convergence} {doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20}}

test session-2.8 {a met condition without the interrupted line excuses nothing} -body {
    ngspice::problem_lines {
        {6 : condition met: stop  when v(cmp) > 0.96}
        {doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20}
        {tran simulation(s) aborted}
    }
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20} {tran simulation(s) aborted}}

# ---- Values ----

set lines {
    {ngspice 7 -> meas tran va find v(nodea) at=9n}
    {va                  =  2.237048e-01}
    {vb                  =  2.245975e-01}
    {ngspice 8 -> print va}
    {va = 2.2370348270e-01}
}

test session-3.1 {meas and print lines, the last one counting} -body {
    ngspice::values $lines {va vb}
} -result {va 0.2237034827 vb 0.2245975}

test session-3.2 {a name that was not printed fails} -body {
    ngspice::values $lines {va vcmp}
} -returnCodes error -result {ngspice: no value printed for vcmp}

test session-3.3 {a value that is not a number fails} -body {
    ngspice::values {{vcmp = nan}} vcmp
} -returnCodes error -result {ngspice: vcmp = nan is not a number}

test session-3.4 {a garbled value fails} -body {
    ngspice::values {{vcmp = 1.2.3e-1}} vcmp
} -returnCodes error -result {ngspice: vcmp = 1.2.3e-1 is not a number}

test session-3.5 {an echoed command is not a value} -body {
    ngspice::values {{ngspice 3 -> let va = 1}} va
} -returnCodes error -result {ngspice: no value printed for va}

test session-3.6 {a name with an expression in it is refused} -body {
    ngspice::values {{v(a) = 1}} v(a)
} -returnCodes error -result {ngspice: v(a) is not a plain vector name}

# ---- A real process ----

set dir [makeDirectory session]
set deck [makeFile {* divider
v1 a 0 1.2
r1 a b 3k
r2 b 0 1k
.end
} divider.sp $dir]

test session-4.1 {an operating point, read back} -constraints ngspice -body {
    set id [ngspice::start divider.sp $dir -timeout 60]
    set v [ngspice::values [ngspice::run $id {op {let vb = v(b)} {print vb}}] vb]
    ngspice::finish $id
    format %.4f [dict get $v vb]
} -result 0.3000

test session-4.2 {the same session after an alter, and back} -constraints ngspice -body {
    set id [ngspice::start divider.sp $dir -timeout 60]
    set out {}
    foreach volts {2.4 1.2} {
        set lines [ngspice::run $id [list "alter v1 dc=$volts" op {let vb = v(b)} {print vb}]]
        lappend out [format %.4f [dict get [ngspice::values $lines vb] vb]]
    }
    ngspice::finish $id
    set out
} -result {0.6000 0.3000}

test session-4.3 {a failed measure fails the batch} -constraints ngspice -body {
    set id [ngspice::start divider.sp $dir -timeout 60]
    catch {ngspice::run $id {{tran 1n 10n} {meas tran x find v(nothere) at=5n}}} message
    ngspice::finish $id
    set message
} -match glob -result {ngspice: batch 1 (tran 1n 10n ...): Error: no such vector*}

test session-4.4 {a batch that outlasts the time-out fails and the process is killed} -constraints ngspice -body {
    set id [ngspice::start divider.sp $dir -timeout 1]
    catch {ngspice::run $id {{shell sleep 3}}} message
    list $message [info exists ::ngspice::sessions($id,chan)]
} -result {{ngspice: no answer within 1 s to batch 1 (shell sleep 3 ...); the process was killed} 0}

test session-4.5 {a process that ends inside a batch fails} -constraints ngspice -body {
    set id [ngspice::start divider.sp $dir -timeout 60]
    catch {ngspice::run $id {quit}} message
    set message
} -result {ngspice: the process ended during batch 1 (quit ...)}

set rc [makeFile {* rc step
v1 a 0 pulse(0 1 1n 0.1n 0.1n 100n 200n)
r1 a b 1k
c1 b 0 1p
.end
} rc.sp $dir]

test session-4.8 {a stop breakpoint halts the transient, and resume finishes it} -constraints ngspice -body {
    set id [ngspice::start rc.sp $dir -timeout 60]
    set lines [ngspice::run $id {{stop when v(b) > 0.5} {tran 10p 10n} \
        {let tlast = time[length(time) - 1]} {print tlast}}]
    set halted [ngspice::values $lines tlast]
    set lines [ngspice::run $id {{delete all} resume {let tlast = time[length(time) - 1]} {print tlast}}]
    set finished [ngspice::values $lines tlast]
    ngspice::finish $id
    list [expr {[dict get $halted tlast] > 1.6e-9 && [dict get $halted tlast] < 1.9e-9}] \
        [format %.3g [dict get $finished tlast]]
} -result {1 1e-08}

test session-4.6 {a missing deck fails before ngspice starts} -body {
    ngspice::start nothere.sp $dir
} -returnCodes error -match glob -result {ngspice: no deck *nothere.sp}

test session-4.7 {an unknown option is refused} -body {
    ngspice::start divider.sp $dir -wait 3
} -returnCodes error -result {ngspice: unknown option in {-wait 3}; use -timeout and -log}

# ---- Warm start ----

test session-5.1 {nodes a voltage source sets to ground, and no others} -body {
    ngspice::sourced_nodes "* deck\nv1 a 0 1.2\nVDD VDDA 0 dc 1.2\nvx a b 0.1\nr1 a 0 1k\nvp_ck ck 0 pulse(0 1 1n)\n"
} -result {a ck vdda}

test session-5.2 {nodeset lines: branches, internal nodes, skipped and unset nodes left out, a fixed node set} -body {
    ngspice::nodeset_text {{a = 1.200000e+00} {b = 3.000000e-01} {v1#branch = -3.000000e-04} {}
        {xm.n#dbody = 1.0e-01} {xdac.rt3 = 5.0e-01} {xdac.tap3 = 4.0e-01} {q = 4.700000e-01}} \
        {a} {{^xdac\.(rt|rb)[0-9]+$}} {q 0}
} -result ".nodeset v(b)=3.000000e-01\n.nodeset v(xdac.tap3)=4.0e-01\n.nodeset v(q)=0\n"

test session-5.3 {a garbled operating point line fails} -body {
    ngspice::nodeset_text {{b = 3.0e-01} {Error: no such vector}} {} {}
} -returnCodes error -result {ngspice: operating point line 'Error: no such vector'}

test session-5.4 {a value that is not a number fails} -body {
    ngspice::nodeset_text {{b = nan}} {} {}
} -returnCodes error -result {ngspice: operating point line 'b = nan'}

test session-5.5 {an operating point with no node left fails} -body {
    ngspice::nodeset_text {{a = 1.2} {v1#branch = 1e-3}} {a} {}
} -returnCodes error -result {ngspice: no node voltage in the operating point}

set warm [makeFile {* divider, warm start
v1 a 0 1.2
r1 a b 3k
r2 b c 1k
r3 c 0 1k
.end
} warm.sp $dir]

test session-5.6 {a warm session: the deck includes its own operating point and reads the same} -constraints ngspice -body {
    set id [ngspice::start_warm warm.sp $dir {^c$} {} -timeout 60]
    set v [ngspice::values [ngspice::run $id {op {let vb = v(b)} {print vb}}] vb]
    ngspice::finish $id
    set f [open [file join $dir warm.nodeset]]
    set nodeset [read $f]
    close $f
    set f [open $warm]
    set text [read $f]
    close $f
    list [format %.4f [dict get $v vb]] [regsub {=[0-9.e+-]+} $nodeset =V] [lindex [split $text \n] end-2]
} -result [list 0.4800 ".nodeset v(b)=V\n" {.include warm.nodeset}]

test session-5.7 {a deck that does not end in .end fails} -body {
    makeFile "* no end\nv1 a 0 1\nr1 a 0 1k\n" noend.sp $dir
    ngspice::start_warm noend.sp $dir {} {}
} -returnCodes error -result {ngspice: noend.sp does not end in .end}

cleanupTests
