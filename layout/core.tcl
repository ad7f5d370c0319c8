# caurix_core layout, written by make layout

# device sizes from spice/, as w l and fingers in um
set source_w 18
set source_l 0.5
# msd in the middle of the list, so that the array's middle stripes hold it
set source_fingers {ms2 27 msd 2 ms1 18 ms3 27}
set source_nets {msd gline_d ms1 ib1 ms2 ib2 ms3 ib3}
set mirror_p {10 1}
set mirror_fingers {mpa 4 mpb 4 mcopy 4}
set mirror_n {5 2}
set unit_res {1 6}
set ptat_res {2 6.9}
set ref_res {1 2.48}
set ballast_res {1 0.62}

set out build/layout
file mkdir $out
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set top caurix_core
load $top
source [file join [file dirname [info script]] draw.tcl]

# MOS with its diffusion edge at y
proc mos {name type w l nf x y {pads top}} {
  global device top
  set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf guard 0 \
    topc [expr {$pads eq "top"}] botc [expr {$pads ne "top"}]]
  load $cell
  if {$nf == 1} {
    lassign [label_position D] x0 yc
    lassign [label_position S] x1
    lassign [label_position G] xg yg
  } else {
    lassign [label_position D0] x0 yc
    lassign [label_position S1] x1
    lassign [label_position G0] xg yg
  }
  set xs {}
  for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x + $x0 + $i * ($x1 - $x0)}] }
  load $top
  set y [expr {$pads eq "top" ? $y + $w / 2.0 : $y - $w / 2.0}]
  place $cell $x [expr {$y - $yc}]
  set device($name) [dict create xs $xs yc $y yg [expr {$y - $yc + $yg}] w $w pads $pads]
}

# stripes of one kind, D the even ones
proc stripes {name kind} {
  set out {}
  set i 0
  foreach x [at $name xs] {
    if {($i % 2 == 0) == ($kind eq "D")} { lappend out $x }
    incr i
  }
  return $out
}
# gate pads joined on metal2 away from the diffusion
proc gate_bar {name {left 0} {right 0}} {
  dict with ::device($name) {
    # A narrow device's stripes are longer than its width, so the bar keeps 0.4 um clear.
    set side [expr {$pads eq "top" ? 1 : -1}]
    set y1 [expr {$yc + $side * max($w / 2.0 + 0.18, 0.4)}]
    set y2 [expr {$yg + $side * 0.445}]
    rect metal2 [expr {[lindex $xs 0] - 0.1 - $left}] $y1 [expr {[lindex $xs end] + 0.1 + $right}] $y2
  }
  dict set ::device($name) bar [expr {($y1 + $y2) / 2.0}]
}
# metal3 strap across the device at dy from its middle, via2 on the stripes at vias
proc strap_over {name vias dy w} {
  set y [grid [expr {[at $name yc] + $dy}]]
  set xs [at $name xs]
  rect metal3 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $w / 2.0}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $w / 2.0}]
  foreach x $vias { rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
  return $y
}
# strap with via2 on one kind of stripe
proc strap {name kind {dy 0}} { return [strap_over $name [stripes $name $kind] $dy 0.4] }
# drain stripes of an interdigitated array, left to right
# The end stripes serve one finger each, so they go to the two devices with an odd finger count, or both
# to the last device when none is odd. The rest spread evenly, mirrored about the middle on ties.
proc interleave {fingers} {
  set odd [dict keys [dict filter $fingers script {name n} { expr {$n % 2} }]]
  if {[llength $odd] == 0} {
    set odd [lrepeat 2 [lindex [dict keys $fingers] end]]
  } elseif {[llength $odd] != 2} {
    error "interleave: [llength $odd] devices with an odd finger count"
  }
  set inner {}
  set i 0
  dict for {name n} $fingers {
    set k [expr {($n - [llength [lsearch -all $odd $name]]) / 2}]
    for {set j 0} {$j < $k} {incr j} {
      set at [expr {($j + 0.5) / $k}]
      lappend inner [list $at [expr {$at < 0.5 ? $i : -$i}] $name]
    }
    incr i
  }
  # lsort is stable, so ties keep the mirrored order
  set inner [lsort -integer -index 1 $inner]
  set inner [lsort -real -index 0 $inner]
  return [concat [lindex $odd 0] [lmap p $inner { lindex $p 2 }] [lindex $odd 1]]
}
# one PMOS array for the devices of an interleave, each drain stripe recorded under its device
proc mos_array {name fingers w l x y pads} {
  set pattern [interleave $fingers]
  mos $name pmos $w $l [expr {2 * ([llength $pattern] - 1)}] $x $y $pads
  foreach device $pattern x [stripes $name D] { dict lappend ::device($name) $device $x }
}
# strap across an array with via2 on one device's drain stripes
proc net_strap {name device dy {w 0.4}} { return [strap_over $name [at $name $device] $dy $w] }
# one kind of stripe carried on metal2 to a rail at yr
proc tie {name kind yr} {
  foreach x [stripes $name $kind] { rect metal2 [expr {$x - 0.1}] [at $name yc] [expr {$x + 0.1}] $yr }
}

