#!/usr/bin/env tclsh
# model bench: each stage fitted in place, then the model's gain and IP1dB

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root model fit.tcl]
set osdi [file join $root build model caurix_stage.osdi]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set fsig 79e9

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
if {![file exists $osdi]} { fail "no $osdi, run make model" }
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set corner $::env(SIGNOFF_CORNER)
cd $::env(SIGNOFF_DIR)

# ngspice set-up
set out [open .spiceinit w]
puts $out "set num_threads=1"
puts $out "set numdgt=10"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $out "osdi '[file join $kit $model.osdi]'"
}
puts $out "osdi '$osdi'"
close $out

proc write {file text} {
    set out [open $file w]
    puts -nonewline $out $text
    close $out
}

proc simulate {deck} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status || [regexp -nocase -line {^.*(error|timestep too small|singular).*$} $text line]} {
        if {![info exists line]} { set line "ngspice exit status" }
        fail "$deck failed ($line), see [file join [pwd] $log]"
    }
    return $text
}

# printed scalars, name = value
proc printed {text name} {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\\s*$" $text -> value]} {
        fail "no $name in the log"
    }
    return $value
}

# every printed value of one name, in order
proc printed_all {text name} {
    return [regexp -all -inline -line "^$name = (\[-+0-9.eE\]+)\\s*$" $text]
}

# transistors: the reference amplifier and the same one with sensed stages
set emitter {1 v(e1q) 2 0 3 0}
set deck "* caurix model: stage extraction from the transistors
.include $header
.include $netlist
.include [file join $root spice caurix_lna.spice]

* reference amplifier
Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
Rload rfout 0 50
xlna rfin rfout en vdd 0 caurix_lna

* caurix_amp's instances, with a sense source at every stage terminal
Vsups vsups 0 {vdd}
Rbonds vsups vbonds 0.1
Lbonds vbonds vdds 0.5n
Vsrcs srcs 0 dc 0 ac 1
Rsrcs srcs rfins 50
Rloads rfouts 0 50
xins rfins b1 nb1 0 caurix_input_net
xframe b1 b1f c1f e1f c1 b2f c2f nb2 b3f c3f nb3 rfouts vdds 0 caurix_frame
Vb1 b1f b1q 0
Vc1 c1f c1q 0
Ve1 e1f e1q 0
xcore b1q c1q e1q nb1 ib2 ib3 en vdds 0 caurix_core
Vb2 b2f b2q 0
Vc2 c2f c2q 0
xst2 b2q c2q 0 ib2 nb2 0 caurix_stage
Vb3 b3f b3q 0
Vc3 c3f c3q 0
xst3 b3q c3q 0 ib3 nb3 0 caurix_stage

* test currents
"
foreach n {1 2 3} {
    append deck "Itb$n 0 b${n}q dc 0 ac 0\nItc$n 0 c${n}q dc 0 ac 0\nItn$n 0 nb$n dc 0 ac 0\n"
}
append deck "
.control
optran 1 1 1 0 0 0
op
"
foreach n {1 2 3} {
    set ve [dict get $emitter $n]
    append deck "let ic$n = i(Vc$n)
let ib$n = i(Vb$n)
let vbe$n = v(b${n}q) - $ve
let vce$n = v(c${n}q) - $ve
let vnb$n = v(nb$n)
print ic$n ib$n vbe$n vce$n vnb$n
"
}
append deck "
ac lin 1 $fsig $fsig
let gain_reference = db(2*v(rfout))
let gain_sensed = db(2*v(rfouts))
print gain_reference gain_sensed
alter Vsrc acmag = 0
alter Vsrcs acmag = 0
"
foreach n {1 2 3} {
    set ve [dict get $emitter $n]
    foreach port {b c} {
        set other [expr {$port eq "b" ? "c" : "b"}]
        append deck "
alter @It$port$n\[acmag\] = 1
ac lin 1 $fsig $fsig
let x${port}${n}_vb = v(b${n}q) - $ve
let x${port}${n}_vc = v(c${n}q) - $ve
let x${port}${n}_ib = i(Vb$n) + [expr {$port eq "b"}]
let x${port}${n}_ic = i(Vc$n) + [expr {$port eq "c"}]
foreach part vb vc ib ic
  let re_x${port}${n}_\$part = real(x${port}${n}_\$part)
  let im_x${port}${n}_\$part = imag(x${port}${n}_\$part)
  print re_x${port}${n}_\$part im_x${port}${n}_\$part
end
alter @It$port$n\[acmag\] = 0
"
    }
    append deck "
alter @Itn$n\[acmag\] = 1
ac lin 1 1k 1k
let rth$n = real(v(nb$n)/(1 - i(Vb$n)))
print rth$n
alter @Itn$n\[acmag\] = 0
"
}
append deck ".endc\n.end\n"
write transistors.sp $deck
set log [simulate transistors.sp]

set gain_reference [printed $log gain_reference]
set gain_sensed [printed $log gain_sensed]
if {abs($gain_reference - $gain_sensed) > 0.01} {
    fail "the sensed amplifier gives [format %.3f $gain_sensed] dB, caurix_lna [format %.3f $gain_reference] dB"
}

