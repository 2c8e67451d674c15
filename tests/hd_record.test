# ------------------------------------------------------------------------------
# hd_record.test  the 4096-challenge record's figures by corner
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hd_record.tcl]

# run folders outside the work tree
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] burrid_hd_record_test_[pid]]
file mkdir $scratch

# ---- Helpers ----

# A run folder with model_answer's output: the die's bits at the nine points (reference first), then the
# partner's at the reference.
proc run_folder {runs name die partner} {
    set dir [file join $runs $name]
    file mkdir $dir
    set lines {}
    set p 0
    foreach bits $die {
        lappend lines "0 $p $bits"
        incr p
    }
    lappend lines "1 0 $partner"
    set f [open [file join $dir answers_4096.txt] w]
    puts $f [join $lines \n]
    close $f
    return $dir
}

# nine answers: the reference, then eight points, point i with the first flips(i) bits inverted
proc die {reference flips} {
    set out [list $reference]
    foreach k $flips {
        set head [string map {0 1 1 0} [string range $reference 0 [expr {$k - 1}]]]
        lappend out $head[string range $reference $k end]
    }
    return $out
}

set ref    0101010101010101
set ref2   0011001100110011
set runs [file join $scratch runs]
run_folder $runs tt_sample_1 [die $ref {0 0 1 0 0 0 0 0}] 1010101010101010
run_folder $runs tt_sample_2 [die $ref2 {0 0 0 0 0 0 0 4}] 0011001100110011
run_folder $runs ff_hot_sample_1 [die $ref {2 0 0 0 0 0 0 0}] 0101010101010110
run_folder $runs ff_hot_sample_2 [die $ref2 {0 0 0 0 0 0 0 0}] 0101010101010110

# ---- Figures of a corner ----

test hd_record-1.1 {the worst die and point, in both orders of the dies} -body {
    set a [hd_record::corner [list $runs/tt_sample_1/answers_4096.txt $runs/tt_sample_2/answers_4096.txt]]
    set b [hd_record::corner [list $runs/tt_sample_2/answers_4096.txt $runs/tt_sample_1/answers_4096.txt]]
    list [dict get $a intra] [dict get $a where] [dict get $b intra] [dict get $b where]
} -result {0.25 {tt_sample_2 1p32_70} 0.25 {tt_sample_2 1p32_70}}

test hd_record-1.2 {mean intra-HD, inter-HD and uniformity} -body {
    set r [hd_record::corner [list $runs/tt_sample_1/answers_4096.txt $runs/tt_sample_2/answers_4096.txt]]
    list [dict get $r intra_mean] [dict get $r inter] [dict get $r uniformity] [dict get $r dies]
} -result {0.15625 {mean 0.5 min 0.0 max 1.0} {mean 0.5 min 0.5 max 0.5} 2}

test hd_record-1.3 {bit-aliasing over the dies at the reference} -body {
    set r [hd_record::corner [list $runs/tt_sample_1/answers_4096.txt $runs/tt_sample_2/answers_4096.txt]]
    dict get $r aliasing
} -result {mean 0.5 min 0.0 max 1.0 rms 0.3535533905932738}

# ---- Report ----

test hd_record-2.1 {corners are told apart by folder name} -body {
    set lines [split [string trim [hd_record::report $runs]] \n]
} -output {*ff_hot*2*12.50%*ff_hot_sample_1 1p08_27*tt*2*25.00%*} -match glob

test hd_record-2.2 {a folder with no answers fails} -body {
    hd_record::report [file join $scratch empty]
} -returnCodes error -match glob -result {*no */answers_4096.txt under*}

test hd_record-2.3 {one die of a corner fails, as bit-aliasing needs two} -body {
    set one [file join $scratch one]
    run_folder $one tt_sample_1 [die $ref {0 0 0 0 0 0 0 0}] $ref
    hd_record::report $one
} -returnCodes error -match glob -result {*needs at least two dies, not 1*}

test hd_record-2.4 {a run folder that is not <corner>_sample_<n> fails} -body {
    set odd [file join $scratch odd]
    run_folder $odd tt_seed_1 [die $ref {0 0 0 0 0 0 0 0}] $ref
    hd_record::report $odd
} -returnCodes error -match glob -result {*tt_seed_1 is not <corner>_sample_<n>*}

test hd_record-2.5 {a garbled answer line fails} -body {
    set bad [file join $scratch bad]
    set dir [run_folder $bad tt_sample_1 [die $ref {0 0 0 0 0 0 0 0}] $ref]
    set f [open [file join $dir answers_4096.txt] a]
    puts $f "0 9 01x1"
    close $f
    hd_record::report $bad
} -returnCodes error -match glob -result {*holds "0 9 01x1"*}

test hd_record-2.6 {a die without its partner fails} -body {
    set lone [file join $scratch lone]
    set dir [run_folder $lone tt_sample_1 [die $ref {0 0 0 0 0 0 0 0}] $ref]
    set f [open [file join $dir answers_4096.txt] r]
    set text [read $f]
    close $f
    set f [open [file join $dir answers_4096.txt] w]
    puts -nonewline $f [join [lrange [split [string trim $text] \n] 0 end-1] \n]
    close $f
    hd_record::report $lone
} -returnCodes error -match glob -result {*partner has no response at 1p2_27*}

# ---- The fixed challenges ----

# The model bench's responses.txt: named points, the die's nine, then the partner's at the reference.
proc named_folder {runs name die partner} {
    set dir [file join $runs $name]
    file mkdir $dir
    set lines {}
    foreach point $hd_record::names bits $die {
        lappend lines "die $point $bits"
    }
    lappend lines "partner 1p2_27 $partner"
    set f [open [file join $dir responses.txt] w]
    puts $f [join $lines \n]
    close $f
    return $dir
}
set fixed [file join $scratch fixed]
named_folder $fixed tt_sample_1 [die $ref {0 0 0 0 0 3 0 0}] 1010101010101010
named_folder $fixed tt_sample_2 [die $ref2 {1 0 0 0 0 0 0 0}] 0011001100110011

test hd_record-3.1 {the model bench's responses: worst die and point, inter-HD, read as written} -body {
    set a [hd_record::corner [list $fixed/tt_sample_1/responses.txt $fixed/tt_sample_2/responses.txt] 1]
    set b [hd_record::corner [list $fixed/tt_sample_2/responses.txt $fixed/tt_sample_1/responses.txt] 1]
    list [dict get $a intra] [dict get $a where] [dict get $b where] [dict get $a inter]
} -result {0.1875 {tt_sample_1 1p2_70} {tt_sample_1 1p2_70} {mean 0.5 min 0.0 max 1.0}}

test hd_record-3.2 {the report of responses.txt files} -body {
    hd_record::report $fixed responses.txt
} -output {*tt*2*18.75%*tt_sample_1 1p2_70*} -match glob

test hd_record-3.3 {no responses.txt fails} -body {
    hd_record::report $runs responses.txt
} -returnCodes error -match glob -result {*no */responses.txt under*}

cleanupTests
file delete -force $scratch
