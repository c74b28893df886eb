Mocspan power-down current after operation
.include "$ROOT/spice/channel.spice"
.include "$ROOT/spice/mocspan_analog.spice"
.include "$ROOT/spice/logic_cosim.spice"

* supplies and references through the bench's own impedances
Vdd vdd 0 {vdd}
Vref1 ref1_source 0 {vref1}
Rref1 ref1_source ref1_wire 10
Lref1 ref1_wire vref1 1n
Vref2 ref2_source 0 {vref2}
Rref2 ref2_source ref2_wire 10
Lref2 ref2_wire vref2 1n

* hold the input at mid-scale, run the clock, and raise EN for 35 clocks
* EN falls at 652 ns, in the trim search's second step, after VCM has settled and every comparator has decided
Vin in_source 0 0.5
Rin in_source vin 50
Vclock clock_source 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Venable enable_source 0 PWL(0 0 301.95n 0 302.05n {vdd} 651.95n {vdd} 652.05n 0)
Renable enable_source en 50

xanalog vin vref1 vref2 clk en clkl enl cmp0 cmp1 cmp2 track0 tie0 hrst0 up1_0 dn1_0 up0_0 dn0_0 t0_4 t0_3 t0_2 t0_1 t0_0 apply0 half0 sh0 su0 sd0 cen0 track1 tie1 hrst1 up1_1 dn1_1 up0_1 dn0_1 t1_4 t1_3 t1_2 t1_1 t1_0 apply1 half1 sh1 su1 sd1 cen1 track2 tie2 hrst2 up1_2 dn1_2 up0_2 dn0_2 t2_4 t2_3 t2_2 t2_1 t2_0 apply2 half2 sh2 su2 sd2 cen2 arst0 au0_3 au0_2 au0_1 au0_0 ad0_3 ad0_2 ad0_1 ad0_0 arst1 au1_3 au1_2 au1_1 au1_0 ad1_3 ad1_2 ad1_1 ad1_0
+ vdd 0 mocspan_analog
xlogic clkl enl cmp0 cmp1 cmp2 track0 tie0 hrst0 up1_0 dn1_0 up0_0 dn0_0 t0_4 t0_3 t0_2 t0_1 t0_0 apply0 half0 sh0 su0 sd0 cen0 track1 tie1 hrst1 up1_1 dn1_1 up0_1 dn0_1 t1_4 t1_3 t1_2 t1_1 t1_0 apply1 half1 sh1 su1 sd1 cen1 track2 tie2 hrst2 up1_2 dn1_2 up0_2 dn0_2 t2_4 t2_3 t2_2 t2_1 t2_0 apply2 half2 sh2 su2 sd2 cen2 arst0 au0_3 au0_2 au0_1 au0_0 ad0_3 ad0_2 ad0_1 ad0_0 arst1 au1_3 au1_2 au1_1 au1_0 ad1_3 ad1_2 ad1_1 ad1_0
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid dch1 dch0 ready vdd 0 logic_cosim

* start every comparator latch in a defined state
.ic v(xanalog.outp0)=0 v(xanalog.outn0)={vdd} v(xanalog.outp1)=0 v(xanalog.outn1)={vdd} v(xanalog.outp2)=0 v(xanalog.outn2)={vdd}

.save i(vdd) i(vref1) i(vref2) v(xanalog.vcm) v(t0_3)
.tran 0.25n 1152n 0 0.25n uic

* measure with EN low from the start, after the nodes settle from zero
.meas tran cold_idd avg i(vdd) from=150n to=300n
.meas tran cold_iref1 avg i(vref1) from=150n to=300n
.meas tran cold_iref2 avg i(vref2) from=150n to=300n
.meas tran cold_ua param='-(cold_idd + cold_iref1 + cold_iref2) * 1e6'

* confirm the run: current while enabled, VCM and the trial bit that the search's first step sets
.meas tran run_idd avg i(vdd) from=340n to=650n
.meas tran run_iref1 avg i(vref1) from=340n to=650n
.meas tran run_iref2 avg i(vref2) from=340n to=650n
.meas tran run_ua param='-(run_idd + run_iref1 + run_iref2) * 1e6'
.meas tran vcm_v find v(xanalog.vcm) at=650n
.meas tran search_v find v(t0_3) at=650n

* measure over the last 30 clocks, from 200 ns after EN falls
.meas tran idd avg i(vdd) from=852n to=1152n
.meas tran iref1 avg i(vref1) from=852n to=1152n
.meas tran iref2 avg i(vref2) from=852n to=1152n
.meas tran idd_ua param='-(idd + iref1 + iref2) * 1e6'
.meas tran vdd_ua param='-idd * 1e6'
.end
