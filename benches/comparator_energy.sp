Comparator energy per decision
.param vcm=0.5

* supplies, with the comparator and the clock driver apart
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddk vddk 0 {vdd}

* drive a 100 MHz clock through 50 ohm and the clock driver
vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc enable 50
xdrv clk enable clkc vddk 0 clock_driver

* Move INP by 20 mV while the clock is low, so that every decision flips the latch.
vcmn cmsrc 0 {vcm}
vinp psrc 0 pulse({vcm-10m} {vcm+10m} 8n 100p 100p 9.9n 20n)
rinp psrc inp 2k
rinn cmsrc inn 2k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

xdut inp inn clkc outp outn vddc 0 comparator

* load each output with one buf_2
xbp outp 0 0 vdd vdd qp sky130_fd_sc_hd__buf_2
xbn outn 0 0 vdd vdd qn sky130_fd_sc_hd__buf_2
cqp qp 0 3f
cqn qn 0 3f

.csparam vsupply={vdd}

.control
set num_threads=1
save outp i(vddc) i(vddk)
tran 20p 101n

* average eight decisions after two settling cycles
meas tran charge_comparator integ i(vddc) from=20.5n to=100.5n
meas tran charge_clock integ i(vddk) from=20.5n to=100.5n
let energy = -charge_comparator * $&vsupply / 8 * 1e12
let clock_energy = -charge_clock * $&vsupply / 8 * 1e12

echo "energy_pj = $&energy"
echo "clock_energy_pj = $&clock_energy"
.endc
.end
