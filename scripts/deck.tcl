# Kit header and run folder for our own decks outside sign-off.

namespace eval deck {
    variable root [file normalize [file dirname [file dirname [info script]]]]
}

# corner fields from the locked limits
proc deck::corner {name} {
    variable root
    set fields {}
    set handle [open [file join $root signoff caurix.limits.toml]]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]} || [string match {\[*} $line]} {
            if {[dict exists $fields name] && [dict get $fields name] eq $name} { return $fields }
            set fields {}
            continue
        }
        if {[regexp {^(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
            dict set fields $key $value
        }
    }
    if {[dict exists $fields name] && [dict get $fields name] eq $name} { return $fields }
    error "no corner $name in signoff/caurix.limits.toml"
}

# folder with .spiceinit and run.sp: the deck with the corner's models and our leaf blocks
proc deck::prepare {deckpath corner dir} {
    variable root
    set fields [corner $corner]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $kit]} { error "no ngspice models under $kit" }
    set process [dict get $fields process]
    foreach key {res cap hbt} {
        set $key typ
        if {[dict exists $fields $key]} { set $key [dict get $fields $key] }
    }

    file mkdir $dir
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi '[file join $kit osdi $model.osdi]'"
    }
    close $out

    set handle [open $deckpath]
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
    if {[dict exists $fields params]} {
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*([^,\s\}]+)} [dict get $fields params]] {
            puts $out ".param $name=$value"
        }
    }
    foreach cell {inductor transformer pad stage ptat startup enable core} {
        puts $out ".include [file join $root spice caurix_$cell.spice]"
    }

    puts $out [absolute [lrange $lines 1 end] $deckpath]
    close $out
}

# deck lines with every relative include made absolute from the deck's folder
proc deck::absolute {lines deckpath} {
    set home [file dirname [file normalize $deckpath]]
    set fixed {}
    foreach line $lines {
        if {[regexp {^(\s*\.include\s+)(\S+)(.*)$} $line -> head path tail] && [file pathtype $path] eq "relative"} {
            set line "$head[file normalize [file join $home $path]]$tail"
        }
        lappend fixed $line
    }
    return [join $fixed \n]
}

# figures printed as name = number
proc deck::figures {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+]?[0-9.]+([eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}
