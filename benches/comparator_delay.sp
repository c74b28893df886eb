Comparator decision time
.param vcm=0.5 pre=0

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* drive the clock through 50 ohm and the clock driver
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc enable 50
xdrv clk enable clkc vdd 0 clock_driver

* set the inputs on 800 fF nodes through 10 kohm
vcmn cmsrc 0 {vcm}
vdiff psrc cmsrc 1m
rinp psrc inp 10k
rinn cmsrc inn 10k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

xdut inp inn clkc outp outn vddc 0 comparator

* load each output with one buf_2
xbp outp 0 0 vdd vdd qp sky130_fd_sc_hd__buf_2
xbn outn 0 0 vdd vdd qn sky130_fd_sc_hd__buf_2
cqp qp 0 3f
cqn qn 0 3f

.csparam vhalf={vdd/2}
.csparam vlow={vdd/10}
.csparam vhigh={vdd*9/10}

* Start the latch opposite to the coming decision, so that the output must move.
.ic v(outp)={pre*vdd} v(outn)={(1-pre)*vdd}

.control
set num_threads=1
save clkc qp qn
let worst = 0
let failures = 0

* sweep common mode and sign
foreach cm 0.375 0.5 0.625
  foreach sign 1 -1
    alterparam vcm = $cm
    if $sign > 0
      alterparam pre = 0
    else
      alterparam pre = 1
    end
    reset
    let vd = $sign * 1m
    alter vdiff dc = $&vd
    tran 10p 9.5n

    * time the rising buffered output from CLKC
    meas tran t_clock when v(clkc)=$&vhalf rise=1
    if $sign > 0
      meas tran t_latch when v(qp)=$&vhalf rise=1
      meas tran held find v(qp) at=9.5n
    else
      meas tran t_latch when v(qn)=$&vhalf rise=1
      meas tran held find v(qn) at=9.5n
    end
    let delay = (t_latch - t_clock) * 1e9
    echo "case $sign mV at $cm V: $&delay ns"
    if delay > worst
      let worst = delay
    end

    * check the decision after 3.5 ns of reset
    if held < $&vhalf
      let failures = failures + 1
    end
  end
end

* measure the clock edge at the comparator
meas tran t_low when v(clkc)=$&vlow rise=1
meas tran t_high when v(clkc)=$&vhigh rise=1
let rise = (t_high - t_low) * 1e12

echo "clock_rise_ps = $&rise"
echo "decision_ns = $&worst"
echo "hold_failures = $&failures"
.endc
.end
