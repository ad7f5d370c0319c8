#!/usr/bin/env tclsh
# Results table of the latest `signoff sim` run of each bench.
# usage: tclsh scripts/table.tcl BENCH...

set missing 0
puts [format "%-12s %-18s %-10s %12s %-6s %s" bench row corner value unit netlist]
foreach bench $argv {
    set path [file join build signoff caurix.sim.$bench spec values.csv]
    if {![file exists $path]} {
        puts [format "%-12s %s" $bench "no result (see build/sim_$bench.log)"]
        incr missing
        continue
    }
    set handle [open $path]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    if {[llength $lines] == 0} {
        puts [format "%-12s %s" $bench "no figure"]
        incr missing
    }
    foreach line $lines {
        lassign [split $line ,] row where value unit netlist
        puts [format "%-12s %-18s %-10s %12s %-6s %s" $bench $row $where $value $unit $netlist]
    }
}
exit [expr {$missing > 0}]
