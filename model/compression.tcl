#!/usr/bin/env tclsh
# The transistor amplifier driven at the model's IP1dB, at typical and at the
# two corners nearest the stretch limit

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts scratch.tcl]
cd $scratch::root
set out build/compression
set corners {typical fast fast_slow_rc}
set window {0.5 1.5}
# --schematic, for a tree whose core layout is not current
set options [expr {"--schematic" in $argv ? {--schematic} : {}}]
file mkdir $out
file delete -force $out/result.txt

# A failure at one corner is recorded and the others still run.
proc scratch::fail {message} {
    error $message
}

# the model's IP1dB at each corner
set failure ""
if {[catch {scratch::simulate signoff/caurix.toml model $corners 2 $out/model $out/model.log $options} message]} {
    set failure "no model run ($message)"
}
foreach corner $corners {
    if {$failure ne ""} {
        set result($corner) $failure
    } elseif {[catch {scratch::value $out/model/spec/model/$corner/command.log ip1db_dbm} value]} {
        set result($corner) "no model IP1dB ($value)"
    } else {
        set ip1db($corner) $value
    }
}

# the transistors at that drive, one run a corner
scratch::config $out/check.toml model/compression.tcl $corners [format {[[bench]]
name = "compression"
deck = "benches/compression.sp"
minutes = 20

[[spec]]
name = "compression"
figure = "compression.compression_db"
min = %s
max = %s
unit = "dB"
about = "transistor gain compression at the model's IP1dB, 1 dB predicted"} {*}$window]

foreach corner $corners {
    if {![info exists ip1db($corner)]} { continue }
    set check $out/check_$corner
    if {[catch {
        scratch::simulate $out/check.toml compression $corner 1 $check $check.log \
            [list {*}$options --at pin_dbm=$ip1db($corner)]
        set runs [glob -nocomplain -tails -directory $check/spec/compression ${corner}_*]
        if {[llength $runs] != 1} { error "[llength $runs] runs of compression at $corner in $check" }
        scratch::value [scratch::run $check compression [lindex $runs 0]]/run.log compression_db
    } value]} {
        set result($corner) [format "model IP1dB %.2f dBm, no transistor compression (%s)" $ip1db($corner) $value]
        continue
    }
    set compression($corner) $value
    lassign $window low high
    set verdict [expr {$value >= $low && $value <= $high ? "pass" : "FAIL"}]
    set result($corner) [format "model IP1dB %.2f dBm, transistor compression there %.2f dB, %s" \
        $ip1db($corner) $value $verdict]
}

# every corner's line, failures too
set commit [string trim [exec git rev-parse HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}
set netlist [expr {$options eq "" ? "extracted core and stage" : "schematic core and stage"}]
set lines [list [format "make compression at %s, %s, %s; window %s to %s dB" \
    [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] $commit $netlist {*}$window]]
set failed 0
foreach corner $corners {
    if {![info exists compression($corner)] || ![string match *pass $result($corner)]} { incr failed }
    lappend lines "$corner: $result($corner)"
}
set handle [open $out/result.txt w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
if {$failed} {
    puts stderr "compression: $failed of [llength $corners] corners outside $window dB or not measured, see $out/result.txt"
    exit 1
}
