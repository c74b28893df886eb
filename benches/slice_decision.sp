Slice decision time through the mux
.param pre=0

* supplies and references
vdd vdd 0 {vdd}
vvcm vcm 0 {vref1/2}
vref2 vref2 0 {vref2}

* INP on the channel's top plate
vinp psrc vcm 0
rinp psrc inp 10k
cinp inp 0 1.08p

* other slices' auxiliary nodes, and this slice's own, at VCM
rinu vcm in_u 10k
cinu in_u 0 1.2p
rind vcm in_d 10k
cind in_d 0 1.2p
ratop vcm atop 10k

* H held in reset and routed through the mux, the auxiliary array in reset, trim at code 0
vhi hi 0 {vdd}
vlo lo 0 0
vclk clkc 0 pulse(0 {vdd} 1n 80p 80p 4.9n 10n)

xslice inp in_u in_d atop lo lo lo lo lo lo lo clkc hi hi lo lo hi lo lo lo lo lo lo lo lo
+ outp outn vcm vref2 vdd 0 slice

* each output drives one buf_2 in the channel
coutp outp 0 5f
coutn outn 0 5f

.csparam vhalf={vdd/2}
.ic v(outp)={pre*vdd} v(outn)={(1-pre)*vdd}

.control
set num_threads=1
save clkc outp outn

* find the slice's own trip on INP by bisection to 10 uV
let low = -20m
let high = 20m
let step = 0
while step < 12
  let trial = (low + high) / 2
  alter vinp dc = $&trial
  tran 20p 4n
  let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  if decision > 0
    let high = trial
  else
    let low = trial
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"

* decide 1 mV each side of the trip, each from the opposite state
let worst = 0
let failures = 0
foreach sign 1 -1
  if $sign > 0
    alterparam pre = 0
  else
    alterparam pre = 1
  end
  reset
  let vd = trip + $sign * 1m
  alter vinp dc = $&vd
  tran 10p 9.5n
  meas tran t_clock when v(clkc)=$&vhalf rise=1
  if $sign > 0
    meas tran t_latch when v(outp)=$&vhalf rise=1
    meas tran held find v(outp) at=9.5n
  else
    meas tran t_latch when v(outn)=$&vhalf rise=1
    meas tran held find v(outn) at=9.5n
  end
  let delay = (t_latch - t_clock) * 1e9
  echo "slice: $sign mV decided in $&delay ns"
  if delay > worst
    let worst = delay
  end
  if held < $&vhalf
    let failures = failures + 1
  end
end

echo "decision_ns = $&worst"
echo "wrong_decisions = $&failures"
.endc
.end
