#!/usr/bin/env tclsh
# Tests of the model's fit, compression point and figures, and of the Verilog-A
# stage against the fit's own equations and its collector knee. Misses are
# listed in tests/misses.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
set osdi [file join $root build model caurix_stage.osdi]
set omega [expr {2*acos(-1)*79e9}]

source [file join $root tests report.tcl]

# known stages come back from their own Y
set names {rb re rc cpi cmu ccs tau}
foreach {name known} {
    fit_stage {7 5 1 100e-15 14e-15 4e-15 0.2e-12}
    fit_stage_wired {3.6 4 2.6 71e-15 13e-15 13e-15 0.19e-12}
} {
    set gm 0.25
    set gpi [expr {$gm/700}]
    set fitted [fit [stage_y $known $gm $gpi $omega] $gm $gpi $omega]
    set problems {}
    foreach parameter $names a $known b $fitted {
        if {abs($b/$a - 1) > 1e-3} { lappend problems "$parameter [format %.4g $b], wanted [format %.4g $a]" }
    }
    result $name $problems
}

# singular matrix in an ngspice log
set recovered "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node q.x1#emitter\nNote: Dynamic gmin stepping completed\nic1 = 1e-3"
set unrecovered "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node q.x1#emitter\nic1 = 1e-3"
set later "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node q.x1#emitter"
result singular_recovered [expr {[unrecovered_singular $recovered line] ? {"read as a failure"} : {}}]
result singular_unrecovered [expr {[unrecovered_singular $unrecovered line] ? {} : {"read as a pass"}}]
result singular_after_stepping [expr {[unrecovered_singular $later line] ? {} : {"read as a pass"}}]

# compression point
set powers {-50 -30 -20 -10}
result ip1db_between [expr {abs([ip1db $powers {20 19.8 19.4 17.4}] + 18) < 1e-9 ? {} : {"wrong interpolation"}}]
result ip1db_none [expr {[ip1db $powers {20 20.1 20.3 20.2}] eq "" ? {} : {"a point without compression"}}]

