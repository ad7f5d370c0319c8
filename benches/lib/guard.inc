* guard: stage currents and I0 from the operating point
let ic1_ma = ic1*1e3
let ic2_ma = ic2*1e3
let ic3_ma = ic3*1e3
let i0_ua = i0*1e6
print ic1_ma ic2_ma ic3_ma i0_ua

* an NaN fails every comparison, so it reads as off
let bias_ok = (ic1 gt 1e-3) and (ic2 gt 1e-3) and (ic3 gt 1e-3) and (i0 gt 1e-5)
if bias_ok eq 0
  echo "bias: off"
end
