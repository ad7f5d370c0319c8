* probe: each stage current at its collector feed, and the PTAT voltage
* The feeds sit outside the core, so the same probes read the schematic and
* the extracted core.
let ic1 = -@l.xlna.xamp.xframe.xis1.xlc.l1[i]
let ic2 = -@l.xlna.xamp.xframe.xis2.xlc.l1[i]
let ic3 = -@l.xlna.xamp.xout.xlc.l1[i]
let vptat = v(xlna.xamp.xcore.ptat)
