#!/usr/bin/env tclsh
# Shift of the nominal figures from the schematic blocks to the extracted core and stage

source [file join [file dirname [info script]] scratch.tcl]
cd $scratch::root

set corners {typical slow fast slow_cold fast_slow_rc}
set benches {sparam noise stability wakeup}
set rows {gain input_match noise_figure stability_k stability_mu wakeup}
set out build/shift

# runs, both at every corner without samples
file mkdir $out
scratch::simulate signoff/caurix.toml $benches $corners 8 $out/schematic $out/schematic.log {--samples 0 --schematic}
scratch::simulate signoff/caurix.toml $benches $corners 8 $out/extracted $out/extracted.log {--samples 0}

# row,corner -> value
proc values {dir} {
    set path [file join $scratch::root $dir spec values.csv]
    if {![file exists $path]} { scratch::fail "no values in $path" }
    set handle [open $path]
    set lines [lrange [split [string trim [read $handle]] \n] 1 end]
    close $handle
    set found {}
    foreach line $lines {
        lassign [split $line ,] row where value
        dict set found $row,$where $value
    }
    return $found
}

set schematic [values $out/schematic]
set extracted [values $out/extracted]
puts [format "%-14s %-14s %10s %10s %9s" row corner schematic extracted shift]
foreach row $rows {
    foreach corner $corners {
        foreach side {schematic extracted} {
            if {![dict exists [set $side] $row,$corner]} {
                scratch::fail "no $row at $corner in the $side run, see $out/$side.log"
            }
            set value($side) [dict get [set $side] $row,$corner]
        }
        puts [format "%-14s %-14s %10.4g %10.4g %+9.3f" $row $corner $value(schematic) $value(extracted) \
            [expr {$value(extracted) - $value(schematic)}]]
    }
}