# npn13G2 grid
# The pitches make the cells' pSD abut, because a gap under 0.31 um fails pSD.b.
set y0 4.0
set pitch_y 7.56
set pitch_x 6.7

# Q1, 2 by 4 unit cells with the collectors facing
set q1_x 6.0
set q1_right [expr {$q1_x + 3 * $pitch_x}]
set y1 [expr {$y0 + $pitch_y}]
set q1_mid [expr {($y0 + $y1) / 2.0}]
for {set i 0} {$i < 4} {incr i} {
  npn [expr {$q1_x + $i * $pitch_x}] $y0
  npn [expr {$q1_x + $i * $pitch_x}] $y1 v
}

# Q1's reference pair above the middle columns, its pSD abutting the top row's
set ref_y [expr {$y1 + 6.66}]
set ref_xs [list [expr {$q1_x + $pitch_x}] [expr {$q1_x + 2 * $pitch_x}]]
foreach x $ref_xs { npn $x $ref_y }

# Q1's emitters: a band along each row, joined by a spine between the middle columns
# The reference's emitter line comes down a gap in the top band to the top of the spine, where e1 and er1
# meet in the frame, and each row sits within 0.2 mV of e1 at the hot crossings. Metal2 covers the
# emitters only, and metal3 to metal5 spread out over the base strips instead of over c1's columns.
set mid [expr {$q1_x + 1.5 * $pitch_x}]
set kelvin_y [expr {$y1 - 2.26}]
set band_left [expr {$q1_x - 0.925}]
set band_right [expr {$q1_right + 0.925}]
set band_in 0.77
set band_out 1.2
set er1_half 0.7
slab 2 3 $band_left [expr {$y0 - 0.4}] $band_right [expr {$y0 + $band_in}]
slab 3 4 $band_left [expr {$y0 - $band_out}] $band_right [expr {$y0 + $band_in}]
slab 4 5 [expr {$q1_x + 0.6}] [expr {$y0 - $band_out}] $band_right [expr {$y0 + $band_in}]
foreach {x1 x2} [list $band_left [expr {$mid - $er1_half - 0.3}] [expr {$mid + $er1_half + 0.3}] $band_right] {
  slab 2 3 $x1 [expr {$y1 - $band_in}] $x2 [expr {$y1 + 0.4}]
  slab 3 4 $x1 [expr {$y1 - $band_in}] $x2 [expr {$y1 + $band_out}]
  slab 4 5 [expr {max($x1, $q1_x + 0.6)}] [expr {$y1 - $band_in}] $x2 [expr {$y1 + $band_out}]
}
set spine_left [expr {$q1_x + $pitch_x + 1.3}]
set spine_right [expr {$q1_x + 2 * $pitch_x - 1.3}]
slab 2 4 $spine_left [expr {$y0 + $band_in}] $spine_right $kelvin_y
foreach {x1 x2} [list $spine_left [expr {$mid - $er1_half - 0.3}] [expr {$mid + $er1_half + 0.3}] $spine_right] {
  slab 2 4 $x1 $kelvin_y $x2 [expr {$y1 - $band_in}]
}

