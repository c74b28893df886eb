Comparator input-referred offset
.param vcm=0.5

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* drive one clock edge through 50 ohm and the clock driver
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc enable 50
xdrv clk enable clkc vdd 0 clock_driver

* set the inputs on 800 fF nodes through 10 kohm
vcmn cmsrc 0 {vcm}
vdiff psrc cmsrc 0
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

.control
set num_threads=1
save outp outn

* bisect on V(INP) - V(INN) down to 1.2 uV
let low = -40m
let high = 40m
let step = 0
while step < 16
  let trial = (low + high) / 2
  alter vdiff dc = $&trial
  tran 20p 5.5n
  let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  echo "step $&step: $&trial V gives $&decision V"
  if decision > 0
    let high = trial
  else
    let low = trial
  end
  destroy all
  let step = step + 1
end

let offset = (low + high) / 2 * 1000
echo "offset_mv = $&offset"
.endc
.end
