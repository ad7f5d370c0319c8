#!/usr/bin/env tclsh
# Spread of the stage currents and the PTAT voltage over mismatch samples,
# extracted core, from the operating point of the sparam bench

source [file join [file dirname [info script]] scratch.tcl]
cd $scratch::root

set corners {typical slow fast slow_cold fast_slow_rc}
set samples 20
set figures {ic1_ma ic2_ma ic3_ma ptat_mv}
set out build/spread

file mkdir $out
scratch::simulate signoff/caurix.toml sparam $corners 8 $out/sim $out/sim.log [list --samples $samples]

puts [format "%-14s %-8s %9s %9s %9s %9s" corner figure mean sigma% least greatest]
foreach corner $corners {
    foreach figure $figures { set list($figure) {} }
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log [file join [scratch::run $out/sim sparam ${corner}_sample_$sample] run.log]
        foreach figure $figures { lappend list($figure) [scratch::value $log $figure] }
    }
    foreach figure $figures {
        set mean [expr {[tcl::mathop::+ {*}$list($figure)] / double($samples)}]
        set squares 0.0
        foreach value $list($figure) { set squares [expr {$squares + ($value - $mean)**2}] }
        # sample standard deviation
        set sigma [expr {sqrt($squares / ($samples - 1))}]
        puts [format "%-14s %-8s %9.3f %9.2f %9.3f %9.3f" $corner $figure $mean [expr {100 * $sigma / $mean}] \
            [tcl::mathfunc::min {*}$list($figure)] [tcl::mathfunc::max {*}$list($figure)]]
    }
}
