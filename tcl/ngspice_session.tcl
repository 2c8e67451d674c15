#------------------------------------------------------------------------------
# ngspice_session.tcl  one ngspice process driven through a pipe
#------------------------------------------------------------------------------

package require Tcl 8.6
package provide burrid_ngspice 1.0

namespace eval ngspice {
    variable sessions
    # the line a stop breakpoint prints when it halts a transient
    variable halt {^\s*[0-9]+\s*:\s*condition met: stop\M}
    array set sessions {}
    variable next 0

    # Output lines that void a batch. Gmin stepping may fail and hand over to the next method; ngspice
    # says so in a Warning line without "!", which is not matched here.
    variable problems {
        {^\s*Error}
        {failed!\s*$}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {^\s*doAnalyses:}
        {no such vector}
        {no such command}
        {[Uu]nknown (command|parameter|device)}
        {is not available}
        {[Ss]egmentation fault}
        {Fatal}
    }
}

#------------------------------------------------------------------------------
# Parsing
#------------------------------------------------------------------------------

# A plain decimal or exponent number; nan and inf are refused.
proc ngspice::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Lines of a batch that say it went wrong; ngspice's echo of each command is skipped. A transient halted
# by a stop breakpoint prints the met condition, a doAnalyses line and "simulation interrupted". The
# doAnalyses line is "pause requested" or whatever error text an earlier iteration left behind (for
# example "Too many iterations without convergence" after gmin stepping), so it is not a problem there.
proc ngspice::problem_lines {lines} {
    variable problems
    variable halt
    set lines [lsearch -all -inline -not -regexp $lines {^ngspice [0-9]+ ->|^\s*$}]
    set found {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {[regexp $halt $line]} {
            set j [expr {$i + 1}]
            while {$j < $n && [regexp $halt [lindex $lines $j]]} {
                incr j
            }
            if {$j + 1 < $n && [regexp {^\s*doAnalyses:} [lindex $lines $j]]
                    && [regexp {^\s*(tran )?simulation interrupted\s*$} [lindex $lines $j+1]]} {
                set i [expr {$j + 1}]
            }
            continue
        }
        foreach pattern $problems {
            if {[regexp -- $pattern $line]} {
                lappend found $line
                break
            }
        }
    }
    return $found
}

# The values printed as "name = number" for each of names (a meas or print line). Names are plain
# identifiers. The last such line of a name counts; a missing name or a value that is not a number is
# an error.
proc ngspice::values {lines names} {
    set result {}
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "ngspice: $name is not a plain vector name"
        }
        set value ""
        foreach line $lines {
            if {[regexp -- "^\\s*$name\\s*=\\s*(\\S+)" $line -> v]} {
                set value $v
            }
        }
        if {$value eq ""} {
            error "ngspice: no value printed for $name"
        }
        if {![is_number $value]} {
            error "ngspice: $name = $value is not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

#------------------------------------------------------------------------------
# Process
#------------------------------------------------------------------------------

# Starts ngspice on deck in pipe mode in folder dir. Options: -timeout seconds for each batch (a fixed,
# generous limit), -log file (every line read, appended). Returns the session's name.
proc ngspice::start {deck dir args} {
    variable sessions
    variable next
    set opts [dict merge {-timeout 300 -log ""} $args]
    if {[dict size $opts] != 2} {
        error "ngspice: unknown option in {$args}; use -timeout and -log"
    }
    if {![file exists [file join $dir $deck]]} {
        error "ngspice: no deck [file join $dir $deck]"
    }
    set here [pwd]
    cd $dir
    set failed [catch {open |[list ngspice -p $deck 2>@1] r+} chan]
    cd $here
    if {$failed} {
        error "ngspice: could not start: $chan"
    }
    fconfigure $chan -buffering line -blocking 0 -translation auto
    set id ng[incr next]
    set sessions($id,chan) $chan
    set sessions($id,pid) [lindex [pid $chan] 0]
    set sessions($id,timeout) [dict get $opts -timeout]
    set sessions($id,count) 0
    set sessions($id,log) ""
    if {[dict get $opts -log] ne ""} {
        set sessions($id,log) [open [dict get $opts -log] a]
    }
    set sessions($id,wake) ""
    return $id
}

# Sends commands (a list, one ngspice command each) and then an echo of a marker, and returns the lines
# read up to the marker. Fails when the process ends, the time-out passes or a line reports a problem;
# a process that timed out is killed first.
proc ngspice::run {id commands} {
    variable sessions
    if {![info exists sessions($id,chan)]} {
        error "ngspice: no session $id"
    }
    set chan $sessions($id,chan)
    set marker "@@batch [incr sessions($id,count)] done@@"
    foreach command $commands {
        puts $chan $command
    }
    puts $chan "echo $marker"
    flush $chan

    set lines {}
    set deadline [expr {[clock milliseconds] + 1000 * $sessions($id,timeout)}]
    while 1 {
        if {[gets $chan line] >= 0} {
            if {$sessions($id,log) ne ""} { puts $sessions($id,log) $line }
            if {$line eq $marker} break
            lappend lines $line
            continue
        }
        if {[eof $chan]} {
            set message "ngspice: the process ended during batch $sessions($id,count) ([lindex $commands 0] ...)"
            Forget $id
            error $message
        }
        set left [expr {$deadline - [clock milliseconds]}]
        if {$left <= 0} {
            set message "ngspice: no answer within $sessions($id,timeout) s to batch $sessions($id,count)\
                ([lindex $commands 0] ...); the process was killed"
            Kill $id
            error $message
        }
        Wait $id $left
    }

    set bad [problem_lines $lines]
    if {[llength $bad]} {
        error "ngspice: batch $sessions($id,count) ([lindex $commands 0] ...): [lindex $bad 0]"
    }
    return $lines
}

#------------------------------------------------------------------------------
# Warm start
#------------------------------------------------------------------------------

# Top-level nodes that a voltage source to ground sets in a deck's text ("vname node 0 ..."): under KLU a
# .nodeset there has no diagonal entry and voids the analysis.
proc ngspice::sourced_nodes {text} {
    set nodes {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^v\S*\s+(\S+)\s+0\s} $line -> node]} {
            lappend nodes [string tolower $node]
        }
    }
    return [lsort -unique $nodes]
}

