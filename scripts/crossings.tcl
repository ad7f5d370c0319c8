#!/usr/bin/env tclsh
# The short benches of both variants once at the crossings that the locked
# corners leave out. A missed row is a result and is printed as such; a run
# that failed or a row left without a figure fails, once every crossing has run.
# usage: tclsh scripts/crossings.tcl JOBS

source [file join [file dirname [info script]] scratch.tcl]
cd $scratch::root

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 8}]
set corners {fast_hot_low fast_hot_high slow_fast_rc slow_fast_rc_cold}
set benches {sparam noise stability standby wakeup startup}
set variants {
    caurix_lna      benches/crossings.toml
    caurix_lna_diff benches/crossings_diff.toml
}
set out build/crossings

file delete -force $out
file mkdir $out
set status 0
set missed 0
foreach {variant config} $variants {
    foreach corner $corners {
        set log $out/$variant.$corner.log

        # signoff sim exits 1 on a missed row, which is a result here
        set code [catch {exec signoff sim $config {*}$benches --corner $corner --samples 0 -j $jobs \
            --out $out/$variant.$corner > $log 2>@1} message options]
        if {$code} {
            set code [lindex [dict get $options -errorcode] end]
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set closing ""
        regexp -line {^Not a sign-off\. (.*)$} $text -> closing
        puts "$variant at $corner: $closing"
        if {![string is integer -strict $code] || $code > 1 || $closing eq ""} {
            puts "  signoff sim stopped (exit $code), see $log"
            set status 1
            continue
        }

        # each bench ran, and each run printed its figures
        foreach bench $benches {
            set runs [regexp -all -inline -line "^$bench ${corner}( \[^:\]*)?: .*\$" $text]
            set runs [lmap {line suffix} $runs { set line }]
            if {[llength $runs] == 0} {
                puts "  no run of $bench, see $log"
                set status 1
            }
            foreach line $runs {
                if {![regexp "^$bench ${corner}( \[^:\]*)?: \[A-Za-z0-9_\]+=" $line]} {
                    puts "  run failed: $line"
                    set status 1
                }
            }
        }

        # every row, met, missed or not measured
        set rows [regexp -all -inline -line {^row ([^,]*), ([^:]*): (.*)$} $text]
        if {[llength $rows] == 0} {
            puts "  no row was judged, see $log"
            set status 1
        }
        foreach {line row state figure} $rows {
            set state [string map {" on the schematic" ""} $state]
            puts [format "  %-24s %-13s %s" $row $state $figure]
            if {$state eq "missed"} { incr missed }
            if {$state eq "not measured"} { set status 1 }
        }
    }
}
puts "$missed rows missed; logs in $out"
exit $status
