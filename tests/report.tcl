# Known misses and the pass, miss or fail line of each case

set misses {}
set path [file join $root tests misses]
if {[file exists $path]} {
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend misses [lindex $line 0] }
    }
    close $handle
}

set failed 0
set missed 0
set count 0

proc result {name problems} {
    global failed missed count misses
    incr count
    if {[llength $problems] == 0} {
        puts "pass  $name"
    } elseif {$name in $misses} {
        puts "miss  $name (listed in tests/misses): [join $problems {; }]"
        incr missed
    } else {
        puts "FAIL  $name: [join $problems {; }]"
        incr failed
    }
}
