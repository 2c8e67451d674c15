# ------------------------------------------------------------------------------
# hd.test  Hamming-distance measurements of response files
# ------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl hd.tcl]

# scratch files outside the work tree, where a folder of the same name could be the project's
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] burrid_hd_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set dir [makeDirectory hd]

# ---- Helpers ----

# responses dict from a flat list of die, point and bits
proc responses {args} {
    set r {}
    foreach {die point bits} $args {
        dict set r [list $die $point] $bits
    }
    return $r
}

# bits with the first k of them inverted
proc flip {bits k} {
    set head [string map {0 1 1 0} [string range $bits 0 [expr {$k - 1}]]]
    return $head[string range $bits $k end]
}

# ---- Distance and uniformity ----

# 10110010 against 01110011 differs at bits 0, 1 and 7.
test hd-1.1 {distance: 1/4 and 3/8 on hand-made strings, in both orders} -body {
    list [hd::distance 00000000 11000000] [hd::distance 11000000 00000000] \
        [hd::distance 10110010 01110011] [hd::distance 01110011 10110010] \
        [hd::distance 0110 0110] [hd::distance 0110 1001]
} -result {0.25 0.25 0.375 0.375 0.0 1.0}

test hd-1.2 {distance: unequal lengths, empty strings and other characters fail} -body {
    list [catch {hd::distance 0101 010} m1] $m1 \
        [catch {hd::distance {} {}}] [catch {hd::distance 0120 0110} m2] $m2 
} -result {1 {hd: bit strings of lengths 4 and 3} 1 1\
    {hd: the first bit string holds a character other than 0 and 1}}

test hd-1.3 {uniformity: the fraction of ones, not of zeros} -body {
    list [hd::uniformity 11100000] [hd::uniformity 0001] [hd::uniformity 1111] [hd::uniformity 0000] \
        [catch {hd::uniformity {}}] [catch {hd::uniformity 01x1}]
} -result {0.375 0.25 1.0 0.0 1 1}

# ---- Worst ----

test hd-2.1 {worst: the largest at the first, middle and last key, and in both orders} -body {
    list [hd::worst {a 0.3 b 0.1 c 0.2}] [hd::worst {a 0.1 b 0.3 c 0.2}] \
        [hd::worst {a 0.1 b 0.2 c 0.3}] [hd::worst {x 0.2 y 0.1}] [hd::worst {x 0.1 y 0.2}]
} -result {{0.3 a} {0.3 b} {0.3 c} {0.2 x} {0.2 y}}

test hd-2.2 {worst: negative values, a tie goes to the first key, integers come back as doubles} -body {
    list [hd::worst {a -3 b -1}] [hd::worst {a -1 b -3}] [hd::worst {p 0.5 q 0.5}] \
        [hd::worst {q 0.5 p 0.5}] [hd::worst {a 1 b 2}]
} -result {{-1.0 b} {-1.0 a} {0.5 p} {0.5 q} {2.0 b}}

test hd-2.3 {worst: an empty dict, a non-number, NaN and an odd list fail} -body {
    list [catch {hd::worst {}} m1] $m1 [catch {hd::worst {a 0.1 b x}} m2] $m2 \
        [catch {hd::worst {a NaN}}] [catch {hd::worst {a 0.1 b}}]
} -result {1 {hd: worst of an empty dict} 1 {hd: the value of b is not a number: "x"} 1 1}

# ---- Intra-die distance ----

# Reference 00000000; the points are 3/8, 1/4 and 1/8 away in some order. The partner is further
# away than any of them, so a die that is not filtered out shows as 1.0.
test hd-3.1 {intra: the worst at the first, the middle and the last point} -body {
    set out {}
    foreach order {{11100000 11000000 10000000} {10000000 11100000 11000000} \
            {11000000 10000000 11100000}} {
        lassign $order p1 p2 p3
        lappend out [hd::intra [responses die 1p08_0 $p1 die 1p2_27 00000000 \
            partner 1p32_70 11111111 die 1p32_70 $p2 die 1p2_70 $p3] die]
    }
    set out
} -result {{0.375 1p08_0} {0.375 1p32_70} {0.375 1p2_70}}