# base rows, 1.6 um of metal1 outside the base strips, joined by a bar right of the last column
# Keep b1 on metal1: carried on a higher metal, it couples more to e1 and c1 than it saves to the substrate.
set b1_x [expr {$q1_right + 3.4}]
set b1_width 1.6
set b1_low [expr {$y0 - 1.02 - $b1_width}]
set b1_high [expr {$y1 + 1.02 + $b1_width}]
foreach {ya yb} [list $b1_low [expr {$y0 - 1.02}] [expr {$y1 + 1.02}] $b1_high] {
  rect metal1 [expr {$q1_x - 0.965}] $ya [expr {$b1_x + $b1_width}] $yb
}
rect metal1 $b1_x $b1_low [expr {$b1_x + $b1_width}] $b1_high

# reference emitter line, metal2 to metal5, narrow in the gap and wider once clear of the bands and b1
# Metal5 stops 0.8 um above c1's bar.
set ref_left [expr {[lindex $ref_xs 0] - 0.925}]
set ref_right [expr {[lindex $ref_xs 1] + 0.925}]
slab 2 5 $ref_left [expr {$ref_y - 0.75}] $ref_right [expr {$ref_y + 0.75}]
slab 2 5 [expr {$mid - 2.0}] [expr {$b1_high + 0.3}] [expr {$mid + 2.0}] [expr {$ref_y - 0.75}]
slab 2 5 [expr {$mid - 1.2}] [expr {$y1 + $band_out + 0.3}] [expr {$mid + 1.2}] [expr {$b1_high + 0.3}]
slab 2 5 [expr {$mid - $er1_half}] [expr {$kelvin_y + 0.3}] [expr {$mid + $er1_half}] [expr {$y1 + $band_out + 0.3}]

# collector columns and the c1 bar
# Each cell pair's collectors go up a column inside the cells, so that no c1 metal runs beside the base rows.
# A 1.4 um column, six vias a layer at its middle and a bar widening 1 um a column hold 1.75 mA a
# column (Ic1 7 mA at the hot crossings) within the kit's 1 and 2 mA/um and 0.4 mA a via.
for {set i 0} {$i < 4} {incr i} {
  set x [expr {$q1_x + $i * $pitch_x}]
  rect metal1 [expr {$x - 0.7}] [expr {$y0 + 1.01}] [expr {$x + 0.7}] [expr {$y1 - 1.01}]
  for {set n 1} {$n < 5} {incr n} {
    vias $n [expr {$x - 0.6}] [expr {$q1_mid - 0.4}] [expr {$x + 0.6}] [expr {$q1_mid + 0.4}]
  }
  set w [expr {1.0 * (4 - $i)}]
  rect metal5 [expr {$i == 0 ? 0 : $x - $pitch_x}] [expr {$q1_mid - $w / 2.0}] [expr {$x + 0.3}] [expr {$q1_mid + $w / 2.0}]
}

# Q1 pins, b1 and c1 on opposite sides, e1 and er1 on either side of the gap
pin c1 metal5 0.25 $q1_mid
pin b1 metal1 [expr {$b1_x + $b1_width / 2.0}] $q1_mid
pin e1 metal2 $mid [expr {$kelvin_y - 0.3}]
pin er1 metal2 $mid [expr {$kelvin_y + 0.5}]

# reference collectors on a metal1 bar above the pair, bases on one below it
rect metal1 [expr {$ref_left + 0.05}] [expr {$ref_y + 1.01}] [expr {$ref_right - 0.05}] [expr {$ref_y + 2.21}]
rect metal1 [expr {$ref_left - 0.05}] [expr {$ref_y - 1.5}] [expr {$ref_right + 2.0}] [expr {$ref_y - 1.02}]