# .nodeset lines from the lines of "print all" after an operating point ("name = value"): every node but
# branch currents and device-internal nodes (names with #), the nodes in skip and those that match a regexp
# of unset; a node in the dict fixed takes its value from there. Any other line, a value that is not a
# number or no node at all is an error.
proc ngspice::nodeset_text {lines skip unset {fixed {}}} {
    set text ""
    set count 0
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![is_number $value]} {
            error "ngspice: operating point line '$line'"
        }
        if {[string first # $name] >= 0 || [lsearch -exact $skip $name] >= 0} continue
        set matched 0
        foreach pattern $unset {
            if {[regexp -- $pattern $name]} { set matched 1; break }
        }
        if {$matched} continue
        if {[dict exists $fixed $name]} {
            set value [dict get $fixed $name]
        }
        append text ".nodeset v($name)=$value\n"
        incr count
    }
    if {!$count} {
        error "ngspice: no node voltage in the operating point"
    }
    return $text
}

# Starts ngspice on deck (a file in dir ending in .end), takes the operating point as the deck stands and
# starts it again with that point as .nodeset, from a file beside it included before .end. Each operating
# point after that begins next to its answer: 10 to 20 Newton iterations on the offset decks against about
# 600 by gmin stepping, and the same answer, since a nodeset is released before the iteration ends. Nodes
# named in fixed (a dict) are set to its values, for a latch to start in a defined state; unset is a list of
# regexps of nodes to leave out. Returns the new session; args are ngspice::start's options.
proc ngspice::start_warm {deck dir unset fixed args} {
    set path [file join $dir $deck]
    set root [file rootname $deck]
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp {^(.*\n)\.end\s*$} $text -> body]} {
        error "ngspice: $deck does not end in .end"
    }
    set id [start $deck $dir {*}$args]
    set point [file join $dir $root.op]
    file delete $point
    run $id [list {option noopiter} op "print all > $root.op"]
    finish $id
    if {![file exists $point]} {
        error "ngspice: no operating point written for $deck"
    }
    set f [open $point r]
    set lines [split [read $f] \n]
    close $f
    set f [open [file join $dir $root.nodeset] w]
    puts -nonewline $f [nodeset_text $lines [sourced_nodes $text] $unset $fixed]
    close $f
    set f [open $path w]
    puts -nonewline $f "$body.include $root.nodeset\n.end\n"
    close $f
    return [start $deck $dir {*}$args]
}

# Ends the session with quit; an error when ngspice does not end cleanly within the time-out.
proc ngspice::finish {id} {
    variable sessions
    if {![info exists sessions($id,chan)]} return
    set chan $sessions($id,chan)
    puts $chan quit
    flush $chan
    set deadline [expr {[clock milliseconds] + 1000 * $sessions($id,timeout)}]
    while {![eof $chan]} {
        if {[gets $chan line] >= 0} {
            if {$sessions($id,log) ne ""} { puts $sessions($id,log) $line }
            continue
        }
        if {[eof $chan]} break
        set left [expr {$deadline - [clock milliseconds]}]
        if {$left <= 0} {
            set message "ngspice: did not quit within $sessions($id,timeout) s; the process was killed"
            Kill $id
            error $message
        }
        Wait $id $left
    }
    fconfigure $chan -blocking 1
    set rc [catch {close $chan} msg]
    Drop $id
    if {$rc} {
        error "ngspice: ended with an error: $msg"
    }
}

# Waits until the channel is readable or ms milliseconds have passed.
proc ngspice::Wait {id ms} {
    variable sessions
    set chan $sessions($id,chan)
    set sessions($id,wake) ""
    fileevent $chan readable [list set ::ngspice::sessions($id,wake) read]
    set timer [after $ms [list set ::ngspice::sessions($id,wake) time]]
    vwait ::ngspice::sessions($id,wake)
    after cancel $timer
    fileevent $chan readable {}
}

proc ngspice::Kill {id} {
    variable sessions
    catch {exec kill -9 $sessions($id,pid)}
    Forget $id
}

proc ngspice::Forget {id} {
    variable sessions
    catch {fconfigure $sessions($id,chan) -blocking 1}
    catch {close $sessions($id,chan)}
    Drop $id
}

proc ngspice::Drop {id} {
    variable sessions
    if {$sessions($id,log) ne ""} { catch {close $sessions($id,log)} }
    array unset sessions $id,*
}
