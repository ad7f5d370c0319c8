# caurix_stage layout, written by make layout

# ballast resistors from spice/caurix_stage.spice, as w and l in um
set ref_res {1 2.48}
set ballast_res {1 0.62}

set out build/layout
file mkdir $out
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set top caurix_stage
load $top
source [file join [file dirname [info script]] draw.tcl]

# npn13G2 grid
# The pitches make the cells' pSD abut, because a gap under 0.31 um fails pSD.b.
set y0 3.33
set pitch_y 7.56
set pitch_x 6.7
# The middle columns stand 3 um further apart than the pitch, to widen the spine and its legs for
# 10.3 mA beside the reference's 3 um line.
set gap 3.0

# stage, 2 by 4 unit cells with the collectors facing
set x0 3.35
set columns [list $x0 [expr {$x0 + $pitch_x}] [expr {$x0 + 2 * $pitch_x + $gap}] [expr {$x0 + 3 * $pitch_x + $gap}]]
lassign $columns x0 x1 x2 x3
set y1 [expr {$y0 + $pitch_y}]
set row_mid [expr {($y0 + $y1) / 2.0}]
foreach x $columns {
  npn $x $y0
  npn $x $y1 v
}

# reference pair above the middle columns, its pSD abutting the top row's
set ref_y [expr {$y1 + 6.66}]
foreach x [list $x1 $x2] { npn $x $ref_y }

# emitters: a band along each row, joined by a spine between the middle columns
# The reference's line comes down a gap in the top band to the top of the spine, where e and er meet
# in the frame. Metal2 covers the emitters only, and metal3 to metal5 spread out over the base strips.
set mid [expr {($x1 + $x2) / 2.0}]
set kelvin_y [expr {$row_mid + 1.0}]
set band_left [expr {$x0 - 0.925}]
set band_right [expr {$x3 + 0.925}]
set band_in 0.77
set band_out 2.0
set er_half 1.5
set gap_left [expr {$mid - $er_half - 0.3}]
set gap_right [expr {$mid + $er_half + 0.3}]
slab 2 3 $band_left [expr {$y0 - 0.785}] $band_right [expr {$y0 + $band_in}]
slab 3 4 $band_left [expr {$y0 - $band_out}] $band_right [expr {$y0 + $band_in}]
slab 4 5 [expr {$x0 + 0.6}] [expr {$y0 - $band_out}] $band_right [expr {$y0 + $band_in}]
foreach {left right} [list $band_left $gap_left $gap_right $band_right] {
  slab 2 3 $left [expr {$y1 - $band_in}] $right [expr {$y1 + 0.785}]
  slab 3 4 $left [expr {$y1 - $band_in}] $right [expr {$y1 + $band_out}]
  slab 4 5 [expr {max($left, $x0 + 0.6)}] [expr {$y1 - $band_in}] $right [expr {$y1 + $band_out}]
}
# The spine and its legs carry metal1 as well, and metal1 runs on under the reference's line between the legs.
set spine_left [expr {$x1 + 1.3}]
set spine_right [expr {$x2 - 1.3}]
slab 1 4 $spine_left [expr {$y0 + $band_in}] $spine_right $kelvin_y
foreach {left right} [list $spine_left $gap_left $gap_right $spine_right] {
  slab 1 4 $left $kelvin_y $right [expr {$y1 - $band_in}]
}
rect metal1 $gap_left $kelvin_y $gap_right [expr {$y1 - $band_in}]

# base rows, 1.6 um of metal1 outside the base strips, joined by a bar right of the last column
set b_x [expr {$x3 + 3.4}]
set b_width 1.6
set b_low [expr {$y0 - 1.02 - $b_width}]
set b_high [expr {$y1 + 1.02 + $b_width}]
foreach {ya yb} [list $b_low [expr {$y0 - 1.02}] [expr {$y1 + 1.02}] $b_high] {
  rect metal1 [expr {$x0 - 0.965}] $ya [expr {$b_x + $b_width}] $yb
}
rect metal1 $b_x $b_low [expr {$b_x + $b_width}] $b_high

