#!/usr/bin/env tclsh
# Run one of our own decks outside sign-off at one locked corner.
# usage: tclsh scripts/run_deck.tcl benches/NAME.sp CORNER

source [file join [file dirname [info script]] deck.tcl]

lassign $argv deckpath corner
if {$deckpath eq "" || $corner eq ""} {
    puts stderr "usage: tclsh scripts/run_deck.tcl DECK CORNER"
    exit 2
}
if {![file exists $deckpath]} {
    puts stderr "no deck $deckpath"
    exit 2
}

set name [file rootname [file tail $deckpath]]
set dir [file join $deck::root build hand $name $corner]
if {[catch {deck::prepare $deckpath $corner $dir} message]} {
    puts stderr $message
    exit 2
}

cd $dir
set status [catch {exec ngspice -b run.sp > run.log 2>@1}]
set handle [open run.log]
set log [read $handle]
close $handle
set figures [deck::figures $log]
dict for {figure value} $figures {
    puts "$corner: $figure = $value"
}
if {$status || [regexp -nocase {error|timestep too small} $log] || [dict size $figures] == 0} {
    puts stderr "$deckpath at $corner failed or printed no figure, see [file join $dir run.log]"
    exit 1
}
