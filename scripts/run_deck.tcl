#!/usr/bin/env tclsh
# Run one of our own decks outside sign-off at one locked corner.
# usage: tclsh scripts/run_deck.tcl benches/NAME.sp CORNER

lassign $argv deck corner
if {$deck eq "" || $corner eq ""} {
    puts stderr "usage: tclsh scripts/run_deck.tcl DECK CORNER"
    exit 2
}
set root [file normalize [file dirname [file dirname [info script]]]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# corner from the locked limits
set found 0
set fields {}
set handle [open [file join $root signoff caurix.limits.toml]]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq {[[corner]]}} {
        if {[dict exists $fields name] && [dict get $fields name] eq $corner} { set found 1; break }
        set fields {}
        continue
    }
    if {[regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*$} $line -> key value]} {
        dict set fields $key $value
    }
    if {[regexp {^\s*\[\[spec\]\]} $line]} {
        if {[dict exists $fields name] && [dict get $fields name] eq $corner} { set found 1 }
        break
    }
}
close $handle
if {!$found} {
    puts stderr "no corner $corner in signoff/caurix.limits.toml"
    exit 2
}
set process [dict get $fields process]
set res typ; set cap typ; set hbt typ
foreach key {res cap hbt} {
    if {[dict exists $fields $key]} { set $key [dict get $fields $key] }
}

# run folder
set name [file rootname [file tail $deck]]
set dir [file join $root build hand $name $corner]
file mkdir $dir
set out [open [file join $dir .spiceinit] w]
puts $out "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $out "osdi '[file join $kit osdi $model.osdi]'"
}
close $out

# deck with the corner's header
set handle [open [file join $root $deck]]
set lines [split [read $handle] \n]
close $handle
set out [open [file join $dir run.sp] w]
puts $out [lindex $lines 0]
foreach {file section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
        cornerRES.lib res_$res cornerCAP.lib cap_$cap cornerHBT.lib hbt_$hbt cornerDIO.lib dio_$process] {
    puts $out ".lib [file join $kit models $file] $section"
}
puts $out ".temp [dict get $fields temp]"
puts $out ".param vdd=[dict get $fields vdd]"
foreach cell {inductor pad stage ptat startup enable} {
    puts $out ".include [file join $root spice caurix_$cell.spice]"
}
set benches [file join $root benches]
foreach line [lrange $lines 1 end] {
    if {[regexp {^\s*\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
        set line ".include [file normalize [file join $benches $path]]"
    }
    puts $out $line
}
close $out

cd $dir
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    puts stderr "ngspice failed on $deck at $corner, see [file join $dir run.log]"
    exit 1
}
set handle [open run.log]
set log [read $handle]
close $handle
set figures 0
foreach line [split $log \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line]} {
        puts "$corner: [string trim $line]"
        incr figures
    }
}
if {[regexp -nocase {error|timestep too small} $log] || $figures == 0} {
    puts stderr "$deck at $corner printed no figure or an error, see [file join $dir run.log]"
    exit 1
}
