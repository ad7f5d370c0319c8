#!/usr/bin/env tclsh
# model bench: each stage fitted in place, then the model's gain and IP1dB

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root model fit.tcl]
set osdi [file join $root build model caurix_stage.osdi]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set fsig 79e9
# gains compared at the band edges too, away from the fit
set band {76 79 81}
# collector knee: the higher drive as a multiple of the stage current, and
# the range of rsat in ohm
set knee_high 3
set knee_range {1 50}

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# variants: the amplifier, its model and its output ports, cm on ground
set variants {
    single {lna_cell caurix_lna amp_cell caurix_amp model_cell caurix_lna_model outputs rfout}
    diff {lna_cell caurix_lna_diff amp_cell caurix_amp_diff model_cell caurix_lna_diff_model outputs {outp outn 0}}
}
if {$argc == 0} {
    set variant single
} elseif {$argc == 1 && [lindex $argv 0] eq "diff"} {
    set variant diff
} else {
    fail "unknown variant '[join $argv]', give no argument for caurix_lna or diff for caurix_lna_diff"
}
dict with variants $variant {}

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

# output port nodes with a suffix, ground left as it is
proc output_nodes {suffix} {
    lmap node $::outputs { expr {$node eq "0" ? $node : "$node$suffix"} }
}

# output nodes off ground
proc loaded_nodes {suffix} {
    lsearch -all -inline -not -exact [output_nodes $suffix] 0
}

# 50 ohm from each output node to ground
proc loads {suffix} {
    set text ""
    foreach node [loaded_nodes $suffix] { append text "Rload_$node $node 0 50\n" }
    return $text
}

# The differential voltage across the 100 ohm pair is scaled by 1/sqrt(2), so
# that it gives the same power gain as one port into 50 ohm.
proc output_voltage {suffix} {
    set loaded [loaded_nodes $suffix]
    if {[llength $loaded] == 1} { return "v($loaded)" }
    lassign $loaded positive negative
    return "(v($positive) - v($negative))/sqrt(2)"
}

# ac runs at each band frequency, printing NAME_GHZ = db(2*V) for each pair
proc band_gains {pairs} {
    set text ""
    foreach ghz $::band {
        append text "ac lin 1 ${ghz}e9 ${ghz}e9\n"
        foreach {name node} $pairs {
            append text "let ${name}_$ghz = db(2*$node)\nprint ${name}_$ghz\n"
        }
    }
    return $text
}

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
    if {$status || [regexp -nocase -line {^.*(error|timestep too small).*$} $text line]} {
        if {![info exists line]} { set line "ngspice exit status" }
        fail "$deck failed ($line), see [file join [pwd] $log]"
    }
    if {[unrecovered_singular $text line]} {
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

# lines of a spice file with continuations joined, without comments
proc spice_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} { continue }
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# port names of a subcircuit in spice/
proc ports {cell} {
    foreach line [spice_lines [file join $::root spice $cell.spice]] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lsearch -all -inline -not [lrange $line 2 end] *=*]
        }
    }
    fail "no .subckt $cell in spice/$cell.spice"
}

