#!/usr/bin/env tclsh
# Touchstone files of the amplifier at each corner, for system simulation

source [file join [file dirname [info script]] scratch.tcl]
cd $scratch::root

set corners {typical slow fast slow_cold fast_slow_rc}
if {[llength $argv] > 0} { set corners $argv }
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
foreach corner $corners { file delete [file join $out caurix_$corner.s2p] }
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
    if {![regexp -nocase {^#\s+([kmg]?)hz\s+s\s+(ri|ma|db)\s+r\s+50(\.0*)?$} [string trim $options] -> prefix]} {
        scratch::fail "$source: option line \"$options\" is not a 50 ohm S-parameter line"
    }
    set scale [dict get {"" 1 k 1e3 m 1e6 g 1e9} [string tolower $prefix]]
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

    # rising frequency, no step over 0.1 GHz from 70 to 90 GHz
    set previous ""
    set widest 0
    foreach line $data {
        set frequency [expr {[lindex $line 0] * $scale}]
        if {$previous ne ""} {
            if {$frequency <= $previous} {
                scratch::fail "$source: [lindex $line 0] does not follow [expr {$previous / $scale}]"
            }
            if {$frequency > 70e9 && $previous < 90e9} {
                set widest [expr {max($widest, $frequency - $previous)}]
            }
        }
        set previous $frequency
    }
    set first [expr {[lindex $data 0 0] * $scale}]
    if {$first > 70e9 || $previous < 90e9} {
        scratch::fail "$source covers [expr {$first / 1e9}] to [expr {$previous / 1e9}] GHz, not 70 to 90 GHz"
    }
    if {$widest > 0.1001e9} {
        scratch::fail "$source steps [expr {$widest / 1e9}] GHz between 70 and 90 GHz"
    }

    set target [file join $out caurix_$corner.s2p]
    file copy -force $source $target
    puts "$target: [llength $data] points, [expr {$widest / 1e9}] GHz steps in 70 to 90 GHz, $options"
}
