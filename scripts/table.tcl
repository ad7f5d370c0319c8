#!/usr/bin/env tclsh
# Figures of the latest `signoff sim` run of each bench, and what each came from
# usage: tclsh scripts/table.tcl [-bare | -summary] BENCH...

source [file join [file dirname [info script]] scratch.tcl]
cd $scratch::root

set bare 0
set summary 0
if {[lindex $argv 0] eq "-bare"} {
    set bare 1
    set argv [lrange $argv 1 end]
} elseif {[lindex $argv 0] eq "-summary"} {
    set summary 1
    set argv [lrange $argv 1 end]
}

# the -summary run prints its one line alone
proc say {line} {
    global summary
    if {!$summary} { puts $line }
}

# The model bench's figures come from the Verilog-A model, except the stage
# fits and the gains of the transistors that it is compared with.
set transistor_figures {model {stage*_* gain_transistor_*}}

# The extracted blocks are those with a layout in caurix.toml, the rest is schematic.
set drawn {}
foreach block [scratch::blocks signoff/caurix.toml {[[cell]]}] {
    if {[regexp -line {^layout\s*=} $block] && [regexp -line {^name\s*=\s*"caurix_(\w+)"} $block -> name]} {
        lappend drawn $name
    }
}
if {[llength $drawn] == 0} {
    set netlist "schematic"
} else {
    set netlist "extracted [join $drawn { and }], rest schematic"
}

# row -> figure
set row_figures {}
foreach path {signoff/caurix.limits.toml signoff/caurix.toml signoff/caurix_diff.toml signoff/stage.limits.toml} {
    foreach block [scratch::blocks $path {[[spec]]}] {
        if {[regexp -line {^name\s*=\s*"(\w+)"} $block -> row] && [regexp -line {^figure\s*=\s*"([\w.]+)"} $block -> figure]} {
            dict set row_figures $row $figure
        }
    }
}

proc source_of {bench figure} {
    global transistor_figures netlist
    if {![dict exists $transistor_figures $bench]} { return $netlist }
    foreach pattern [dict get $transistor_figures $bench] {
        if {[string match $pattern $figure]} { return $netlist }
    }
    return model
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc number {value} {
    return [format %.6g $value]
}

# name = number lines, meas lines with their from, to or at included
proc figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?:\s|$)} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# One write a bench, so that benches finishing together don't mix their lines.
fconfigure stdout -buffering full -buffersize 1048576

set layout "%-14s %-20s %-24s %12s  %-28s %s"
if {!$bare && !$summary} {
    puts [format $layout bench run figure value samples from]
}

set missing 0
set failed {}
set met 0
set missed 0
set unjudged 0
foreach bench $argv {
    set before $missing
    # the differential variant's benches run as diff_BENCH
    set real [regsub {^diff_} $bench ""]
    set dir [file join build signoff caurix.sim.$bench spec $real]
    set runs [lsort -dictionary [glob -nocomplain -type d -directory $dir *]]
    if {[llength $runs] == 0} {
        say [format "%-14s %s" $bench "no result, see build/sim_$bench.log"]
        incr missing
        lappend failed $bench
        continue
    }

    # figures of each run, the samples grouped under their nominal run
    set groups {}
    array unset nominal
    array unset samples
    foreach run $runs {
        set name [file tail $run]
        set group [regsub {_sample_\d+$} $name ""]
        set log [file join $run run.log]
        if {![file exists $log]} { set log [file join $run command.log] }
        if {![file exists $log]} {
            say [format "%-14s %-20s %s" $bench $name "no log in $run"]
            incr missing
            continue
        }
        set text [read_text $log]
        if {[file tail $log] eq "run.log" && [regexp -nocase -line {^\s*error\M|timestep too small} $text]} {
            say [format "%-14s %-20s %s" $bench $name "ngspice error, see $log"]
            incr missing
            continue
        }
        set figures [figures $text]
        if {[dict size $figures] == 0} {
            say [format "%-14s %-20s %s" $bench $name "no figure, see $log"]
            incr missing
            continue
        }
        if {$group ni $groups} { lappend groups $group }
        if {$name eq $group} {
            set nominal($group) $figures
        } else {
            lappend samples($group) $figures
        }
    }

    foreach group $groups {
        if {![info exists nominal($group)]} { set nominal($group) {} }
        if {![info exists samples($group)]} { set samples($group) {} }
        set names [dict keys $nominal($group)]
        foreach sample $samples($group) {
            foreach name [dict keys $sample] {
                if {$name ni $names} { lappend names $name }
            }
        }
        foreach name $names {
            set value -
            if {[dict exists $nominal($group) $name]} { set value [number [dict get $nominal($group) $name]] }
            set values {}
            foreach sample $samples($group) {
                if {[dict exists $sample $name]} { lappend values [dict get $sample $name] }
            }
            set spread -
            if {[llength $values] > 0} {
                set values [lsort -real $values]
                set spread "[llength $values]: [number [lindex $values 0]] to [number [lindex $values end]]"
            }
            say [format $layout $bench $group $name $value $spread [source_of $real $name]]
        }
    }

    # signoff's rows, with the source in place of its own netlist label
    set log [file join build sim_$bench.log]
    set statuses {}
    if {[file exists $log]} {
        foreach line [split [read_text $log] \n] {
            if {![regexp {^row (\w+), (.*)$} $line -> row rest]} { continue }
            set from $netlist
            if {[dict exists $row_figures $row]} {
                lassign [split [dict get $row_figures $row] .] row_bench row_figure
                set from [source_of $row_bench $row_figure]
            }
            say [format "%-14s row %s, %s (%s)" $bench $row [string map {" on the schematic" ""} $rest] $from]
            if {[string match "not measured*" $rest]} { incr missing }
            set status unknown
            regexp {^(not measured|measured|met|missed)\M} $rest -> status
            lappend statuses $status
        }
    }

    # A bench whose rows all take samples prints none with --samples 0, so
    # signoff's closing line is what shows that the run finished.
    if {![file exists $log] || ![regexp -line {^Not a sign-off\.} [read_text $log]]} {
        say [format "%-14s %s" $bench "signoff sim did not finish, see $log"]
        incr missing
    }

    # Nothing of a bench that failed counts as met.
    if {$missing > $before} { lappend failed $bench }
    foreach status $statuses {
        if {$status eq "met" && $missing == $before} {
            incr met
        } elseif {$status eq "missed"} {
            incr missed
        } else {
            incr unjudged
        }
    }
}

if {$summary} {
    set line "summary: [llength $argv] benches run, [llength $failed] failed"
    if {[llength $failed] > 0} { append line " ([join $failed {, }])" }
    append line ", $met rows met, $missed missed"
    if {$unjudged > 0} { append line ", $unjudged not judged" }
    puts $line
}
exit [expr {$missing > 0}]