# PTAT pair, 3 by 6 unit cells, the two 1x cells in the middle columns of the middle row, a dummy at each row end
set ptat_x 53.1
set ptat_right [expr {$ptat_x + 5 * $pitch_x}]
# the right dummies' column; the pair's routes run right of it
set ptat_edge [expr {$ptat_right + $pitch_x}]
set ptat_vss_x [expr {$ptat_edge + 6.8}]
set emit8_x [expr {$ptat_vss_x + 0.4}]
set single [list [list 1 2] [list 1 3]]
for {set r 0} {$r < 3} {incr r} {
  set y [expr {$y0 + $r * $pitch_y}]
  rect metal1 [expr {$ptat_x - 2.8}] [expr {$y + 1.5}] [expr {$ptat_right + 0.925}] [expr {$y + 2.2}]
  rect metal1 [expr {$ptat_x - 1.4}] [expr {$y - 2.2}] [expr {$ptat_edge + 3.6}] [expr {$y - 1.5}]
  horizontal metal3 $y [expr {$ptat_x - 0.5}] [expr {$emit8_x + 0.1}] 1.0
  # dummies: base tied to collector, both to the emitter's vss route on metal2
  foreach x [list [expr {$ptat_x - $pitch_x}] $ptat_edge] {
    npn $x $y
    rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
    via 1 [expr {$x + 0.7625}] $y
  }
  for {set c 0} {$c < 6} {incr c} {
    set x [expr {$ptat_x + $c * $pitch_x}]
    npn $x $y
    rect metal1 [expr {$x - 0.975}] [expr {$y - 1.5}] [expr {$x + 0.975}] [expr {$y - 1.02}]
    if {[list $r $c] in $single} {
      rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
    } else {
      rect metal1 [expr {$x - 0.925}] [expr {$y + 1.01}] [expr {$x + 0.925}] [expr {$y + 1.5}]
      rect via2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
  }
}
set y2 [expr {$y0 + 2 * $pitch_y}]
rect metal1 [expr {$ptat_x - 2.8}] [expr {$y0 + 1.5}] [expr {$ptat_x - 2.1}] [expr {$y2 + 2.2}]
set base_x [expr {$ptat_edge + 3.25}]
rect metal1 [expr {$ptat_edge + 2.9}] [expr {$y0 - 2.2}] [expr {$ptat_edge + 3.6}] [expr {$y2 - 1.5}]
# dummies to vss on metal2
set dummy_vss_x 40.4
foreach y [list $y0 $y1 $y2] {
  rect metal2 $dummy_vss_x [expr {$y - 0.5}] [expr {$ptat_x - $pitch_x + 1.0}] [expr {$y + 0.5}]
  rect metal2 [expr {$ptat_edge - 0.8}] [expr {$y - 0.5}] [expr {$ptat_vss_x + 0.75}] [expr {$y + 0.5}]
}

# 1x emitters on a route of their own to the right vss column, which meets the rail beside R0's foot
# Nothing else returns through it, so the 1x emitters sit within 0.15 mV of R0's foot.
set one_left [expr {$ptat_x + 2 * $pitch_x}]
set one_right [expr {$ptat_x + 3 * $pitch_x}]
set one_x [expr {($one_left + $one_right) / 2.0}]
set line_y [expr {$y1 + $pitch_y / 2.0}]
rect metal2 [expr {$one_left - 0.925}] [expr {$y1 - 0.5}] [expr {$one_right + 0.925}] [expr {$y1 + 0.5}]
rect metal2 [expr {$one_x - 1.0}] $y1 [expr {$one_x + 1.0}] [expr {$line_y + 1.0}]
slab 2 3 [expr {$one_x - 1.0}] [expr {$y1 + 0.9}] [expr {$one_x + 1.0}] [expr {$line_y - 1.0}]
slab 2 3 [expr {$one_x - 1.0}] [expr {$line_y - 1.0}] [expr {$emit8_x - 0.9}] [expr {$line_y + 1.0}]
rect metal2 [expr {$emit8_x - 1.0}] [expr {$line_y - 1.0}] [expr {$ptat_vss_x + 0.75}] [expr {$line_y + 1.0}]

# bias rows: tap rails, NMOS row, channel of metal3 tracks, PMOS rows
set vss_y 24.6
set row_c 31.0
set resistor_base 26.0
set track_y0 34.6
set tracks {ndeg cdeg sense nmirror en_b en en_buf gate_p base ib1 gate_s gline_d ib2 ib3}
# ib1 carries Q1's reference current, up to 1.75 mA at the hot crossings.
set wide {ib1 1.25}
set row_b 47.0
set vdd_y 58.0
set row_a 59.0
proc width {net} {
  global wide
  return [expr {[dict exists $wide $net] ? [dict get $wide $net] : 0.4}]
}
proc track {net} {
  global tracks track_y0
  set y [expr {$track_y0 - 0.2}]
  foreach name $tracks {
    if {$name eq $net} { return [expr {$y + [width $name] / 2.0}] }
    set y [expr {$y + [width $name] + 0.35}]
  }
}
# via array of a wide net, or one via
proc tap {n x y w} {
  if {$w > 0.4} {
    set h [expr {$w / 2.0 - 0.1}]
    vias $n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  } else {
    via $n $x $y
  }
}
# metal4 column from taps {y layer ?w?} to the net's track, as wide as the net
proc drop {net x args} {
  global reach columns
  set w [width $net]
  set yt [track $net]
  set ys [list $yt]
  foreach t $args {
    lassign $t y layer tw
    if {$tw eq ""} { set tw $w }
    for {set n $layer} {$n < 4} {incr n} { tap $n $x $y $tw }
    lappend ys $y
  }
  tap 3 $x $yt $w
  vertical metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $w
  lappend reach($net) $x
  lappend columns [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $net $w]
}
# gate bars of neighbours joined into one line, the last extended by ext
proc gate_line {names {ext 0}} {
  foreach name $names next [lrange $names 1 end] {
    set right [expr {$next eq "" ? $ext : [lindex [at $next xs] 0] - [lindex [at $name xs] end]}]
    gate_bar $name 0 $right
  }
}
proc middle {name} { return [expr {([lindex [at $name xs] 0] + [lindex [at $name xs] end]) / 2.0}] }
proc drain {name} { return [list [at $name yc] 2] }
proc gate {name} { return [list [at $name bar] 2] }

# NMOS row, sources down to the vss rail, diffusion tops aligned
foreach {name w l nf x} {
  msw1 2 0.13 1 38.3   msw2 2 0.13 1 39.7   msw3 2 0.13 1 41.1   mnoff 1 0.13 1 42.5
  mcut 1 0.13 1 45.5   mbase 2 0.13 1 46.9  mn2 2 0.13 1 48.3    mn1 1 0.13 1 51.0
  mkick 1 0.5 1 53.5   msense 5 1 1 57.0
} {
  mos $name nmos $w $l $nf $x [expr {$row_c - $w}] top
}
lassign $mirror_n w l
mos mnd nmos $w $l 2 61.0 [expr {$row_c - $w}] top
mos mnc nmos $w $l 4 69.5 [expr {$row_c - $w}] top
gate_line {msw1 msw2 msw3 mnoff mcut mbase mn2} 1.0
gate_line {mn1} 0.75
gate_line {mkick} 0.75
gate_line {msense mnd mnc}
foreach name {msw1 msw2 msw3 mnoff mcut mbase mn2 mn1 mkick msense} { tie $name S $vss_y }
foreach name {mnd mnc} {
  strap $name D 1.25
  strap $name S -1.25
}
foreach {net name} {ib1 msw1 ib2 msw2 ib3 msw3 nmirror mnoff sense mcut base mbase en_buf mn2 en_b mn1 gate_p mkick sense msense} {
  drop $net [lindex [stripes $name D] 0] [concat [drain $name] 0.4]
}
drop en_b [expr {[lindex [at mn2 xs] end] + 0.8}] [gate mn2]
drop en [expr {[lindex [at mn1 xs] end] + 0.55}] [gate mn1]
drop sense [expr {[lindex [at mkick xs] end] + 0.55}] [gate mkick]
drop nmirror 60.0 [list [expr {[at mnd yc] + 1.25}] 3] [gate mnd]
drop ndeg 62.2 [list [expr {[at mnd yc] - 1.25}] 3]
drop gate_s 68.3 [list [expr {[at mnc yc] + 1.25}] 3]
drop cdeg 70.7 [list [expr {[at mnc yc] - 1.25}] 3]

# resistors of the row
lassign $ref_res w l
resistor rk $w $l 33.9 $resistor_base
lassign $ballast_res w l
resistor rb $w $l 31.2 [at rk top] top
lassign $unit_res w l
foreach {name x} {rnc 76.5 rline 78.3 rnd1 80.8 rnd2 82.7} { resistor $name $w $l $x $resistor_base }
lassign $ptat_res w l
resistor r0 $w $l [expr {$ptat_edge + 5.3}] $resistor_base
foreach name {rnc rnd2 r0} {
  rect metal2 [expr {[at $name x] - 0.43}] $vss_y [expr {[at $name x] + 0.43}] [at $name bottom]
}
drop cdeg 76.5 [list [at rnc top] 2]
drop gate_s 78.3 [list [at rline top] 2]
horizontal metal2 [at rline bottom] 78.3 79.5
drop gline_d 79.5 [list [at rline bottom] 2]
drop ndeg 80.8 [list [at rnd1 top] 2]
horizontal metal2 [at rnd1 bottom] 80.8 81.75
vertical metal2 81.75 [at rnd1 bottom] [at rnd2 top]
horizontal metal2 [at rnd2 top] 81.75 82.7

# 8x emitters to R0's top pad: metal3 and metal4 beside R0, then a via array and metal2 onto the pad
slab 3 4 [expr {$emit8_x - 0.6}] [expr {$y0 - 0.5}] [expr {$emit8_x + 0.6}] [expr {[at r0 top] + 0.7}]
slab 2 3 [expr {$emit8_x - 0.8}] [expr {[at r0 top] - 1.2}] [expr {$emit8_x + 0.8}] [expr {[at r0 top] + 1.2}]
rect metal2 [expr {[at r0 x] + 0.4}] [expr {[at r0 top] - 0.6}] $emit8_x [expr {[at r0 top] + 0.6}]

# Q1's reference resistors: ib1 on the top pads, refb and nb1 below
horizontal metal2 [at rk top] [at rb x] 36.4
drop ib1 36.4 [list [at rk top] 2 0.4]
drop ib1 $mid [list [expr {$ref_y + 1.7}] 1]
set refb_y [expr {$ref_y - 1.26}]
stack 1 3 [expr {$ref_right + 1.6}] $refb_y
horizontal metal3 $refb_y [expr {$ref_right + 1.6}] [at rk x]
vertical metal3 [at rk x] $refb_y [at rk bottom]
stack 2 3 [at rk x] [at rk bottom]
via 2 [at rb x] [at rb bottom]
horizontal metal3 [at rb bottom] 0 [at rb x]
pin nb1 metal3 0.3 [at rb bottom]

# PTAT array up to its tracks
# from the top row's collector line, on the column of mkick's drain
drop gate_p [lindex [stripes mkick D] 0] [list [expr {$y2 + 1.85}] 1]
drop base $base_x [list [expr {$y2 - 1.85}] 1]

# dummy and 1x emitter returns to the vss rail
rect metal2 [expr {$dummy_vss_x - 0.5}] [expr {$y0 - 0.5}] [expr {$dummy_vss_x + 0.5}] $vss_y
rect metal2 [expr {$ptat_vss_x - 0.75}] [expr {$y0 - 0.5}] [expr {$ptat_vss_x + 0.75}] $vss_y

# small PMOS row, sources up to the vdd rail, diffusion bottoms aligned
lassign $mirror_p w l
# PTAT mirror and the I0 copy, interdigitated
mos_array mirror $mirror_fingers $w $l 60.3 [expr {$row_b + $w}] bottom
foreach {name w l x} {mp1 2 0.13 30.5  mp2 4 0.13 32.8  mup 0.3 10 40.055  moff 2 0.13 48.5  mgoff 4 0.13 73.0} {
  mos $name pmos $w $l 1 $x [expr {$row_b + $w}] bottom
}
foreach name {mp1 mp2 moff mgoff} { gate_line $name 0.75 }
gate_line mup
gate_line mirror
foreach name {mp1 mp2 moff mirror mgoff} { tie $name S $vdd_y }
tie mup D $vdd_y
foreach {name dy} {mpa -2 mpb 0 mcopy 2} { set strap_y($name) [net_strap mirror $name $dy] }
# Give mup's stripes tabs, because at 0.3 um wide they fail the metal area rules.
lassign [at mup xs] left right
rect metal1 [expr {$left + 0.08}] [expr {[at mup yc] - 0.15}] [expr {$left - 0.5}] [expr {[at mup yc] + 0.15}]
rect metal1 [expr {$right - 0.08}] [expr {[at mup yc] - 0.15}] [expr {$right + 0.5}] [expr {[at mup yc] + 0.15}]
rect metal2 [expr {$right - 0.1}] [at mup yc] [expr {$right + 0.1}] [expr {[at mup yc] + 0.6}]
drop sense $right [list [expr {[at mup yc] + 0.4}] 2]
foreach {net name} {en_b mp1 en_buf mp2 gate_p moff gate_s mgoff} {
  drop $net [lindex [stripes $name D] 0] [drain $name]
}
foreach {net name} {en mp1 en_b mp2 en_buf moff en_buf mgoff} {
  drop $net [expr {[lindex [at $name xs] end] + 0.55}] [gate $name]
}
drop en_b 42.9 [gate mup]
drop gate_p 54.2 [list $strap_y(mpa) 3] [gate mirror]
drop base 60.3 [list $strap_y(mpb) 3]
drop nmirror 67.1 [list $strap_y(mcopy) 3]

# stage sources and the line diode, one interdigitated array on one gate line
set half [expr {([tcl::mathop::+ {*}[dict values $source_fingers]]) * ($source_l + 0.38) / 2.0}]
mos_array sources $source_fingers $source_w $source_l [expr {0.8 + $half}] $row_a top
set right_edge [expr {max(2 * $half + 1.6, $ptat_vss_x + 1.5)}]
gate_line sources
tie sources S $vdd_y
# Straps 1.25 um wide carry the reference currents, up to 2.6 mA, to ib1's column and the ib2 and ib3 pins.
foreach {name dy w} {ms2 -6 1.25 ms1 -3 1.25 ms3 0 1.25 msd 3 0.4} {
  set strap_y([dict get $source_nets $name]) [net_strap sources $name $dy $w]
}
drop gline_d 1.7 [list $strap_y(gline_d) 3]
drop ib1 11.7 [list $strap_y(ib1) 3]
drop ib2 25.2 [list $strap_y(ib2) 3]
drop ib3 57.6 [list $strap_y(ib3) 3]
# ib2 and ib3 leave from their straps, so their tracks carry only the power-down switches' current.
pin ib2 metal3 25.2 $strap_y(ib2)
pin ib3 metal3 57.6 $strap_y(ib3)
drop gate_s 63.6 [gate sources]

# tap rails, and the well over both PMOS rows
rail p 0 $right_edge $vss_y
rail n 0.5 [expr {$right_edge - 0.5}] $vdd_y
rect nwell 0 [expr {$row_b - 1.0}] $right_edge [expr {$row_a + $source_w + 0.6}]
pin vss metal2 0.5 $vss_y

# metal3 to metal5 over the vdd rail, metal4 broken where a column crosses
# The stack holds the rail's drop along the source array to 0.1 mV against the line diode, and the pin is
# on metal5 so that the current reaches every source stripe through the same vias.
set rail_low [expr {$vdd_y - 3.5}]
set rail_high [expr {$vdd_y + 3.05}]
vias 2 0.6 [expr {$vdd_y - 0.5}] [expr {$right_edge - 0.6}] [expr {$vdd_y + 0.5}]
rect metal3 0.5 $rail_low [expr {$right_edge - 0.5}] $rail_high
rect metal5 0.5 [expr {$vdd_y - 4.5}] [expr {$right_edge - 0.5}] [expr {$vdd_y + 4.5}]
set x 0.5
foreach c [lsort -real -index 0 $columns] {
  lassign $c xc low high net w
  if {$high < $rail_low - 0.6 || $low > $rail_high + 0.6} { continue }
  set edge [expr {$xc - $w / 2.0 - 0.3}]
  if {$edge - $x > 1.0} { slab 3 5 $x $rail_low $edge $rail_high }
  set x [expr {max($x, $xc + $w / 2.0 + 0.3)}]
}
slab 3 5 $x $rail_low [expr {$right_edge - 0.5}] $rail_high
pin vdd metal5 1.0 $vdd_y

# channel tracks, each as long as its columns reach
foreach net [array names reach] {
  set xs [lsort -real $reach($net)]
  horizontal metal3 [track $net] [lindex $xs 0] [lindex $xs end] [width $net]
}
pin en metal3 [tcl::mathfunc::max {*}$reach(en)] [track en]

# metal4 columns must not meet
foreach a $columns {
  foreach b $columns {
    lassign $a xa ya1 ya2 na wa
    lassign $b xb yb1 yb2 nb wb
    set dx [expr {abs($xa - $xb)}]
    set gap [expr {($wa + $wb) / 2.0 + 0.3}]
    if {($na ne $nb || $dx > 0.01) && $dx < $gap && $ya1 < $yb2 + $gap && $yb1 < $ya2 + $gap} {
      error "columns $na at $xa and $nb at $xb meet"
    }
  }
}

select top cell
puts "caurix_core: [box width] x [box height] um"
gds write $out/$top.gds
quit -noprompt
