* guard: stage currents and the PTAT voltage from the operating point
let ic1_ma = ic1*1e3
let ic2_ma = ic2*1e3
let ic3_ma = ic3*1e3
let ptat_mv = vptat*1e3
print ic1_ma ic2_ma ic3_ma ptat_mv

* an NaN fails every comparison, so it reads as off
let bias_ok = (ic1 gt 1e-3) and (ic2 gt 1e-3) and (ic3 gt 1e-3) and (vptat gt 0.02)
if bias_ok eq 0
  echo "bias: off"
end