# fit each stage at the corner's temperature
set vt [expr {1.380649e-23*($::env(SIGNOFF_TEMP) + 273.15)/1.602176634e-19}]
set omega [expr {2*acos(-1)*$fsig}]
set cards "* Written by model/characterise.tcl for $corner. Do not edit.\n"
foreach n {1 2 3} {
    foreach name {ic ib vbe vce vnb rth} {
        set $name [printed $log $name$n]
    }
    if {$ic < 1e-4 || $ib <= 0} { fail "stage $n is off in the transistor run (ic $ic A)" }

    # Y = I V^-1 from the two excitations
    foreach port {b c} {
        foreach part {vb vc ib ic} {
            set $port$part [list [printed $log re_x$port${n}_$part] [printed $log im_x$port${n}_$part]]
        }
    }
    set y [mmul [list $bib $cib $bic $cic] [minv [list $bvb $cvb $bvc $cvc]]]

    set gm [expr {$ic/$vt}]
    set gpi [expr {$ib/$vt}]
    set p [fit $y $gm $gpi $omega]
    lassign $p rb re rc cpi cmu ccs tau

    # worst element error against the largest element
    set model_y [stage_y $p $gm $gpi $omega]
    set norm 0
    foreach t $y { set norm [expr {max($norm, [cabs $t])}] }
    set error 0
    foreach a $model_y t $y { set error [expr {max($error, [cabs [c- $a $t]]/$norm)}] }

    # the exponential's centre, so the model sits at the transistors' bias
    set vbe0 [expr {$vbe - $ib*$rb - ($ic + $ib)*$re}]
    set bf [expr {$ic/$ib}]
    append cards [format ".model caurix_stage%d caurix_stage ic0=%.6e vbe0=%.6f n=1 bf=%.4g rb=%.4g re=%.4g rc=%.4g cpi=%.4g cmu=%.4g ccs=%.4g tau=%.4g\n" \
        $n $ic $vbe0 $bf $rb $re $rc $cpi $cmu $ccs $tau]
    append cards [format ".param vth%d=%.6f rth%d=%.4g\n" $n [expr {$vnb + $ib*$rth}] $n $rth]
    set stage_ic($n) $ic

    puts [format "stage%d_ic_ma = %.4f" $n [expr {$ic*1e3}]]
    puts [format "stage%d_rb_ohm = %.3f" $n $rb]
    puts [format "stage%d_re_ohm = %.3f" $n $re]
    puts [format "stage%d_rc_ohm = %.3f" $n $rc]
    puts [format "stage%d_cpi_ff = %.2f" $n [expr {$cpi*1e15}]]
    puts [format "stage%d_cmu_ff = %.2f" $n [expr {$cmu*1e15}]]
    puts [format "stage%d_ccs_ff = %.2f" $n [expr {$ccs*1e15}]]
    puts [format "stage%d_tau_ps = %.4f" $n [expr {$tau*1e12}]]
    puts [format "stage%d_fit_error_pct = %.3f" $n [expr {$error*100}]]
}
write stages.inc $cards

# model: bias, small-signal gain, then a power sweep
set powers {-50 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0}
set deck "* caurix model: the behavioural amplifier
.include $header
.include $netlist
.include stages.inc
.include [file join $root model caurix_lna_model.spice]

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Vsig sig 0 dc 0 ac 1 sin(0 1m $fsig 0)
Rsig sig rfin 50
Rload rfout 0 50
xmodel rfin rfout vdd 0 caurix_lna_model

* trapezoidal steps, as in the function bench
* KLU runs the sweep four times faster than the default solver here.
.option method=trap reltol=1e-4 trtol=1 klu
.save v(rfout)

.control
optran 1 1 1 0 0 0
op
let model_ic1 = -@l.xmodel.xframe.xis1.xlc.l1\[i\]
let model_ic2 = -@l.xmodel.xframe.xis2.xlc.l1\[i\]
let model_ic3 = -@l.xmodel.xframe.xout.xlc.l1\[i\]
print model_ic1 model_ic2 model_ic3
ac lin 1 $fsig $fsig
let gain_model = db(2*v(rfout))
print gain_model
"
foreach power $powers {
    set amplitude [expr {sqrt(8*50*1e-3*pow(10, $power/10.0))}]
    append deck "
alter @Vsig\[sin\] = \[ 0 $amplitude $fsig 0 \]
tran 1p 3n 0 1p
let vout = v(rfout)
let fsig = $fsig
let vsrc_amp = $amplitude
* the bias settles within 0.02 dB by 2 ns
let tstart = 2n
let tstop = 3n
.include [file join $root benches lib tone.inc]
"
}
append deck ".endc\n.end\n"
write model.sp $deck
set log [simulate model.sp]

foreach n {1 2 3} {
    set model_ic [printed $log model_ic$n]
    if {abs($model_ic/$stage_ic($n) - 1) > 0.01} {
        fail "model stage $n sits at [format %.3f [expr {$model_ic*1e3}]] mA, the transistors at [format %.3f [expr {$stage_ic($n)*1e3}]] mA"
    }
}
set gain_model [printed $log gain_model]

set gains {}
foreach {line gain} [printed_all $log gain_db] { lappend gains $gain }
if {[llength $gains] != [llength $powers]} {
    fail "[llength $gains] tone gains for [llength $powers] input powers"
}

foreach power $powers gain $gains {
    puts [format "model gain %.1f dBm: %.3f dB" $power $gain]
}

set ip1db [ip1db $powers $gains]
if {$ip1db eq ""} { fail "no 1 dB compression up to [lindex $powers end] dBm" }

puts [format "gain_transistor_db = %.4f" $gain_reference]
puts [format "gain_model_db = %.4f" $gain_model]
puts [format "gain_error_db = %.4f" [expr {abs($gain_model - $gain_reference)}]]
puts [format "ip1db_dbm = %.2f" $ip1db]