# The amplifier cell's instances at the top level, its ports on the nodes
# given and its own nodes renamed amp_*, with a zero-volt source at each
# stage's base, collector and emitter (NODE becomes b1q, c1q, e1q and so on).
# Fills emitter(N), the emitter voltage of stage N, and bias(N), its bias node.
proc sensed_amp {amp outer} {
    global emitter bias stage_cell
    set terminals(caurix_core) [ports caurix_core]
    set terminals(caurix_stage) [ports caurix_stage]
    set stage_ports {caurix_core {b1 c1 e1 nb1} caurix_stage {b c e nb}}
    set text ""
    set inside 0
    set n 0
    foreach line [spice_lines [file join $::root spice $amp.spice]] {
        set head [string tolower [lindex $line 0]]
        if {$head eq ".subckt" && [lindex $line 1] eq $amp} {
            if {[llength [lrange $line 2 end]] != [llength $outer]} {
                fail "$amp has ports [lrange $line 2 end], the deck gives $outer"
            }
            foreach port [lrange $line 2 end] node $outer { dict set map $port $node }
            set inside 1
            continue
        }
        if {!$inside || [string match .* $head]} {
            if {$head eq ".ends"} { set inside 0 }
            continue
        }
        set nodes [lsearch -all -inline -not [lrange $line 1 end] *=*]
        set cell [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set renamed {}
        foreach node $nodes {
            lappend renamed [expr {[dict exists $map $node] ? [dict get $map $node] : "amp_$node"}]
        }
        if {[dict exists $stage_ports $cell]} {
            incr n
            foreach terminal {b c e} port [lrange [dict get $stage_ports $cell] 0 2] {
                set index [lsearch -exact $terminals($cell) $port]
                set node [lindex $renamed $index]
                if {$terminal eq "e" && $node eq "0"} {
                    set emitter($n) 0
                    continue
                }
                append text "V$terminal$n $node $terminal${n}q 0\n"
                lset renamed $index $terminal${n}q
                if {$terminal eq "e"} { set emitter($n) "v(e${n}q)" }
            }
            set bias($n) [lindex $renamed [lsearch -exact $terminals($cell) [lindex [dict get $stage_ports $cell] 3]]]
            set stage_cell($n) [list $cell {*}[lrange [dict get $stage_ports $cell] 0 1]]
        }
        append text "[string trimright "[lindex $line 0] $renamed $cell [lsearch -all -inline [lrange $line 1 end] *=*]"]\n"
    }
    if {$n != 3} { fail "$n stages in $amp, the model has 3" }
    return $text
}

# cells placed inside one subcircuit of a file
proc placed {path cell} {
    set cells {}
    set inside 0
    set found 0
    foreach line [spice_lines $path] {
        set head [string tolower [lindex $line 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $line 1] eq $cell}]
            if {$inside} { set found 1 }
            continue
        }
        if {$head eq ".ends"} { set inside 0; continue }
        if {$inside && [string match x* $head]} {
            lappend cells [lindex [lsearch -all -inline -not $line *=*] end]
        }
    }
    if {!$found} { fail "no .subckt $cell in $path" }
    return [lsort -unique $cells]
}

# The model places its own networks, so a block added to the amplifier would
# be missing from the model without a word.
foreach cell [placed [file join $root spice $amp_cell.spice] $amp_cell] {
    if {$cell ni {caurix_core caurix_stage} && $cell ni [placed [file join $root model $model_cell.spice] $model_cell]} {
        fail "$amp_cell places $cell, which model/$model_cell.spice does not"
    }
}

# transistors: the reference amplifier and the same one with sensed stages
set deck "* caurix model: stage extraction from the transistors
.include $header
.include $netlist
.include [file join $root spice $lna_cell.spice]

* reference amplifier
Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Ven en 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50
[loads ""]xlna rfin [output_nodes ""] en vdd 0 $lna_cell

* $amp_cell's instances, with a sense source at every stage terminal
Vsups vsups 0 {vdd}
Rbonds vsups vbonds 0.1
Lbonds vbonds vdds 0.5n
Vsrcs srcs 0 dc 0 ac 1
Rsrcs srcs rfins 50
[loads s]xins rfins b1s nb1s 0 caurix_input_net
[sensed_amp $amp_cell [list b1s nb1s {*}[output_nodes s] en vdds 0]]
* test currents
"
foreach n {1 2 3} {
    append deck "Itb$n 0 b${n}q dc 0 ac 0\nItc$n 0 c${n}q dc 0 ac 0\nItn$n 0 $bias($n) dc 0 ac 0\n"
}
append deck "
.control
optran 1 1 1 0 0 0
op
"
foreach n {1 2 3} {
    set ve $emitter($n)
    append deck "let ic$n = i(Vc$n)
let ib$n = i(Vb$n)
let vbe$n = v(b${n}q) - $ve
let vce$n = v(c${n}q) - $ve
let vnb$n = v($bias($n))
print ic$n ib$n vbe$n vce$n vnb$n
"
}
append deck "
[band_gains [list gain_reference [output_voltage ""] gain_sensed [output_voltage s]]]
alter Vsrc acmag = 0
alter Vsrcs acmag = 0
"
foreach n {1 2 3} {
    set ve $emitter($n)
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
let rth$n = real(v($bias($n))/(1 - i(Vb$n)))
print rth$n
alter @Itn$n\[acmag\] = 0
"
}
append deck ".endc\n.end\n"
write transistors.sp $deck
set log [simulate transistors.sp]

