* stage_z: base and collector voltages of stage $n in the last ac run
* Stage 1's base is the amplifier's node b1, the others sit inside xamp.
if $n = 1
  let zb = v(xlna.b1)
  let zc = v(xlna.xamp.c1)
else
  let zb = v(xlna.xamp.b{$n})
  let zc = v(xlna.xamp.c{$n})
end
