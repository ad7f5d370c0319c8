# drawing helpers, in um
proc grid {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
  box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
  paint $layer
}
proc horizontal {layer y x1 x2 {w 0.4}} {
  rect $layer [expr {min($x1, $x2) - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + $w / 2.0}] [expr {$y + $w / 2.0}]
}
proc vertical {layer x y1 y2 {w 0.4}} {
  rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2) - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2) + $w / 2.0}]
}
set metal {metal1 metal2 metal3 metal4 metal5}
# The lower pad is 0.3 um, so that it fits on a 0.2 um stripe beside its neighbour.
proc via {n x y} {
  global metal
  set x [grid $x]
  set y [grid $y]
  foreach layer [lrange $metal [expr {$n - 1}] $n] d {0.15 0.2} {
    rect $layer [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
  }
  rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc stack {from to x y} {
  for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}
proc place {cell x y {orient 0}} {
  box values [grid $x] [grid $y] [grid $x] [grid $y]
  getcell $cell $orient child 0 0
}
proc npn {x y {orient 0}} { place npn13G2 $x $y $orient }

# via array over a rectangle, both metals 0.1 um wider
proc vias {n x1 y1 x2 y2} {
  global metal
  foreach layer [lrange $metal [expr {$n - 1}] $n] {
    rect $layer [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
  }
  rect via$n $x1 $y1 $x2 $y2
}
# metal from layer a to layer b over a rectangle, via arrays 0.15 um inside it
# Slabs are joined edge to edge, never overlapped, because Magic cuts each via rectangle on its own grid.
proc slab {a b x1 y1 x2 y2} {
  global metal
  foreach layer [lrange $metal [expr {$a - 1}] [expr {$b - 1}]] { rect $layer $x1 $y1 $x2 $y2 }
  for {set n $a} {$n < $b} {incr n} {
    rect via$n [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
  }
}
# tap strip with its metal2 rail
proc rail {kind x1 x2 y} {
  rect ${kind}subdiff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
  rect ${kind}subdiffcont [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
  rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
  rect via1 [expr {$x1 + 0.15}] [expr {$y - 0.1}] [expr {$x2 - 0.15}] [expr {$y + 0.1}]
  rect metal2 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
}
proc pin {name layer x y} {
  box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
  label $name c $layer
  port make
}

# device records
proc label_position {label} {
  findlabel $label
  return [lrange [box values] 0 1]
}
# resistor standing on y, or hanging from its top pad at y
proc resistor {name w l x y {align bottom}} {
  global device top
  set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
  load $cell
  # Add EXTBlock over the poly by hand, because Magic writes rppd without it.
  property MASKHINTS_EXTBLOCK "[expr {-$w / 2.0 - 0.2}] [expr {-$l / 2.0 - 0.61}] [expr {$w / 2.0 + 0.2}] [expr {$l / 2.0 + 0.61}]"
  set ytop [lindex [label_position R1] 1]
  set ybottom [lindex [label_position R2] 1]
  load $top
  set y [expr {$align eq "bottom" ? $y + $l / 2.0 + 0.43 : $y - $ytop}]
  place $cell $x $y
  set device($name) [dict create x $x top [expr {$y + $ytop}] bottom [expr {$y + $ybottom}]]
}
proc at {name key} {
  global device
  return [dict get $device($name) $key]
}
