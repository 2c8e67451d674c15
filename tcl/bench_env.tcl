# bench_env.tcl: what the command benches (tcl/top_bench.tcl, tcl/trim_bench.tcl) share: the check that
# signoff has set their environment, the kit's standard cells, and the first lines of their decks.

namespace eval bench {}

# Fails unless each of vars is set and not empty; who names the bench in the message.
proc bench::require_env {who vars} {
    foreach var $vars {
        if {![info exists ::env($var)] || $::env($var) eq ""} {
            error "$who: $var is not set (run it through signoff)"
        }
    }
}

# The kit's standard-cell SPICE (the benches' drivers); fails when it is missing.
proc bench::stdcells {who} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file exists $path]} { error "$who: the kit's standard cells are missing: $path" }
    return $path
}

# The decks' first lines: a title, signoff's header and netlist, the standard cells, the project's parent
# subcircuits and any further includes (both lists of paths), the supplies from {vdd} and vddd, and the
# bench reference sink on IREF.
proc bench::preamble {title stdcells parents includes vddd} {
    set c "* $title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n.include $stdcells\n"
    foreach p [concat $parents $includes] { append c ".include $p\n" }
    append c ".param vddd=$vddd
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
* bench reference: 1 uA out of IREF into a sink
iref iref 0 1u
"
    return $c
}
