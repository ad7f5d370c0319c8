#!/usr/bin/env tclsh
# Touchstone files of the amplifier at each corner, for system simulation

source [file join [file dirname [info script]] scratch.tcl]
cd $scratch::root

set corners {typical slow fast slow_cold fast_slow_rc}
set out build/touchstone
set config build/touchstone.toml

# configuration
scratch::config $config scripts/touchstone.tcl $corners {[[bench]]
name = "touchstone"
deck = "benches/touchstone.sp"

[[spec]]
name = "touchstone_points"
figure = "touchstone.points"
min = 2
about = "frequency points in the Touchstone file"}

# runs
file mkdir $out
file delete {*}[glob -nocomplain -directory $out caurix_*.s2p]
scratch::simulate $config touchstone $corners 3 $out/sim $out/sim.log

# files
foreach corner $corners {
    set dir [scratch::run $out/sim touchstone $corner]
    set source [file join $dir caurix.s2p]
    if {![file exists $source]} {
        scratch::fail "no Touchstone file at $corner, see [file join $dir run.log]"
    }
    set handle [open $source]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set options [lsearch -inline -regexp $lines {^#}]
    if {![regexp -nocase {^#\s+[kmg]?hz\s+s\s+(ri|ma|db)\s+r\s+50(\.0*)?$} [string trim $options]]} {
        scratch::fail "$source: option line \"$options\" is not a 50 ohm S-parameter line"
    }
    set data {}
    foreach line $lines {
        if {$line eq "" || [string match {[!#]*} $line]} { continue }
        if {[llength $line] != 9} {
            scratch::fail "$source: \"$line\" is not 9 columns"
        }
        lappend data $line
    }
    if {[llength $data] < 2} {
        scratch::fail "$source has [llength $data] frequency points"
    }

    set target [file join $out caurix_$corner.s2p]
    file copy -force $source $target
    puts "$target: [llength $data] points, $options"
}
