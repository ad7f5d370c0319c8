#!/usr/bin/env tclsh
# Small-signal figures with one stage's collector current 20% below or above nominal

source [file join [file dirname [info script]] scratch.tcl]
cd $scratch::root

set corners {typical fast_slow_rc}
set stages {1 2 3}
set scales {0.8 1.2}
set benches {sparam noise stability}
set out build/stage_sweep
set variants {
    caurix_lna      signoff/caurix.toml      benches
    caurix_lna_diff signoff/caurix_diff.toml benches/diff
}
# row, and the file that holds it ("" for the variant's configuration)
set rows {
    gain signoff/caurix.limits.toml
    input_match signoff/caurix.limits.toml
    noise_figure signoff/caurix.limits.toml
    stability_k signoff/caurix.limits.toml
    stability_mu signoff/caurix.limits.toml
    stage1_k "" stage1_mu ""
    stage2_k "" stage2_mu ""
    stage3_k "" stage3_mu ""
}
# The achieved change of the moved stage's current must be within this many
# percentage points of 20%.
set window 2.0

# A row's figure, limits and unit, read from its sign-off block; the block
# less its corners and samples goes into the scratch configuration.
proc row {path name} {
    set block [lindex [scratch::blocks $path {[[spec]]} $name] 0]
    set kept {}
    set row [dict create name $name min "" max "" unit ""]
    foreach line [split $block \n] {
        if {[regexp {^(corners|reason|samples)\s*=} $line]} { continue }
        lappend kept $line
        if {[regexp {^(figure|unit)\s*=\s*"([^"]*)"} $line -> key value]} { dict set row $key $value }
        if {[regexp {^(min|max)\s*=\s*(\S+)} $line -> key value]} { dict set row $key $value }
    }
    if {![dict exists $row figure]} { scratch::fail "row $name in $path names no figure" }
    dict set row block [join $kept \n]
    return $row
}

# every value printed as NAME = number in the log at PATH, at least one
proc values {path name} {
    set found [scratch::values $path $name]
    if {[llength $found] == 0} { scratch::fail "no $name in $path" }
    return $found
}

# the value of ROW that is nearest to failing, and whether it meets the row
proc judge {row found} {
    if {[dict get $row min] ne ""} {
        set worst [tcl::mathfunc::min {*}$found]
        return [list $worst [expr {$worst >= [dict get $row min]}]]
    }
    set worst [tcl::mathfunc::max {*}$found]
    return [list $worst [expr {$worst <= [dict get $row max]}]]
}

proc limit {row} {
    if {[dict get $row min] ne ""} { return ">= [dict get $row min]" }
    return "<= [dict get $row max]"
}

# run folder of a case as signoff names it: "typical" or
# "typical_sweep_scale_0.8_sweep_stage_1.0"
proc folder {corner case} {
    if {$case eq "nominal"} { return $corner }
    lassign $case stage scale
    return "${corner}_sweep_scale_${scale}_sweep_stage_[format %.1f $stage]"
}

proc label {case} {
    if {$case eq "nominal"} { return nominal }
    lassign $case stage scale
    return [format "Ic%d %+.0f%%" $stage [expr {100 * ($scale - 1)}]]
}

set cases [list nominal]
foreach stage $stages {
    foreach scale $scales { lappend cases [list $stage $scale] }
}

if {[catch {exec git rev-parse --short HEAD} commit]} { set commit "unknown" }
if {[catch {exec git status --porcelain} changes]} {
    set tree "working tree unknown"
} elseif {$changes eq ""} {
    set tree "clean working tree"
} else {
    set tree "working tree with [llength [split $changes \n]] changed or new files"
}
set report [list "Stage current sweep at commit $commit, $tree" ""]
set misses {}
set unset {}

file mkdir $out
foreach {variant source deck_folder} $variants {
    # configuration
    set body {}
    foreach bench $benches {
        lappend body "\[\[bench\]\]\nname = \"$bench\"\ndeck = \"$deck_folder/sweep_$bench.sp\""
    }
    set judged {}
    foreach {name path} $rows {
        if {$path eq ""} { set path $source }
        set row [row $path $name]
        lappend judged $row
        lappend body [dict get $row block]
    }
    set config $out/$variant.toml
    scratch::config $config scripts/stage_sweep.tcl $corners [join $body \n\n] {} $source

    # runs
    file mkdir $out/$variant
    set moved [list --at sweep_stage=[join $stages ,] --at sweep_scale=[join $scales ,]]
    scratch::simulate $config $benches $corners 2 $out/$variant/nominal $out/$variant/nominal.log {--samples 0}
    scratch::simulate $config $benches $corners 2 $out/$variant/moved $out/$variant/moved.log [list --samples 0 {*}$moved]
    # signoff names the cells that it simulated from their schematics
    set handle [open $out/$variant/nominal.log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^Not a sign-off\. Schematic of ([^;]*)} $text -> plain]} { set plain none }
    set netlist "schematic: $plain, every other cell extracted"

    foreach corner $corners {
        # figures of each case
        foreach case $cases {
            set sim [expr {$case eq "nominal" ? "$out/$variant/nominal" : "$out/$variant/moved"}]
            foreach bench $benches {
                set log($case,$bench) [file join [scratch::run $sim $bench [folder $corner $case]] run.log]
            }
            foreach stage $stages {
                set current($case,$stage) [lindex [values $log($case,sparam) ic${stage}_ma] end]
            }
            foreach row $judged {
                set name [dict get $row name]
                lassign [split [dict get $row figure] .] bench figure
                set result($case,$name) [judge $row [values $log($case,$bench) $figure]]
            }
        }

        # achieved change of the moved stage's current, in every bench's operating point
        foreach case [lrange $cases 1 end] {
            lassign $case stage scale
            set wanted [expr {100 * ($scale - 1)}]
            set change($case) [expr {100 * ($current($case,$stage) / $current(nominal,$stage) - 1)}]
            foreach bench $benches {
                set moved_ic [lindex [values $log($case,$bench) ic${stage}_ma] end]
                set nominal_ic [lindex [values $log(nominal,$bench) ic${stage}_ma] end]
                set achieved [expr {100 * ($moved_ic / $nominal_ic - 1)}]
                if {abs($achieved - $wanted) > $window} {
                    lappend unset [format "%s %s %s, %s: Ic%d changed by %.2f%%, not %.0f%% within %.0f points" \
                        $variant $corner [label $case] $bench $stage $achieved $wanted $window]
                }
            }
        }

        # table, one column a case
        set width 11
        set line [format "%-20s %-10s" figure limit]
        foreach case $cases { append line [format " %${width}s" [label $case]] }
        lappend report "$variant at $corner ($netlist)" $line
        foreach stage $stages {
            set line [format "%-20s %-10s" "Ic$stage (mA)" ""]
            foreach case $cases { append line [format " %${width}.4f" $current($case,$stage)] }
            lappend report $line
        }
        set line [format "%-20s %-10s" "Ic change (%)" [format "20 +- %g" $window]]
        append line [format " %${width}s" ""]
        foreach case [lrange $cases 1 end] { append line [format " %${width}.2f" $change($case)] }
        lappend report $line
        foreach row $judged {
            set name [dict get $row name]
            set unit [dict get $row unit]
            set line [format "%-20s %-10s" [expr {$unit eq "" ? $name : "$name ($unit)"}] [limit $row]]
            foreach case $cases {
                lassign $result($case,$name) value met
                append line [format " %${width}s" [format %.4g $value][expr {$met ? " " : "*"}]]
                if {!$met} {
                    lappend misses [format "%s %s %s: %s %.4g %s (%s)" $variant $corner [label $case] \
                        $name $value $unit [limit $row]]
                }
            }
            lappend report $line
        }
        lappend report ""
    }
}

lappend report "* misses its limit" "[llength $misses] figures miss their limits"
foreach line $misses { lappend report "  $line" }
if {[llength $unset] > 0} {
    lappend report "[llength $unset] runs missed their stage current"
    foreach line $unset { lappend report "  $line" }
}

set handle [open $out/result.txt w]
puts $handle [join $report \n]
close $handle
puts [join $report \n]
puts "written to $out/result.txt"
exit [expr {[llength $unset] > 0}]
