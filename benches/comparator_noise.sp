Comparator input-referred noise estimate
.param vcm=0.5

* Devices are silent in transient and ngspice has no periodic noise analysis, so
* this figure is an estimate. The input-referred density from .noise, taken with
* the clock high and the integration nodes DP and DN held at a third of the
* supply, is integrated from 1 kHz to 1/(2 Tint), the noise bandwidth of an
* integrator that runs for Tint. Tint is taken from a transient, from the tail
* gate crossing half supply to the latch outputs' common mode crossing a quarter
* of the supply, where the NMOS pair starts to regenerate. The worst of three
* input common modes is printed.

* supplies
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* drive the clock: one edge in transient, held high for the operating point
vclk clksrc 0 dc {vdd} pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc enable 50
xdrv clk enable clkc vdd 0 clock_driver

* drive the inputs through 50 ohm, the difference source carrying the stimulus
vcmn cmsrc 0 {vcm}
vdiff psrc cmsrc dc 1m ac 1
rinp psrc inp 50
rinn cmsrc inn 50

xdut inp inn clkc outp outn vddc 0 comparator

* Hold DP and DN through 1 H inductors, which are noiseless and open at the
* noise frequencies. The hold source sits at 0 V, the reset level, in transient.
vhold hold 0 0
lholdp hold xdut.dp 1
lholdn hold xdut.dn 1

* load each output with one buf_2
xbp outp 0 0 vdd vdd qp sky130_fd_sc_hd__buf_2
xbn outn 0 0 vdd vdd qn sky130_fd_sc_hd__buf_2

.csparam vhalf={vdd/2}
.csparam vquarter={vdd/4}
.csparam vthird={vdd/3}

.control
set num_threads=1
let worst = 0
let tworst = 0

foreach cm 0.375 0.5 0.625
  alter vcmn dc = $cm

  * measure the integration time
  alter vhold dc = 0
  save xdut.clkb xdut.xp xdut.xn
  tran 5p 3n
  let common = (v(xdut.xp) + v(xdut.xn)) / 2
  meas tran t_tail when v(xdut.clkb)=$&vhalf fall=1
  meas tran t_regen when common=$&vquarter rise=1
  let tint = t_regen - t_tail
  let band = 1 / (2 * tint)
  set tintvar = $&tint
  set bandvar = $&band

  * integrate the input-referred density over the noise bandwidth
  delete all
  alter vhold dc = $&vthird
  noise v(xdut.dp, xdut.dn) vdiff dec 20 1k $bandvar
  setplot noise2
  let sigma = inoise_total * 1000
  let tns = $tintvar * 1e9
  echo "common mode $cm V: Tint $&tns ns, noise $&sigma mV rms"
  if sigma > worst
    let worst = sigma
    let tworst = tns
  end
  setplot const
  destroy all
end

echo "integration_ns = $&tworst"
echo "noise_mv = $&worst"
.endc
.end
