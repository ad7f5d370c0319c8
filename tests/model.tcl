#!/usr/bin/env tclsh
# Tests of the model's fit and compression point, and of the Verilog-A stage
# against the fit's own equations. Misses are listed in tests/misses.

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

# compression point
set powers {-50 -30 -20 -10}
result ip1db_between [expr {abs([ip1db $powers {20 19.8 19.4 17.4}] + 18) < 1e-9 ? {} : {"wrong interpolation"}}]
result ip1db_none [expr {[ip1db $powers {20 20.1 20.3 20.2}] eq "" ? {} : {"a point without compression"}}]

# Verilog-A stage against stage_y, biased exactly at ic0
proc va_stage {} {
    global root osdi omega
    if {![file exists $osdi]} { return [list "no $osdi, run make model"] }
    set dir [file join $root build tests model_stage]
    file delete -force $dir
    file mkdir $dir
    set p {7 5 1 100e-15 14e-15 4e-15 0.2e-12}
    lassign $p rb re rc cpi cmu ccs tau
    set ic0 6e-3
    set bf 700
    set vbe0 0.85
    set temp 27
    set vt [expr {1.380649e-23*($temp + 273.15)/1.602176634e-19}]
    set ib [expr {$ic0/$bf}]
    set vb [expr {$vbe0 + $ib*$rb + ($ic0 + $ib)*$re}]

    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1\nset numdgt=10\nosdi '$osdi'"
    close $out
    set out [open [file join $dir run.sp] w]
    puts $out "* caurix_stage Y at 79 GHz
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
    close $out
    if {[catch {exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"}]} {
        return [list "ngspice failed, see $dir/run.log"]
    }
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    set values {}
    foreach name {ic real(y11) imag(y11) real(y21) imag(y21) real(y12) imag(y12) real(y22) imag(y22)} {
        if {![regexp -line "^[string map {( \\( ) \\)} $name] = (\\S+)\\s*$" $log -> value]} {
            return [list "no $name in $dir/run.log"]
        }
        lappend values $value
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

puts "model tests: $count cases, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