# a figure against its known value, or the error it must raise
proc known {name command wanted} {
    if {[catch {uplevel #0 $command} value]} {
        result $name [list "error: $value"]
    } elseif {abs($value - $wanted) > 1e-9} {
        result $name [list "[format %.6g $value], wanted $wanted"]
    } else {
        result $name {}
    }
}
proc refused {name command} {
    if {[catch {uplevel #0 $command} value]} {
        result $name {}
    } else {
        result $name [list "gave $value from a bad input"]
    }
}

# gain error, either way round
known gain_error_model_high {gain_error 23.5 22.0} 1.5
known gain_error_model_low {gain_error 22.0 23.5} 1.5
refused gain_error_empty {gain_error "" 22.0}
refused gain_error_nan {gain_error 23.5 nan}
refused gain_error_garbled {gain_error 23.5 1.2.3}

# largest output power, first or last in the sweep
known output_max_last {output_max {-30 -20 -10} {20 19 17}} 7
known output_max_last_reversed {output_max {-10 -20 -30} {17 19 20}} 7
known output_max_first {output_max {-30 -20} {40 18}} 10
known output_max_first_reversed {output_max {-20 -30} {18 40}} 10
refused output_max_short {output_max {-30 -20 -10} {20 19}}
refused output_max_empty {output_max {} {}}
refused output_max_garbled {output_max {-30 -20} {20 x}}

# one ngspice deck with the compiled stage in build/tests/NAME; its log, or
# an error
proc va_run {name deck} {
    global root osdi
    if {![file exists $osdi]} { error "no $osdi, run make model" }
    set dir [file join $root build tests $name]
    file delete -force $dir
    file mkdir $dir
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\nset numdgt=10\nosdi '$osdi'"
    close $out
    set out [open [file join $dir run.sp] w]
    puts $out $deck
    close $out
    if {[catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"}]} {
        error "ngspice failed, see $dir/run.log"
    }
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    return $log
}

# printed values of NAMES in a log, or an error
proc va_values {log names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)\\s*$" $log -> value]
            || ![string is double -strict $value]} {
            error "no $name in the log"
        }
        lappend values $value
    }
    return $values
}

# Verilog-A stage against stage_y, biased exactly at ic0
proc va_stage {} {
    global omega
    set p {7 5 1 100e-15 14e-15 4e-15 0.2e-12}
    lassign $p rb re rc cpi cmu ccs tau
    set ic0 6e-3
    set bf 700
    set vbe0 0.85
    set temp 27
    set vt [expr {1.380649e-23*($temp + 273.15)/1.602176634e-19}]
    set ib [expr {$ic0/$bf}]
    set vb [expr {$vbe0 + $ib*$rb + ($ic0 + $ib)*$re}]

    set deck "* caurix_stage Y at 79 GHz
.model stage caurix_stage ic0=$ic0 vbe0=$vbe0 n=1 bf=$bf rb=$rb re=$re rc=$rc cpi=$cpi cmu=$cmu ccs=$ccs tau=$tau
.temp $temp
Vb b 0 dc $vb ac 0
Vc c 0 dc 1 ac 0
n1 c b 0 stage
.control
op
let ic = -i(Vc)
print ic
alter Vb acmag = 1
ac lin 1 79G 79G
let y11 = -i(Vb)
let y21 = -i(Vc)
print real(y11) imag(y11) real(y21) imag(y21)
alter Vb acmag = 0
alter Vc acmag = 1
ac lin 1 79G 79G
let y12 = -i(Vb)
let y22 = -i(Vc)
print real(y12) imag(y12) real(y22) imag(y22)
.endc
.end"
    if {[catch {va_values [va_run model_stage $deck] {ic real(y11) imag(y11) real(y21) imag(y21) real(y12) imag(y12) real(y22) imag(y22)}} values]} {
        return [list $values]
    }
    lassign $values ic y11r y11i y21r y21i y12r y12i y22r y22i
    set problems {}
    if {abs($ic/$ic0 - 1) > 1e-4} { lappend problems "ic [format %.5g $ic], wanted $ic0" }
    set simulated [list [list $y11r $y11i] [list $y12r $y12i] [list $y21r $y21i] [list $y22r $y22i]]
    set expected [stage_y $p [expr {$ic0/$vt}] [expr {$ib/$vt}] $omega]
    foreach element {y11 y12 y21 y22} a $simulated b $expected {
        if {[cabs [c- $a $b]] > 1e-3*[cabs $b] + 1e-6} {
            lappend problems "$element $a, the fit's equations give $b"
        }
    }
    return $problems
}
result va_stage [va_stage]

# Collector knee at DC: Ic = iforward tanh(Vce / (vt + rsat iforward)), at the
# bias below, at and above the knee, reversed, and driven 60 mV harder. The
# base current and the access resistances are made negligible.
proc va_knee {} {
    set ic0 6e-3
    set vbe0 0.85
    set rsat 7.5
    set temp 27
    set vt [expr {1.380649e-23*($temp + 273.15)/1.602176634e-19}]
    set knee [expr {$vt + $rsat*$ic0}]
    set points [list 0 [expr {$knee/2}] 0 $knee 0 [expr {3*$knee}] 0 [expr {-$knee}] 0.06 0.2]

    set deck "* caurix_stage collector knee
.model stage caurix_stage ic0=$ic0 vbe0=$vbe0 n=1 bf=1e9 rb=7 re=1e-4 rc=1e-4 cpi=1e-13 cmu=1e-14 ccs=4e-15 tau=2e-13 rsat=$rsat
.temp $temp
Vb b 0 dc $vbe0
Vc c 0 dc 1
n1 c b 0 stage
.control
"
    set names {}
    set expected {}
    foreach {drive vce} $points {
        set n [expr {[llength $names] + 1}]
        append deck "alter Vb dc = [expr {$vbe0 + $drive}]\nalter Vc dc = $vce\nop\nlet ic$n = -i(Vc)\nprint ic$n\n"
        lappend names ic$n
        set forward [expr {$ic0*exp($drive/$vt)}]
        lappend expected [expr {$forward*tanh($vce/($vt + $rsat*$forward))}]
    }
    append deck ".endc\n.end"
    if {[catch {va_values [va_run model_knee $deck] $names} values]} {
        return [list $values]
    }
    set problems {}
    foreach {drive vce} $points name $names a $values b $expected {
        if {abs($a - $b) > 1e-3*abs($b)} {
            lappend problems "$name at [format %.4f $vce] V: [format %.5g $a] A, wanted [format %.5g $b] A"
        }
    }
    return $problems
}
result va_knee [va_knee]

# Collector knee fit: the model's own curves with a known rsat come back,
# from the equation and from the compiled stage fed a fixed base current
proc knee_points {rsat vt flat} {
    set points {}
    for {set step 0} {$step <= 240} {incr step} {
        set vce [expr {$step*0.005}]
        lappend points [list $vce [expr {$flat*tanh($vce/($vt + $rsat*$flat))}]]
    }
    return $points
}
foreach {name rsat} {knee_fit_stage 12.8 knee_fit_sharp 5} {
    set vt 0.02569
    set curves [list [knee_points $rsat $vt 6.4e-3] [knee_points $rsat $vt 19.2e-3]]
    if {[catch {knee_fit $curves $vt} fitted]} {
        result $name [list "error: $fitted"]
    } elseif {abs($fitted/$rsat - 1) > 0.01} {
        result $name [list "rsat [format %.4g $fitted], wanted $rsat"]
    } else {
        result $name {}
    }
}

# The access resistances are those of a fitted stage, and they must not
# move the knee.
proc va_knee_fit {} {
    set ic0 6e-3
    set bf 650
    set rsat 12.8
    set temp 27
    set vt [expr {1.380649e-23*($temp + 273.15)/1.602176634e-19}]
    set ib [expr {$ic0/$bf}]
    set deck "* caurix_stage collector knee at a fixed base current
.model stage caurix_stage ic0=$ic0 vbe0=0.85 n=1 bf=$bf rb=3 re=5.1 rc=9.9 cpi=1e-13 cmu=1e-14 ccs=2e-14 tau=3e-13 rsat=$rsat
.temp $temp
Ib 0 b dc $ib
Vc c 0 dc 1.15
n1 c b 0 stage
.control
dc Vc 1.15 0.005 -0.005
let knee_ic = -i(Vc)
wrdata bias.dat knee_ic
alter Ib dc = [expr {3*$ib}]
dc Vc 1.15 0.005 -0.005
let knee_ic = -i(Vc)
wrdata high.dat knee_ic
.endc
.end"
    if {[catch {
        va_run model_knee_fit $deck
        set dir [file join $::root build tests model_knee_fit]
        knee_fit [list [knee_curve $dir/bias.dat] [knee_curve $dir/high.dat]] $vt
    } fitted]} {
        return [list "error: $fitted"]
    }
    if {abs($fitted/$rsat - 1) > 0.01} { return [list "rsat [format %.4g $fitted], wanted $rsat"] }
    return {}
}
result va_knee_fit [va_knee_fit]

# a knee fit from missing, short or garbled curves must fail
set knee_bias [knee_points 12.8 0.02569 6.4e-3]
set knee_high [knee_points 12.8 0.02569 19.2e-3]
refused knee_fit_no_curves {knee_fit {} 0.02569}
refused knee_fit_one_point [list knee_fit [list [lrange $knee_bias end end] $knee_high] 0.02569]
refused knee_fit_garbled [list knee_fit [list [lreplace $knee_bias 40 40 {0.2 x}] $knee_high] 0.02569]
refused knee_fit_nan [list knee_fit [list [lreplace $knee_bias 40 40 {0.2 nan}] $knee_high] 0.02569]
refused knee_fit_no_knee [list knee_fit [list [lrange $knee_bias 100 end] $knee_high] 0.02569]
refused knee_fit_no_current [list knee_fit [list [lmap point $knee_bias {list [lindex $point 0] 0}] $knee_high] 0.02569]
refused knee_curve_missing [list knee_curve [file join $root tests cases knee_none.dat]]
refused knee_curve_garbled [list knee_curve [file join $root tests cases knee_garbled.dat]]

puts "model tests: $count cases, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
