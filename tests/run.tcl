#!/usr/bin/env tclsh
# Tests of the measurement code: each case in tests/cases is an ngspice deck
# whose header lines say what it must print.
#   * expect NAME VALUE TOL     figure within TOL of VALUE
#   * expect NAME > LIMIT       figure above LIMIT (or < LIMIT)
#   * expect no NAME            figure not printed
#   * expect error              ngspice reports an error; the case must also
#                               expect the text of that error
#   * expect text WORDS         the log holds WORDS
#   * kit CORNER                run with the kit's models at CORNER
# A case named in tests/misses is a known miss: it is run and printed, and
# does not fail the run.

source [file join [file dirname [info script]] .. scripts deck.tcl]
set root $deck::root

if {[catch {exec which ngspice}]} {
    puts "tests: ngspice is not installed"
    exit 1
}

source [file join $root tests report.tcl]

proc check {case log status} {
    set problems {}
    set figures [deck::figures $log]
    set expectations 0
    set texts 0
    set error_expected 0
    set handle [open $case]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        if {![regexp {^\*\s+expect\s+(.*)$} $line -> rule]} { continue }
        incr expectations
        set rule [string trim $rule]
        if {$rule eq "error"} {
            set error_expected 1
            if {!$status && ![regexp -nocase -line {^\s*error\M} $log]} { lappend problems "no error reported" }
        } elseif {[regexp {^text\s+(.+)$} $rule -> words]} {
            incr texts
            if {[string first $words $log] < 0} { lappend problems "log lacks \"$words\"" }
        } elseif {[regexp {^no\s+(\w+)$} $rule -> name]} {
            if {[dict exists $figures $name]} { lappend problems "$name printed ([dict get $figures $name])" }
        } elseif {[regexp {^(\w+)\s+([<>])\s+(\S+)$} $rule -> name sense limit]} {
            if {![dict exists $figures $name]} {
                lappend problems "$name not printed"
            } elseif {![expr "[dict get $figures $name] $sense $limit"]} {
                lappend problems "$name = [dict get $figures $name], wanted $sense $limit"
            }
        } elseif {[regexp {^(\w+)\s+(\S+)\s+(\S+)$} $rule -> name value tolerance]} {
            if {![dict exists $figures $name]} {
                lappend problems "$name not printed"
            } elseif {abs([dict get $figures $name] - $value) > $tolerance} {
                lappend problems "$name = [dict get $figures $name], wanted $value +- $tolerance"
            }
        } else {
            lappend problems "unparsed rule: $rule"
        }
    }
    if {$expectations == 0} { lappend problems "no expectation in the case" }
    # any error at all would pass a wrong include path
    if {$error_expected && $texts == 0} { lappend problems "expect error without the text of the error" }
    return $problems
}

set cases [lsort [glob -nocomplain [file join $root tests cases *.sp]]]
if {[llength $cases] == 0} {
    puts "tests: no case in tests/cases"
    exit 1
}

foreach case $cases {
    set name [file rootname [file tail $case]]
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir

    # with the kit, or a plain deck
    set handle [open $case]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\*\s+kit\s+(\w+)\s*$} $text -> corner]} {
        if {[catch {deck::prepare $case $corner $dir} message]} {
            set status 1
            set log "cannot prepare: $message"
        }
    } else {
        set out [open [file join $dir .spiceinit] w]
        puts $out "set num_threads=1"
        close $out
        set out [open [file join $dir run.sp] w]
        puts -nonewline $out [deck::absolute [split $text \n] $case]
        close $out
    }
    if {![info exists log]} {
        set status [catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"}]
        set handle [open [file join $dir run.log]]
        set log [read $handle]
        close $handle
    }

    set problems [check $case $log $status]
    unset log
    result $name $problems
}

puts "tests: [llength $cases] cases, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
