#!/usr/bin/env tclsh
# The transistor amplifier of each variant driven at the model's IP1dB, at
# every corner

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts scratch.tcl]
cd $scratch::root
set out build/compression
set corners {typical slow fast slow_cold fast_slow_rc}
set window {0.5 1.5}
# --schematic, for a tree whose core layout is not current
set options [expr {"--schematic" in $argv ? {--schematic} : {}}]
file mkdir $out
file delete -force $out/result.txt

# variant, its configuration and its transistor bench
set variants {
    single {config signoff/caurix.toml deck benches/compression.sp}
    diff {config signoff/caurix_diff.toml deck benches/diff/compression.sp}
}

# A failure at one corner is recorded and the others still run.
proc scratch::fail {message} {
    error $message
}

foreach {variant setup} $variants {
    dict with setup {}
    set base $out/$variant
    file mkdir $base

    # the model's IP1dB at each corner
    set failure ""
    if {[catch {scratch::simulate $config model $corners 2 $base/model $base/model.log $options} message]} {
        set failure "no model run ($message)"
    }
    foreach corner $corners {
        if {$failure ne ""} {
            set result($variant,$corner) $failure
        } elseif {[catch {scratch::value $base/model/spec/model/$corner/command.log ip1db_dbm} value]} {
            set result($variant,$corner) "no model IP1dB ($value)"
        } else {
            set ip1db($variant,$corner) $value
        }
    }

    # the transistors at that drive, one run a corner
    set status [catch {scratch::config $base/check.toml model/compression.tcl $corners [format {[[bench]]
name = "compression"
deck = "%s"
minutes = 20

[[spec]]
name = "compression"
figure = "compression.compression_db"
min = %s
max = %s
unit = "dB"
about = "transistor gain compression at the model's IP1dB, 1 dB predicted"} $deck {*}$window] {} $config} message]
    if {$status} {
        foreach key [array names ip1db $variant,*] {
            set result($key) [format "model IP1dB %.2f dBm, no transistor run (%s)" $ip1db($key) $message]
            unset ip1db($key)
        }
    }

    foreach corner $corners {
        if {![info exists ip1db($variant,$corner)]} { continue }
        set check $base/check_$corner
        if {[catch {
            scratch::simulate $base/check.toml compression $corner 1 $check $check.log \
                [list {*}$options --at pin_dbm=$ip1db($variant,$corner)]
            set runs [glob -nocomplain -tails -directory $check/spec/compression ${corner}_*]
            if {[llength $runs] != 1} { error "[llength $runs] runs of compression at $corner in $check" }
            scratch::value [scratch::run $check compression [lindex $runs 0]]/run.log compression_db
        } value]} {
            set result($variant,$corner) [format "model IP1dB %.2f dBm, no transistor compression (%s)" \
                $ip1db($variant,$corner) $value]
            continue
        }
        set compression($variant,$corner) $value
        lassign $window low high
        set verdict [expr {$value >= $low && $value <= $high ? "pass" : "FAIL"}]
        set result($variant,$corner) [format "model IP1dB %.2f dBm, transistor compression there %.2f dB, %s" \
            $ip1db($variant,$corner) $value $verdict]
    }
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
foreach {variant setup} $variants {
    foreach corner $corners {
        if {![info exists compression($variant,$corner)] || ![string match *pass $result($variant,$corner)]} {
            incr failed
        }
        lappend lines "$variant $corner: $result($variant,$corner)"
    }
}
set handle [open $out/result.txt w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
set total [expr {[llength $corners]*[dict size $variants]}]
if {$failed} {
    puts stderr "compression: $failed of $total variant corners outside $window dB or not measured, see $out/result.txt"
    exit 1
}