test hd-3.2 {intra: a tie goes to the first point in the order of the file} -body {
    list [hd::intra [responses die 1p2_27 00000000 die 1p08_0 11000000 die 1p32_70 00000011] die] \
        [hd::intra [responses die 1p2_27 00000000 die 1p32_70 00000011 die 1p08_0 11000000] die]
} -result {{0.25 1p08_0} {0.25 1p32_70}}

# Against 1p08_0 (11100000) the reference point 1p2_27 is 3/8 away and 1p32_70 is 1/8 away.
test hd-3.3 {intra: another reference point} -body {
    set r [responses die 1p2_27 00000000 die 1p08_0 11100000 die 1p32_70 11110000]
    list [hd::intra $r die 1p08_0] [hd::intra $r die]
} -result {{0.375 1p2_27} {0.5 1p32_70}}

test hd-3.4 {intra: no reference response or no other point fails} -body {
    set r [responses die 1p2_27 0000 die 1p08_0 1000 partner 1p2_27 1111 other 1p08_0 0000]
    list [catch {hd::intra $r nobody} m1] $m1 [catch {hd::intra $r other} m2] $m2 \
        [catch {hd::intra $r partner} m3] $m3 [catch {hd::intra $r die 1p32_70}]
} -result {1 {hd: die nobody has no response at the reference 1p2_27}\
    1 {hd: die other has no response at the reference 1p2_27}\
    1 {hd: die partner has no point other than the reference 1p2_27} 1}

# ---- Inter-die distance ----

test hd-4.1 {inter: 3/8 at the reference, 1/4 at another point, in both orders} -body {
    set r [responses die 1p2_27 00000000 partner 1p2_27 11100000 die 1p08_0 11000000 \
        partner 1p08_0 00000000]
    list [hd::inter $r die partner] [hd::inter $r partner die] [hd::inter $r die partner 1p08_0] \
        [hd::inter $r partner die 1p08_0]
} -result {0.375 0.375 0.25 0.25}

test hd-4.2 {inter: a missing die or point, and a die against itself, fail} -body {
    set r [responses die 1p2_27 00000000 partner 1p2_27 11100000 die 1p08_0 11000000]
    list [catch {hd::inter $r die partner 1p08_0} m1] $m1 [catch {hd::inter $r die nobody}] \
        [catch {hd::inter $r die die} m2] $m2
} -result {1 {hd: die partner has no response at 1p08_0} 1 1\
    {hd: inter-die distance of die die with itself}}

# ---- Bit-aliasing ----

# Four dies 1100 1000 1110 1000: per challenge 1, 1/2, 1/4 and 0 of them answer 1. Mean 7/16,
# rms about 0.5 is sqrt((0.25 + 0 + 0.0625 + 0.25) / 4) = 0.375.
test hd-5.1 {aliasing: mean, min, max and rms over challenges} -body {
    set a [hd::aliasing {1100 1000 1110 1000}]
    set b [hd::aliasing {0011 0001 0111 0001}]
    set c [hd::aliasing {10 10}]
    list [dict get $a mean] [dict get $a min] [dict get $a max] [dict get $a rms] \
        [dict get $b mean] [dict get $b min] [dict get $b max] [dict get $b rms] \
        [dict get $c mean] [dict get $c min] [dict get $c max] [dict get $c rms]
} -result {0.4375 0.0 1.0 0.375 0.4375 0.0 1.0 0.375 0.5 0.0 1.0 0.5}

test hd-5.2 {aliasing: fewer than two dies, unequal lengths and other characters fail} -body {
    list [catch {hd::aliasing {1100}} m1] $m1 [catch {hd::aliasing {}}] \
        [catch {hd::aliasing {1100 110}} m2] $m2 [catch {hd::aliasing {1100 1120}} m3] $m3
} -result {1 {hd: bit-aliasing needs at least two dies, not 1} 1\
    1 {hd: die 1 has 3 bits, die 0 has 4} 1 {hd: die 1 holds a character other than 0 and 1}}

# ---- Response files ----