foreach ghz $band {
    set gain_reference($ghz) [printed $log gain_reference_$ghz]
    set gain_sensed [printed $log gain_sensed_$ghz]
    if {abs($gain_reference($ghz) - $gain_sensed) > 0.01} {
        fail "the sensed amplifier gives [format %.3f $gain_sensed] dB at $ghz GHz, $lna_cell [format %.3f $gain_reference($ghz)] dB"
    }
}

# Collector knee of each stage's cell alone, its other pins on ground, so the
# core is unpowered. A fixed base current holds the model's iforward, and it
# keeps the kit's self-heating, which raises Ic by about 12% from 0.3 V to the
# bias at a fixed Vbe at typical, out of the flat current. The collector is
# swept down from the stage's Vce in place, at the bias and at the base
# current that gives three times the stage current. One deck a stage, because
# the core's bias circuit would be solved at every point of the others.
foreach n {1 2 3} {
    lassign $stage_cell($n) cell base collector
    set nodes [lmap port [ports $cell] {
        expr {$port eq $base ? "kb" : $port eq $collector ? "kc" : 0}
    }]
    set ib [printed $log ib$n]
    set vce [printed $log vce$n]
    write knee_stage$n.sp "* caurix model: collector knee of stage $n's transistors
.include $header
.include $netlist

Ik 0 kd dc $ib
Vkb kd kb 0
Vkc kc 0 dc $vce
xknee $nodes $cell

.control
dc Vkc $vce 0.005 -0.005
let knee_ic = -i(Vkc)
wrdata knee_stage${n}_bias.dat knee_ic
dc Ik $ib [expr {8*$ib}] [expr {$ib/4}]
meas dc knee_drive find i(Vkb) when i(Vkc) = [expr {-$knee_high*[printed $log ic$n]}]
set knee_drive = \"\$&knee_drive\"
echo knee_drive$n = \$knee_drive
alter Ik dc = \$knee_drive
dc Vkc $vce 0.005 -0.005
let knee_ic = -i(Vkc)
wrdata knee_stage${n}_high.dat knee_ic
.endc
.end
"
    simulate knee_stage$n.sp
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

    # knee resistance from both drives
    if {[catch {
        set curves {}
        set knees {}
        foreach name {bias high} multiple [list 1 $knee_high] {
            set points [knee_curve knee_stage${n}_$name.dat]
            lassign [knee_voltage $points] flat knee
            if {abs($flat/($multiple*$ic) - 1) > 0.02} {
                error "[format %.3f [expr {$flat*1e3}]] mA at the top of the $name sweep, wanted [format %.3f [expr {$multiple*$ic*1e3}]] mA"
            }
            lappend curves $points
            lappend knees $flat $knee
        }
        set rsat [knee_fit $curves $vt]
    } message]} {
        fail "stage $n knee: $message"
    }
    lassign $knee_range low high
    if {$rsat < $low || $rsat > $high} {
        fail "stage $n knee resistance [format %.4g $rsat] ohm, outside $low to $high ohm"
    }
    set knee_error 0
    foreach {flat knee} $knees {
        set knee_error [expr {max($knee_error, abs([knee_model $rsat $vt $flat] - $knee))}]
    }

    # worst element error against the largest element
    set model_y [stage_y $p $gm $gpi $omega]
    set norm 0
    foreach t $y { set norm [expr {max($norm, [cabs $t])}] }
    set error 0
    foreach a $model_y t $y { set error [expr {max($error, [cabs [c- $a $t]]/$norm)}] }

    # the exponential's centre, so the model sits at the transistors' bias
    set vbe0 [expr {$vbe - $ib*$rb - ($ic + $ib)*$re}]
    set bf [expr {$ic/$ib}]
    append cards [format ".model caurix_stage%d caurix_stage ic0=%.6e vbe0=%.6f n=1 bf=%.4g rb=%.4g re=%.4g rc=%.4g cpi=%.4g cmu=%.4g ccs=%.4g tau=%.4g rsat=%.4g\n" \
        $n $ic $vbe0 $bf $rb $re $rc $cpi $cmu $ccs $tau $rsat]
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
    puts [format "knee_stage%d_ohm = %.3f" $n $rsat]
    puts [format "knee_stage%d_bias_mv = %.1f" $n [expr {[lindex $knees 1]*1e3}]]
    puts [format "knee_stage%d_high_mv = %.1f" $n [expr {[lindex $knees 3]*1e3}]]
    puts [format "knee_stage%d_error_mv = %.1f" $n [expr {$knee_error*1e3}]]
}
write stages.inc $cards

