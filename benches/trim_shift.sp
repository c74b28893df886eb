Trim bank shift on an 800 fF node
.param code=0

* supplies
vdd vdd 0 {vdd}

* feed VREF2 through 10 ohm and 1 nH onto the reference block's 5 pF
vref vrefsrc 0 {vref2}
rref vrefsrc vrefmid 10
lref vrefmid vref2 1n
xdec1 vref2 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xdec2 vref2 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xdec3 vref2 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xdec4 vref2 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xdec5 vref2 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xdec6 vref2 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

* set the code bits through 50 ohm
vt4 t4src 0 {vdd * floor(code / 16)}
vt3 t3src 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2 t2src 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 t1src 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 t0src 0 {vdd * (code - 2 * floor(code / 2))}
rt4 t4src t4 50
rt3 t3src t3 50
rt2 t2src t2 50
rt1 t1src t1 50
rt0 t0src t0 50

* The MIM and the bank's own 82 fF make INP an 800 fF node at tt. A switch
* resets it to 0.5 V and opens at 2 ns, and APPLY rises at 4 ns.
xcnode inp 0 sky130_fd_pr__cap_mim_m3_1 W=18.75 L=18.75 MF=1 m=1
vset setsrc 0 0.5
vrst rstsrc 0 pulse({vdd} 0 2n 100p 100p 1 2)
rrst rstsrc rst 50
xswitch inp rst setsrc 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vapply applysrc 0 pulse(0 {vdd} 4n 100p 100p 1 2)
rapply applysrc apply 50

* the half-step unit stays at VSS, as in the search
vhalf half 0 0
xdut inp t4 t3 t2 t1 t0 apply half vref2 vdd 0 trim_bank

.control
set num_threads=1
save inp
let settle = 0

* step through codes 0, 15, 16 and 31
foreach c 0 15 16 31
  alterparam code = $c
  reset
  tran 10p 9n
  meas tran before find v(inp) at=3.9n
  meas tran early find v(inp) at=6n
  meas tran after find v(inp) at=8.9n
  let delta = (after - before) * 1000
  let late = abs(after - early) * 1000
  echo "code $c: shift $&delta mV, $&late mV left 2 ns after APPLY"
  set shift$c = $&delta
  if late > settle
    let settle = late
  end
  destroy all
end

* derive step and range
let step = ($shift31 - $shift0) / 31
let middle = $shift16 - $shift15
let low = $shift0
let high = $shift31

echo "trim_step_mv = $&step"
echo "trim_middle_step_mv = $&middle"
echo "trim_low_mv = $&low"
echo "trim_high_mv = $&high"
echo "trim_settle_mv = $&settle"
.endc
.end