test hd-6.1 {read: keys in the order of the file; comments, blank lines and spaces are skipped} -setup {
    set good [makeFile "# two dies\ndie 1p2_27 00000000\ndie 1p08_0   11100000\n\n\
        partner 1p2_27 10110010\n  # indented\ndie 1p32_70 11000000\r\ndie 1p08_m40 00000001" \
        good.txt $dir]
} -body {
    set r [hd::read $good]
    list [dict keys $r] [dict get $r {die 1p08_0}] [dict get $r {die 1p32_70}] \
        [hd::intra $r die] [hd::inter $r die partner]
} -result {{{die 1p2_27} {die 1p08_0} {partner 1p2_27} {die 1p32_70} {die 1p08_m40}} 11100000 11000000\
    {0.375 1p08_0} 0.5}

test hd-6.2 {read: a missing file or folder fails} -body {
    list [catch {hd::read [file join $dir none.txt]} m] $m [catch {hd::read $dir}]
} -match glob -result {1 {hd: no response file */none.txt} 1}

test hd-6.3 {read: a short or long line fails, naming the file and the line} -setup {
    set two [makeFile "die 1p2_27 0101\n# comment\ndie 1p08_0" two.txt $dir]
    set four [makeFile "die 1p2_27 0101 0101" four.txt $dir]
} -body {
    list [catch {hd::read $two} m1] $m1 [catch {hd::read $four} m2] $m2
} -match glob -result {1 {hd: */two.txt line 3: not "<die> <point> <bits>": "die 1p08_0"}\
    1 {hd: */four.txt line 1: not "<die> <point> <bits>": *}}

test hd-6.4 {read: a bad point name or a character other than 0 and 1 fails} -setup {
    set point [makeFile "die 1.2_27 0101" point.txt $dir]
    set swapped [makeFile "die 0101 1p2_27" swapped.txt $dir]
    set bits [makeFile "die 1p2_27 0101\ndie 1p08_0 0120" bits.txt $dir]
} -body {
    list [catch {hd::read $point} m1] $m1 [catch {hd::read $swapped}] [catch {hd::read $bits} m2] $m2
} -match glob -result {1 {hd: */point.txt line 1: "1.2_27" is not a point name such as 1p2_27}\
    1 1 {hd: */bits.txt line 2: the bits hold a character other than 0 and 1}}

test hd-6.5 {read: unequal lengths fail, the shorter line first or last} -setup {
    set shorter [makeFile "die 1p2_27 0101\ndie 1p08_0 010" shorter.txt $dir]
    set longer [makeFile "die 1p2_27 010\n\ndie 1p08_0 0101" longer.txt $dir]
} -body {
    list [catch {hd::read $shorter} m1] $m1 [catch {hd::read $longer} m2] $m2
} -match glob -result {1 {hd: */shorter.txt line 2: 3 bits, line 1 has 4}\
    1 {hd: */longer.txt line 3: 4 bits, line 1 has 3}}

test hd-6.6 {read: a die and point given twice fails} -setup {
    set twice [makeFile "die 1p2_27 0101\npartner 1p2_27 0110\ndie 1p2_27 0101" twice.txt $dir]
} -body {
    list [catch {hd::read $twice} m] $m
} -match glob -result {1 {hd: */twice.txt line 3: die at 1p2_27 again, first on line 1}}

test hd-6.7 {read: a file of comments only, or of nothing, fails} -setup {
    set comments [makeFile "# no responses\n\n" comments.txt $dir]
    set empty [makeFile "" empty.txt $dir]
} -body {
    list [catch {hd::read $comments} m] $m [catch {hd::read $empty}]
} -match glob -result {1 {hd: */comments.txt holds no responses} 1}

# 256 bits a line: 10 and 20 bits flipped at two points, the partner differs in half of them, and
# tt_7 has 96 ones.
test hd-6.8 {read, intra, inter and uniformity on 256-bit lines} -setup {
    set ref [string repeat 0110 64]
    set long [makeFile [join [list "die 1p2_27 $ref" "die 1p08_0 [flip $ref 10]" \
        "die 1p32_70 [flip $ref 20]" "partner 1p2_27 [flip $ref 128]" \
        "tt_7 1p2_27 [string repeat 1 96][string repeat 0 160]"] \n] long.txt $dir]
} -body {
    set r [hd::read $long]
    list [hd::intra $r die] [hd::inter $r die partner] [hd::uniformity [dict get $r {die 1p2_27}]] \
        [hd::uniformity [dict get $r {tt_7 1p2_27}]]
} -result {{0.078125 1p32_70} 0.5 0.5 0.375}

cleanupTests
file delete -force $scratch