# model: bias, small-signal gain, then a power sweep
set powers {-50 -36 -34 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0}
set deck "* caurix model: the behavioural amplifier
.include $header
.include $netlist
.include stages.inc
.include [file join $root model $model_cell.spice]

Vsup vsup 0 {vdd}
Rbond vsup vbond 0.1
Lbond vbond vdd 0.5n
Vsig sig 0 dc 0 ac 1 sin(0 1m $fsig 0)
Rsig sig rfin 50
[loads ""]xmodel rfin [output_nodes ""] vdd 0 $model_cell

* trapezoidal steps, as in the function bench
* KLU runs the sweep four times faster than the default solver here.
.option method=trap reltol=1e-4 trtol=1 klu
.save [lmap node [loaded_nodes ""] { format v(%s) $node }]

.control
optran 1 1 1 0 0 0
op
let model_ic1 = @v.xmodel.xstages.vsense1\[i\]
let model_ic2 = @v.xmodel.xstages.vsense2\[i\]
let model_ic3 = @v.xmodel.xstages.vsense3\[i\]
print model_ic1 model_ic2 model_ic3
[band_gains [list gain_model [output_voltage ""]]]"
foreach power $powers {
    set amplitude [expr {sqrt(8*50*1e-3*pow(10, $power/10.0))}]
    append deck "
alter @Vsig\[sin\] = \[ 0 $amplitude $fsig 0 \]
tran 1p 3n 0 1p
let vout = [output_voltage ""]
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
foreach ghz $band {
    set gain_model($ghz) [printed $log gain_model_$ghz]
    if {[catch {gain_error $gain_model($ghz) $gain_reference($ghz)} errors($ghz)]} {
        fail "$errors($ghz) at $ghz GHz"
    }
}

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

if {[catch {output_max $powers $gains} output]} { fail $output }

puts [format "gain_transistor_db = %.4f" $gain_reference(79)]
puts [format "gain_model_db = %.4f" $gain_model(79)]
puts [format "gain_error_db = %.4f" $errors(79)]
foreach ghz {76 81} {
    puts [format "gain_transistor_${ghz}ghz_db = %.4f" $gain_reference($ghz)]
    puts [format "gain_model_${ghz}ghz_db = %.4f" $gain_model($ghz)]
    puts [format "gain_error_${ghz}ghz_db = %.4f" $errors($ghz)]
}
puts [format "ip1db_dbm = %.2f" $ip1db]
puts [format "output_max_dbm = %.2f" $output]
