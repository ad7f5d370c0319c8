#!/usr/bin/env tclsh
# The differential variant with the transformer's coupling and capacitances
# moved about their stated and computed values, at typical and fast_slow_rc

source [file join [file dirname [info script]] scratch.tcl]
cd $scratch::root

set corners {typical fast_slow_rc}
set out build/balun_sweep
set jobs 4

# k, then the interwinding and substrate capacitances as factors on the computed values
set cases {
    {0.70 1.0 1.0}
    {0.60 1.0 1.0}
    {0.65 1.0 1.0}
    {0.75 1.0 1.0}
    {0.70 0.7 1.0}
    {0.70 1.3 1.0}
    {0.70 1.0 0.7}
    {0.70 1.0 1.3}
    {0.70 0.7 0.7}
    {0.70 1.3 1.3}
    {0.60 1.3 1.3}
    {0.75 0.7 0.7}
}

# figure, sense, limit, printed heading
set figures {
    gain_min_db min 12 gain
    amplitude_balance_db max 1 amplitude
    phase_balance_deg max 10 phase
    cmrr_db min 20 rejection
    mu_stage2 min 1.0001 stage2_mu
}

set rows {[[bench]]
name = "sparam"
deck = "benches/diff/sparam.sp"

[[bench]]
name = "stability"
deck = "benches/diff/stability.sp"

[[spec]]
name = "sweep_gain"
figure = "sparam.gain_min_db"
min = 12
unit = "dB"
about = "smallest Sds21, 76 to 81 GHz"

[[spec]]
name = "sweep_stage2_mu"
figure = "stability.mu_stage2"
min = 1.0001
about = "smallest mu of stage 2 in place, 1 to 200 GHz"}

# the transformer with the case's defaults, beside the other library cells
proc library {dir k cc csub} {
    set handle [open spice/caurix_transformer.spice]
    set text [read $handle]
    close $handle
    set header {k=0.7 cc_scale=1 csub_scale=1}
    if {[string first $header $text] < 0} {
        scratch::fail "spice/caurix_transformer.spice has no \"$header\" to sweep"
    }
    set text [string map [list $header "k=$k cc_scale=$cc csub_scale=$csub"] $text]
    file mkdir $dir
    set handle [open [file join $dir caurix_transformer.spice] w]
    puts -nonewline $handle $text
    close $handle
    foreach cell {caurix_inductor caurix_pad} {
        file copy -force spice/$cell.spice $dir
    }
}

file delete -force $out
file mkdir $out
set lines {}
set failures 0
set missed 0
set number 0
foreach case $cases {
    lassign $case k cc csub
    incr number
    set dir $out/case_$number
    library $dir/spice $k $cc $csub

    # configuration of the variant, its library taken from the case
    set config $out/case_$number.toml
    scratch::config $config scripts/balun_sweep.tcl $corners $rows {} signoff/caurix_diff.toml
    set handle [open $config]
    set text [read $handle]
    close $handle
    set library {schematic = "spice/{cell}.spice"}
    if {[string first $library $text] < 0} {
        scratch::fail "$config: no $library line to point at the case"
    }
    set text [string map [list $library "schematic = \"$dir/spice/{cell}.spice\""] $text]
    set handle [open $config w]
    puts -nonewline $handle $text
    close $handle

    scratch::simulate $config {sparam stability} $corners $jobs $dir/sim $dir/sim.log {--samples 0}
    foreach corner $corners {
        set line [format "%-5s %-4s %-4s %-13s" $k $cc $csub $corner]
        set verdict met
        foreach {figure sense limit heading} $figures {
            set bench [expr {$figure eq "mu_stage2" ? "stability" : "sparam"}]
            set log [file join [scratch::run $dir/sim $bench $corner] run.log]

            # the worst of every value printed, as the rows judge them
            set values [scratch::values $log $figure]
            if {[llength $values] == 0} {
                append line [format " %10s" none]
                set verdict FAIL
                incr failures
                continue
            }
            set worst [expr {$sense eq "min" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
            append line [format " %10.3f" $worst]
            if {($sense eq "min" && $worst < $limit) || ($sense eq "max" && $worst > $limit)} {
                set verdict missed
            }
        }
        if {$verdict eq "missed"} { incr missed }
        lappend lines "$line  $verdict"
    }
}

# every case, failures too
set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}
set heading [format "%-5s %-4s %-4s %-13s" k cc csub corner]
foreach {figure sense limit name} $figures {
    append heading [format " %10s" $name]
}
set report [list "make balun_sweep at $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1], extracted core and stage" \
    "cc and csub are factors on the computed capacitances; limits: gain >= 12 dB, amplitude <= 1 dB, phase <= 10 deg, rejection >= 20 dB, stage 2 mu > 1" \
    $heading {*}$lines \
    "[llength $lines] runs, $missed missed a limit, $failures figures not printed"]
set handle [open $out/result.txt w]
puts $handle [join $report \n]
close $handle
puts [join $report \n]
exit [expr {$failures > 0}]
