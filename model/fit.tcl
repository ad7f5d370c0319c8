# Hybrid-pi stage fit, compression point and log checks for model/characterise.tcl

# complex numbers as {re im}
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# 2 by 2 complex matrices as {m11 m12 m21 m22}
proc minv {m} {
    lassign $m a b c d
    set det [c- [c* $a $d] [c* $b $c]]
    list [c/ $d $det] [c/ [c- {0 0} $b] $det] [c/ [c- {0 0} $c] $det] [c/ $a $det]
}
proc mmul {m k} {
    lassign $m a b c d
    lassign $k e f g h
    list [c+ [c* $a $e] [c* $b $g]] [c+ [c* $a $f] [c* $b $h]] \
         [c+ [c* $c $e] [c* $d $g]] [c+ [c* $c $f] [c* $d $h]]
}

# stage Y of the hybrid-pi: intrinsic Y, then rb, re and rc in series, ccs across
proc stage_y {p gm gpi omega} {
    lassign $p rb re rc cpi cmu ccs tau
    set ypi [list $gpi [expr {$omega*$cpi}]]
    set ymu [list 0 [expr {$omega*$cmu}]]
    set g [c/ [list $gm 0] [list 1 [expr {$omega*$tau}]]]
    set zi [minv [list [c+ $ypi $ymu] [c- {0 0} $ymu] [c- $g $ymu] $ymu]]
    lassign $zi z11 z12 z21 z22
    set z [list [c+ $z11 [list [expr {$rb + $re}] 0]] [c+ $z12 [list $re 0]] \
                [c+ $z21 [list $re 0]] [c+ $z22 [list [expr {$rc + $re}] 0]]]
    lassign [minv $z] y11 y12 y21 y22
    list $y11 $y12 $y21 [c+ $y22 [list 0 [expr {$omega*$ccs}]]]
}

# fitted values in log steps about a scale, held inside a range
set scales {10 1 1 100e-15 10e-15 10e-15 0.5e-12}
proc values {x} {
    set p {}
    foreach xi $x scale $::scales {
        set xi [expr {max(-8.0, min(4.0, $xi))}]
        lappend p [expr {$scale*exp($xi)}]
    }
    return $p
}

proc residuals {x target gm gpi omega} {
    set y [stage_y [values $x] $gm $gpi $omega]
    set norm 0
    foreach t $target { set norm [expr {max($norm, [cabs $t])}] }
    set r {}
    foreach a $y t $target {
        set d [c- $a $t]
        lappend r [expr {[lindex $d 0]/$norm}] [expr {[lindex $d 1]/$norm}]
    }
    return $r
}

proc sumsq {r} {
    set s 0
    foreach v $r { set s [expr {$s + $v*$v}] }
    return $s
}

# Gauss elimination with partial pivoting
proc solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            if {abs([lindex $a $k $i]) > abs([lindex $a $pivot $i])} { set pivot $k }
        }
        if {$pivot != $i} {
            set row [lindex $a $i]; lset a $i [lindex $a $pivot]; lset a $pivot $row
            set v [lindex $b $i]; lset b $i [lindex $b $pivot]; lset b $pivot $v
        }
        set d [lindex $a $i $i]
        if {$d == 0} { return {} }
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            set f [expr {[lindex $a $k $i]/$d}]
            for {set j $i} {$j < $n} {incr j} {
                lset a $k $j [expr {[lindex $a $k $j] - $f*[lindex $a $i $j]}]
            }
            lset b $k [expr {[lindex $b $k] - $f*[lindex $b $i]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set s [expr {$s - [lindex $a $i $j]*[lindex $x $j]}]
        }
        lset x $i [expr {$s/[lindex $a $i $i]}]
    }
    return $x
}

# Levenberg-Marquardt on the residuals, numerical Jacobian
proc descend {x target gm gpi omega} {
    set r [residuals $x $target $gm $gpi $omega]
    set cost [sumsq $r]
    set lambda 1e-2
    for {set iteration 0} {$iteration < 400} {incr iteration} {
        set columns {}
        for {set i 0} {$i < [llength $x]} {incr i} {
            set xs $x
            lset xs $i [expr {[lindex $x $i] + 1e-6}]
            set rs [residuals $xs $target $gm $gpi $omega]
            set column {}
            foreach a $rs b $r { lappend column [expr {($a - $b)/1e-6}] }
            lappend columns $column
        }
        set n [llength $x]
        set jtj {}
        set jtr {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set j 0} {$j < $n} {incr j} {
                set s 0
                foreach a [lindex $columns $i] b [lindex $columns $j] { set s [expr {$s + $a*$b}] }
                lappend row $s
            }
            lappend jtj $row
            set s 0
            foreach a [lindex $columns $i] b $r { set s [expr {$s - $a*$b}] }
            lappend jtr $s
        }
        set improved 0
        while {$lambda < 1e9} {
            set damped $jtj
            for {set i 0} {$i < $n} {incr i} {
                lset damped $i $i [expr {[lindex $jtj $i $i]*(1 + $lambda) + 1e-12}]
            }
            set step [solve $damped $jtr]
            if {$step eq ""} { set lambda [expr {$lambda*4}]; continue }
            set xn {}
            foreach a $x d $step { lappend xn [expr {max(-8.0, min(4.0, $a + $d))}] }
            set rn [residuals $xn $target $gm $gpi $omega]
            set costn [sumsq $rn]
            if {$costn < $cost} {
                set largest 0
                foreach d $step { set largest [expr {max($largest, abs($d))}] }
                set x $xn
                set r $rn
                set cost $costn
                set lambda [expr {max($lambda/3, 1e-9)}]
                set improved 1
                break
            }
            set lambda [expr {$lambda*4}]
        }
        if {!$improved || $largest < 1e-9} { break }
    }
    return [list $cost $x]
}