# reference emitter line, a plate over the pair and a 3 um line down the gap, metal2 to metal5
# Metal5 stops 0.8 um above the c bar.
set ref_left [expr {$x1 - 0.925}]
set ref_right [expr {$x2 + 0.925}]
set c_bar_top [expr {$row_mid + 1.5}]
slab 2 5 $ref_left [expr {$b_high + 0.3}] $ref_right [expr {$ref_y + 0.75}]
slab 2 5 [expr {$mid - $er_half}] [expr {$c_bar_top + 0.8}] [expr {$mid + $er_half}] [expr {$b_high + 0.3}]
slab 2 4 [expr {$mid - $er_half}] [expr {$kelvin_y + 0.3}] [expr {$mid + $er_half}] [expr {$c_bar_top + 0.8}]

# collector columns and the c bar
# A 1.8 um column, twelve vias a layer at its middle and a bar widening 1.5 um a column hold 2.6 mA a
# column (Ic 10.3 mA at the hot crossing) within the kit's 1 and 2 mA/um and 0.4 mA a via.
for {set i 0} {$i < 4} {incr i} {
  set x [lindex $columns $i]
  rect metal1 [expr {$x - 0.9}] [expr {$y0 + 1.01}] [expr {$x + 0.9}] [expr {$y1 - 1.01}]
  for {set n 1} {$n < 5} {incr n} {
    vias $n [expr {$x - 0.8}] [expr {$row_mid - 0.6}] [expr {$x + 0.8}] [expr {$row_mid + 0.6}]
  }
  set w [expr {1.5 * (4 - $i)}]
  set left [expr {$i == 0 ? 0 : [lindex $columns [expr {$i - 1}]]}]
  rect metal5 $left [expr {$row_mid - $w / 2.0}] [expr {$x + 0.3}] [expr {$row_mid + $w / 2.0}]
}

# reference collectors on a metal1 and metal2 bar above the pair
slab 1 2 [expr {$ref_left + 0.05}] [expr {$ref_y + 1.1}] [expr {$ref_right - 0.05}] [expr {$ref_y + 2.4}]

# ballast resistors right of the pair, hanging from the collector bar's height
set ib_y [expr {$ref_y + 1.7}]
lassign $ref_res w l
resistor rk $w $l [expr {$x2 + 4.55}] $ib_y top
lassign $ballast_res w l
resistor rb $w $l [expr {[at rk x] + 2.0}] $ib_y top
horizontal metal2 $ib_y [expr {$ref_right - 0.05}] [at rb x] 0.6
horizontal metal2 [at rb bottom] [at rb x] [expr {[at rb x] + 1.0}]

# reference bases on a metal1 bar below the pair, out to rk's foot
rect metal1 [expr {$ref_left - 0.05}] [expr {$ref_y - 1.5}] [expr {[at rk x] + 0.45}] [expr {$ref_y - 1.02}]

# substrate tap
set vss_y [expr {$ref_y + 3.0}]
rail p [expr {[at rk x] - 0.5}] [expr {$b_x + $b_width}] $vss_y

# pins: b and c on opposite sides, e and er on either side of the gap, ib and nb by the reference
pin c metal5 0.25 $row_mid
pin b metal1 [expr {$b_x + $b_width / 2.0}] $row_mid
pin e metal4 $mid [expr {$kelvin_y - 0.3}]
pin er metal2 $mid [expr {$kelvin_y + 0.5}]
pin ib metal2 $mid $ib_y
pin nb metal2 [expr {[at rb x] + 0.8}] [at rb bottom]
pin vss metal2 [expr {$b_x + $b_width - 0.5}] $vss_y

select top cell
puts "caurix_stage: [box width] x [box height] um"
gds write $out/$top.gds
quit -noprompt
