* settling: each stage within 2% of its final value
let settle_last = length(ic1) - 1
let settle_e1 = abs(ic1/ic1[settle_last] - 1)
let settle_e2 = abs(ic2/ic2[settle_last] - 1)
let settle_e3 = abs(ic3/ic3[settle_last] - 1)
meas tran settle_t1 when settle_e1=0.02 fall=last
meas tran settle_t2 when settle_e2=0.02 fall=last
meas tran settle_t3 when settle_e3=0.02 fall=last

* worst stage
let wake_stage = 1
let settle_worst = settle_t1
if settle_t2 gt settle_worst
  let wake_stage = 2
  let settle_worst = settle_t2
end
if settle_t3 gt settle_worst
  let wake_stage = 3
  let settle_worst = settle_t3
end

* a stage without a crossing, or a last crossing before the edge, prints nothing
let settle_ok = (settle_t1 + settle_t2 + settle_t3 gt 0) and (settle_worst gt t_edge) and (settle_worst lt time[settle_last])
if settle_ok
  let wake_ns = (settle_worst - t_edge)*1e9
  print wake_ns wake_stage
else
  echo "settle: no settling edge after the enable"
end