# Eight equations leave shallow side minima with rb or rc at a bound, so the
# fit starts from several fixed points and keeps the best.
proc fit {target gm gpi omega} {
    set guess {-0.36 1.39 0.0 -0.22 0.26 -0.92 -0.92}
    set starts [list $guess [lrepeat [llength $guess] 0.0]]
    foreach pattern {{1 -1 1 -1 1 -1 1} {-1 1 -1 1 -1 1 -1} {1 1 -1 -1 1 1 -1} {-1 -1 1 1 -1 -1 1}} {
        set start {}
        foreach a $guess b $pattern { lappend start [expr {$a + 1.5*$b}] }
        lappend starts $start
    }
    set best {}
    foreach start $starts {
        lassign [descend $start $target $gm $gpi $omega] cost x
        if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $x] }
    }
    return [values [lindex $best 1]]
}

# input power where the gain has fallen 1 dB below the first point's,
# interpolated in dB; empty when it never does
proc ip1db {powers gains} {
    set small [lindex $gains 0]
    for {set i 1} {$i < [llength $powers]} {incr i} {
        set drop [expr {$small - [lindex $gains $i]}]
        if {$drop >= 1} {
            set before [expr {$small - [lindex $gains $i-1]}]
            set low [lindex $powers $i-1]
            set high [lindex $powers $i]
            return [expr {$low + ($high - $low)*(1 - $before)/($drop - $before)}]
        }
    }
    return ""
}

# a finite number, or an error that names it
proc finite {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is \"$value\", not a number"
    }
    return $value
}

# model against transistors, in dB either way
proc gain_error {model transistor} {
    finite $model "model gain"
    finite $transistor "transistor gain"
    expr {abs($model - $transistor)}
}

# largest output power of a sweep, input power plus gain
proc output_max {powers gains} {
    if {[llength $powers] == 0 || [llength $powers] != [llength $gains]} {
        error "[llength $gains] gains for [llength $powers] input powers"
    }
    set largest ""
    foreach power $powers gain $gains {
        set output [expr {[finite $power "input power"] + [finite $gain "gain at $power dBm"]}]
        if {$largest eq "" || $output > $largest} { set largest $output }
    }
    return $largest
}

# A singular matrix that gmin stepping stepped past is not a failed run; one
# that no "stepping completed" follows is.
proc unrecovered_singular {text lineVar} {
    upvar $lineVar line
    set pending ""
    foreach entry [split $text \n] {
        if {[regexp -nocase {singular} $entry]} {
            if {$pending eq ""} { set pending $entry }
        } elseif {[regexp -nocase {stepping completed} $entry]} {
            set pending ""
        }
    }
    set line $pending
    return [expr {$pending ne ""}]
}

# Collector knee. With the base fed a fixed current, the model's iforward is
# fixed, and its Ic reaches tanh(1) (0.76) of iforward where the terminal Vce
# is vt + rsat*iforward.

# points {vce ic} of a swept curve in a file of two columns
proc knee_curve {path} {
    if {![file exists $path] || [file size $path] == 0} { error "no curve in $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set points {}
    foreach line [split [string trim $text] \n] {
        if {[catch {llength $line} count] || $count != 2} { error "$path: \"$line\" is not two columns" }
        lassign $line vce ic
        finite $vce "Vce in $path"
        finite $ic "Ic at $vce V in $path"
        lappend points [list $vce $ic]
    }
    return $points
}

# flat current (Ic at the highest Vce) and the Vce where Ic first falls to
# tanh(1) of it on the way down, interpolated
proc knee_voltage {points} {
    if {[llength $points] < 2} { error "a knee needs two points or more, got [llength $points]" }
    foreach point $points {
        if {[llength $point] != 2} { error "\"$point\" is not a Vce and an Ic" }
        finite [lindex $point 0] "Vce"
        finite [lindex $point 1] "Ic at [lindex $point 0] V"
    }
    set points [lsort -real -decreasing -index 0 $points]
    lassign [lindex $points 0] above_vce above_ic
    set flat $above_ic
    if {$flat <= 0} { error "no collector current at [format %.3f $above_vce] V" }
    set level [expr {tanh(1)*$flat}]
    foreach point [lrange $points 1 end] {
        lassign $point vce ic
        if {$ic <= $level} {
            return [list $flat [expr {$vce + ($above_vce - $vce)*($level - $ic)/($above_ic - $ic)}]]
        }
        set above_vce $vce
        set above_ic $ic
    }
    error "Ic stays above tanh(1) of [format %.4g $flat] A down to [format %.3f $vce] V"
}

# the model's knee voltage at one drive
proc knee_model {rsat vt flat} {
    expr {$vt + $rsat*$flat}
}

# rsat from the curves of two drives or more, least squares on the knee voltages
proc knee_fit {curves vt} {
    if {[llength $curves] == 0} { error "no curves to fit a knee to" }
    set sum_product 0.0
    set sum_square 0.0
    foreach points $curves {
        lassign [knee_voltage $points] flat knee
        set sum_product [expr {$sum_product + $flat*($knee - $vt)}]
        set sum_square [expr {$sum_square + $flat*$flat}]
    }
    finite [expr {$sum_product/$sum_square}] "knee resistance"
}
