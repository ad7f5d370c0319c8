* standby: supply current with the enable low
save vsup#branch xlna.xamp.xcore.ptat
tran 1n 3u 0 10n uic

* average over the last microsecond
meas tran idd_avg avg vsup#branch from=2u to=3u
let idd_ua = abs(idd_avg) * 1e6
let vptat = v(xlna.xamp.xcore.ptat)
let ptat_mv = vptat[length(time) - 1] * 1e3
print idd_ua ptat_mv
