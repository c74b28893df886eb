Mocspan array steps
.include "$ROOT/spice/channel.spice"
.include "$ROOT/spice/mocspan_analog.spice"

* place the logic's edges one clock-to-output delay after CLK
.param tclk=10n delay=1n edge=100p
.func rise(c) {5n + c*tclk + delay}
.func fall(c) {10n + c*tclk + delay}

* Size the bench's MIM units exactly as the auxiliary array's unit is drawn, so that
* H's total comes out in auxiliary units. Change unit with the array.
.param unit=4.70 inject=0.5
.csparam fullscale={vref1}
.csparam auxscale={vref2}
.csparam injection={inject}

* feed supplies and references through the bench's own impedances
Vdd vdd 0 {vdd}
Vref1 ref1_source 0 {vref1}
Rref1 ref1_source ref1_wire 10
Lref1 ref1_wire vref1 1n
Vref2 ref2_source 0 {vref2}
Rref2 ref2_source ref2_wire 10
Lref2 ref2_wire vref2 1n

* drive input, clock and enable through 50 ohm, the second sample from clock 15
Vin in_source 0 PWL(0 0.375 {fall(14)} 0.375 {fall(14)+edge} 0.625)
Rin in_source vin 50
Vclock clock_source 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Rclock clock_source clk 50
Venable enable_source 0 {vdd}
Renable enable_source en 50

* track on channel 0 at clocks 0 and 15, release TOP and H together one clock later,
* then apply trim code 16 and the half-step unit as a conversion does
Vtrack0 track0 0 PWL(0 {vdd} {rise(1)} {vdd} {rise(1)+edge} 0 {rise(15)} 0 {rise(15)+edge} {vdd} {rise(16)} {vdd} {rise(16)+edge} 0)
Vtie0 tie0 0 0
Vhrst0 hrst0 0 PWL(0 {vdd} {rise(1)} {vdd} {rise(1)+edge} 0 {fall(5)} 0 {fall(5)+edge} {vdd}
+ {rise(16)} {vdd} {rise(16)+edge} 0 {fall(20)} 0 {fall(20)+edge} {vdd})
Vt0_4 t0_4 0 {vdd}
Vt0_3 t0_3 0 0
Vt0_2 t0_2 0 0
Vt0_1 t0_1 0 0
Vt0_0 t0_0 0 0
Vapply0 apply0 0 PWL(0 0 {fall(1)} 0 {fall(1)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(16)} 0 {fall(16)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vhalf0 half0 0 PWL(0 0 {fall(1)} 0 {fall(1)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(16)} 0 {fall(16)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vcen0 cen0 0 {vdd}

* move A up at clock 3 and B down at 4, then A down at 18 and B up at 19
Vup1_0 up1_0 0 PWL(0 0 {fall(3)} 0 {fall(3)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0)
Vdn0_0 dn0_0 0 PWL(0 0 {fall(4)} 0 {fall(4)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0)
Vdn1_0 dn1_0 0 PWL(0 0 {fall(18)} 0 {fall(18)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vup0_0 up0_0 0 PWL(0 0 {fall(19)} 0 {fall(19)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)

* turn INN from H to array U at clocks 5 and 20, and back at 14 and 29, breaking before making
Vsh0 sh0 0 PWL(0 {vdd} {fall(5)} {vdd} {fall(5)+edge} 0 {fall(14)+0.5n} 0 {fall(14)+0.5n+edge} {vdd}
+ {fall(20)} {vdd} {fall(20)+edge} 0 {fall(29)+0.5n} 0 {fall(29)+0.5n+edge} {vdd})
Vsu0 su0 0 PWL(0 0 {fall(5)+0.5n} 0 {fall(5)+0.5n+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(20)+0.5n} 0 {fall(20)+0.5n+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vsd0 sd0 0 0

* tie channels 1 and 2 to VCM and leave their comparators unclocked
Vtrack1 track1 0 0
Vtie1 tie1 0 {vdd}
Vhrst1 hrst1 0 {vdd}
Vup1_1 up1_1 0 0
Vdn1_1 dn1_1 0 0
Vup0_1 up0_1 0 0
Vdn0_1 dn0_1 0 0
Vt1_4 t1_4 0 {vdd}
Vt1_3 t1_3 0 0
Vt1_2 t1_2 0 0
Vt1_1 t1_1 0 0
Vt1_0 t1_0 0 0
Vapply1 apply1 0 0
Vhalf1 half1 0 0
Vsh1 sh1 0 {vdd}
Vsu1 su1 0 0
Vsd1 sd1 0 0
Vcen1 cen1 0 0
Vtrack2 track2 0 0
Vtie2 tie2 0 {vdd}
Vhrst2 hrst2 0 {vdd}
Vup1_2 up1_2 0 0
Vdn1_2 dn1_2 0 0
Vup0_2 up0_2 0 0
Vdn0_2 dn0_2 0 0
Vt2_4 t2_4 0 {vdd}
Vt2_3 t2_3 0 0
Vt2_2 t2_2 0 0
Vt2_1 t2_1 0 0
Vt2_0 t2_0 0 0
Vapply2 apply2 0 0
Vhalf2 half2 0 0
Vsh2 sh2 0 {vdd}
Vsu2 su2 0 0
Vsd2 sd2 0 0
Vcen2 cen2 0 0

* move array U up 8 4 2 1 at clocks 6 to 9 and down at 10 to 13, then down at 21 to 24
* and up at 25 to 28, and return every plate with the reset at clocks 14 and 29
Varst0 arst0 0 PWL(0 {vdd} {rise(0)} {vdd} {rise(0)+edge} 0 {fall(14)} 0 {fall(14)+edge} {vdd}
+ {rise(15)} {vdd} {rise(15)+edge} 0 {fall(29)} 0 {fall(29)+edge} {vdd})
Vau0_3 au0_3 0 PWL(0 0 {fall(6)} 0 {fall(6)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(25)} 0 {fall(25)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vau0_2 au0_2 0 PWL(0 0 {fall(7)} 0 {fall(7)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(26)} 0 {fall(26)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vau0_1 au0_1 0 PWL(0 0 {fall(8)} 0 {fall(8)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(27)} 0 {fall(27)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vau0_0 au0_0 0 PWL(0 0 {fall(9)} 0 {fall(9)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(28)} 0 {fall(28)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vad0_3 ad0_3 0 PWL(0 0 {fall(10)} 0 {fall(10)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(21)} 0 {fall(21)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vad0_2 ad0_2 0 PWL(0 0 {fall(11)} 0 {fall(11)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(22)} 0 {fall(22)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vad0_1 ad0_1 0 PWL(0 0 {fall(12)} 0 {fall(12)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(23)} 0 {fall(23)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)
Vad0_0 ad0_0 0 PWL(0 0 {fall(13)} 0 {fall(13)+edge} {vdd} {fall(14)} {vdd} {fall(14)+edge} 0
+ {fall(24)} 0 {fall(24)+edge} {vdd} {fall(29)} {vdd} {fall(29)+edge} 0)

* hold array D in reset
Varst1 arst1 0 {vdd}
Vau1_3 au1_3 0 0
Vau1_2 au1_2 0 0
Vau1_1 au1_1 0 0
Vau1_0 au1_0 0 0
Vad1_3 ad1_3 0 0
Vad1_2 ad1_2 0 0
Vad1_1 ad1_1 0 0
Vad1_0 ad1_0 0 0

* connect the top level with every logic port driven, in port order
xanalog vin vref1 vref2 clk en clkl enl cmp0 cmp1 cmp2
+ track0 tie0 hrst0 up1_0 dn1_0 up0_0 dn0_0 t0_4 t0_3 t0_2 t0_1 t0_0 apply0 half0 sh0 su0 sd0 cen0
+ track1 tie1 hrst1 up1_1 dn1_1 up0_1 dn0_1 t1_4 t1_3 t1_2 t1_1 t1_0 apply1 half1 sh1 su1 sd1 cen1
+ track2 tie2 hrst2 up1_2 dn1_2 up0_2 dn0_2 t2_4 t2_3 t2_2 t2_1 t2_0 apply2 half2 sh2 su2 sd2 cen2
+ arst0 au0_3 au0_2 au0_1 au0_0 ad0_3 ad0_2 ad0_1 ad0_0
+ arst1 au1_3 au1_2 au1_1 au1_0 ad1_3 ad1_2 ad1_1 ad1_0
+ vdd 0 mocspan_analog

* Inject a known charge into H through one kit MIM unit from a stiff source, up at clock 2
* and down at 17. The unit reaches H by its flattened name inside the slice.
Vinject inject_source 0 PWL(0 0 {fall(2)} 0 {fall(2)+edge} {inject} {fall(17)} {inject} {fall(17)+edge} 0)
Xinject inject_source xanalog.xchannel0.xslice.h sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}

* divide a 1 V step between a 40 fF bench capacitor and one kit MIM unit
Vunit unit_source 0 PWL(0 0 1n 0 1.1n 1)
Cunit unit_source unit_top 40f
Runit unit_top 0 1e12
Xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}

* start every comparator latch decided
.ic v(xanalog.outp0)=0 v(xanalog.outn0)={vdd} v(xanalog.outp1)=0 v(xanalog.outn1)={vdd} v(xanalog.outp2)=0 v(xanalog.outn2)={vdd}

.control
set num_threads=1
save v(unit_top) v(xanalog.xchannel0.top) v(xanalog.xchannel0.xslice.h) v(xanalog.xchannel0.xslice.inn)
+ v(xanalog.xchannel0.xarray.pa) v(xanalog.xchannel0.xarray.na) v(xanalog.xchannel0.xarray.pb) v(xanalog.xchannel0.xarray.nb)
+ v(xanalog.xchannel0.xslice.xaux_pu3) v(xanalog.xchannel0.xslice.xaux_pu2) v(xanalog.xchannel0.xslice.xaux_pu1) v(xanalog.xchannel0.xslice.xaux_pu0)
+ v(xanalog.xchannel0.xslice.xaux_pd3) v(xanalog.xchannel0.xslice.xaux_pd2) v(xanalog.xchannel0.xslice.xaux_pd1) v(xanalog.xchannel0.xslice.xaux_pd0)
echo "steps: converting two samples on channel 0 and array U"
tran 0.1n 300n

* Read each node 0.1 ns before rising edge c (at 4.9 ns + c x 10 ns), while the comparator
* is in reset and the previous falling edge's step has settled. Names carry c.
foreach c 2 3 17 18
  let t = 4.9n + $c * 10n
  meas tran h_{$c} find v(xanalog.xchannel0.xslice.h) at=$&t
end
foreach c 3 4 5 18 19 20
  let t = 4.9n + $c * 10n
  meas tran top_{$c} find v(xanalog.xchannel0.top) at=$&t
end
foreach c 6 7 8 9 10 11 12 13 14 21 22 23 24 25 26 27 28 29
  let t = 4.9n + $c * 10n
  meas tran inn_{$c} find v(xanalog.xchannel0.xslice.inn) at=$&t
end
meas tran unit_share find v(unit_top) at=4n

* read the MSB plates around their own moves
meas tran pa_3 find v(xanalog.xchannel0.xarray.pa) at=34.9n
meas tran pa_4 find v(xanalog.xchannel0.xarray.pa) at=44.9n
meas tran nb_4 find v(xanalog.xchannel0.xarray.nb) at=44.9n
meas tran nb_5 find v(xanalog.xchannel0.xarray.nb) at=54.9n
meas tran na_18 find v(xanalog.xchannel0.xarray.na) at=184.9n
meas tran na_19 find v(xanalog.xchannel0.xarray.na) at=194.9n
meas tran pb_19 find v(xanalog.xchannel0.xarray.pb) at=194.9n
meas tran pb_20 find v(xanalog.xchannel0.xarray.pb) at=204.9n

* read the auxiliary plates around their own moves in sample 0
meas tran pu3_6 find v(xanalog.xchannel0.xslice.xaux_pu3) at=64.9n
meas tran pu3_7 find v(xanalog.xchannel0.xslice.xaux_pu3) at=74.9n
meas tran pu2_7 find v(xanalog.xchannel0.xslice.xaux_pu2) at=74.9n
meas tran pu2_8 find v(xanalog.xchannel0.xslice.xaux_pu2) at=84.9n
meas tran pu1_8 find v(xanalog.xchannel0.xslice.xaux_pu1) at=84.9n
meas tran pu1_9 find v(xanalog.xchannel0.xslice.xaux_pu1) at=94.9n
meas tran pu0_9 find v(xanalog.xchannel0.xslice.xaux_pu0) at=94.9n
meas tran pu0_10 find v(xanalog.xchannel0.xslice.xaux_pu0) at=104.9n
meas tran pd3_10 find v(xanalog.xchannel0.xslice.xaux_pd3) at=104.9n
meas tran pd3_11 find v(xanalog.xchannel0.xslice.xaux_pd3) at=114.9n
meas tran pd2_11 find v(xanalog.xchannel0.xslice.xaux_pd2) at=114.9n
meas tran pd2_12 find v(xanalog.xchannel0.xslice.xaux_pd2) at=124.9n
meas tran pd1_12 find v(xanalog.xchannel0.xslice.xaux_pd1) at=124.9n
meas tran pd1_13 find v(xanalog.xchannel0.xslice.xaux_pd1) at=134.9n
meas tran pd0_13 find v(xanalog.xchannel0.xslice.xaux_pd0) at=134.9n
meas tran pd0_14 find v(xanalog.xchannel0.xslice.xaux_pd0) at=144.9n

* read them again in sample 1
meas tran pd3_21 find v(xanalog.xchannel0.xslice.xaux_pd3) at=214.9n
meas tran pd3_22 find v(xanalog.xchannel0.xslice.xaux_pd3) at=224.9n
meas tran pd2_22 find v(xanalog.xchannel0.xslice.xaux_pd2) at=224.9n
meas tran pd2_23 find v(xanalog.xchannel0.xslice.xaux_pd2) at=234.9n
meas tran pd1_23 find v(xanalog.xchannel0.xslice.xaux_pd1) at=234.9n
meas tran pd1_24 find v(xanalog.xchannel0.xslice.xaux_pd1) at=244.9n
meas tran pd0_24 find v(xanalog.xchannel0.xslice.xaux_pd0) at=244.9n
meas tran pd0_25 find v(xanalog.xchannel0.xslice.xaux_pd0) at=254.9n
meas tran pu3_25 find v(xanalog.xchannel0.xslice.xaux_pu3) at=254.9n
meas tran pu3_26 find v(xanalog.xchannel0.xslice.xaux_pu3) at=264.9n
meas tran pu2_26 find v(xanalog.xchannel0.xslice.xaux_pu2) at=264.9n
meas tran pu2_27 find v(xanalog.xchannel0.xslice.xaux_pu2) at=274.9n
meas tran pu1_27 find v(xanalog.xchannel0.xslice.xaux_pu1) at=274.9n
meas tran pu1_28 find v(xanalog.xchannel0.xslice.xaux_pu1) at=284.9n
meas tran pu0_28 find v(xanalog.xchannel0.xslice.xaux_pu0) at=284.9n
meas tran pu0_29 find v(xanalog.xchannel0.xslice.xaux_pu0) at=294.9n

* Compare the MSB steps on TOP with VREF1 x units/32 along their own direction, in LSB
* of VREF1/128, so that a step that moves the wrong way reads as a large negative error.
let lsb = fullscale / 128
let a_up = top_4 - top_3
let b_down = top_5 - top_4
let a_down = top_19 - top_18
let b_up = top_20 - top_19
let msb_a_up_error = (a_up - fullscale / 4) / lsb
let msb_a_down_error = (-a_down - fullscale / 4) / lsb
let msb_b_up_error = (b_up - fullscale / 8) / lsb
let msb_b_down_error = (-b_down - fullscale / 8) / lsb

* compare each auxiliary step on INN, the mean of its two samples, with VREF2 x units/32
let u8 = ((inn_7 - inn_6) + (inn_26 - inn_25)) / 2
let u4 = ((inn_8 - inn_7) + (inn_27 - inn_26)) / 2
let u2 = ((inn_9 - inn_8) + (inn_28 - inn_27)) / 2
let u1 = ((inn_10 - inn_9) + (inn_29 - inn_28)) / 2
let d8 = ((inn_11 - inn_10) + (inn_22 - inn_21)) / 2
let d4 = ((inn_12 - inn_11) + (inn_23 - inn_22)) / 2
let d2 = ((inn_13 - inn_12) + (inn_24 - inn_23)) / 2
let d1 = ((inn_14 - inn_13) + (inn_25 - inn_24)) / 2
let aux_8_up_error = (u8 - auxscale / 4) / lsb
let aux_4_up_error = (u4 - auxscale / 8) / lsb
let aux_2_up_error = (u2 - auxscale / 16) / lsb
let aux_1_up_error = (u1 - auxscale / 32) / lsb
let aux_8_down_error = (-d8 - auxscale / 4) / lsb
let aux_4_down_error = (-d4 - auxscale / 8) / lsb
let aux_2_down_error = (-d2 - auxscale / 16) / lsb
let aux_1_down_error = (-d1 - auxscale / 32) / lsb

* ratio the MSB steps to the mean auxiliary unit step over all 60 units moved
let aux_unit = (abs(u8) + abs(u4) + abs(u2) + abs(u1) + abs(d8) + abs(d4) + abs(d2) + abs(d1)) / 30
let aux_lsb_mv = 1000 * aux_unit
let msb_a_ratio = (abs(a_up) + abs(a_down)) / 2 / aux_unit - 32
let msb_b_ratio = (abs(b_up) + abs(b_down)) / 2 / aux_unit - 16

* Take TOP's and the auxiliary node's totals in units as the units moved, each weighted
* by its plate's own swing, over the node's steps. Every plate stepped here is a whole
* number of the kit unit that the bench sizes. H's total is the injected
* charge over its step, C_H = C_unit (V/dV - 1), less the injecting unit.
let c_unit_ff = 1e15 * 40f * (1 / unit_share - 1)
let top_moved = 8 * abs(pa_4 - pa_3) + 4 * abs(nb_5 - nb_4) + 8 * abs(na_19 - na_18) + 4 * abs(pb_20 - pb_19)
let c_top_units = top_moved / (abs(a_up) + abs(b_down) + abs(a_down) + abs(b_up))
let aux_moved = 8 * abs(pu3_7 - pu3_6) + 4 * abs(pu2_8 - pu2_7) + 2 * abs(pu1_9 - pu1_8) + abs(pu0_10 - pu0_9)
let aux_moved = aux_moved + 8 * abs(pd3_11 - pd3_10) + 4 * abs(pd2_12 - pd2_11) + 2 * abs(pd1_13 - pd1_12) + abs(pd0_14 - pd0_13)
let aux_moved = aux_moved + 8 * abs(pd3_22 - pd3_21) + 4 * abs(pd2_23 - pd2_22) + 2 * abs(pd1_24 - pd1_23) + abs(pd0_25 - pd0_24)
let aux_moved = aux_moved + 8 * abs(pu3_26 - pu3_25) + 4 * abs(pu2_27 - pu2_26) + 2 * abs(pu1_28 - pu1_27) + abs(pu0_29 - pu0_28)
let c_aux_units = aux_moved / (abs(u8) + abs(u4) + abs(u2) + abs(u1) + abs(d8) + abs(d4) + abs(d2) + abs(d1)) / 2
let c_h_units = (injection / (h_3 - h_2) - injection / (h_18 - h_17)) / 2 - 1
let c_top_ff = c_top_units * c_unit_ff
let c_h_ff = c_h_units * c_unit_ff
let c_aux_ff = c_aux_units * c_unit_ff

* The auxiliary node holds no MIM but its 30 switched units, all moved here, so the rest of
* its total is gate, junction and wire load. TOP's dummy and every unit on H sit on fixed
* plates, so their non-MIM share cannot be told from a step and is not measured.
let non_mim_aux = 100 * (1 - 30 / c_aux_units)

echo "msb_a_up_error_lsb = $&msb_a_up_error"
echo "msb_a_down_error_lsb = $&msb_a_down_error"
echo "msb_b_up_error_lsb = $&msb_b_up_error"
echo "msb_b_down_error_lsb = $&msb_b_down_error"
echo "aux_8_up_error_lsb = $&aux_8_up_error"
echo "aux_4_up_error_lsb = $&aux_4_up_error"
echo "aux_2_up_error_lsb = $&aux_2_up_error"
echo "aux_1_up_error_lsb = $&aux_1_up_error"
echo "aux_8_down_error_lsb = $&aux_8_down_error"
echo "aux_4_down_error_lsb = $&aux_4_down_error"
echo "aux_2_down_error_lsb = $&aux_2_down_error"
echo "aux_1_down_error_lsb = $&aux_1_down_error"
echo "aux_lsb_mv = $&aux_lsb_mv"
echo "msb_a_ratio_error_lsb = $&msb_a_ratio"
echo "msb_b_ratio_error_lsb = $&msb_b_ratio"
echo "c_unit_ff = $&c_unit_ff"
echo "c_top_ff = $&c_top_ff"
echo "c_top_units = $&c_top_units"
echo "c_h_ff = $&c_h_ff"
echo "c_h_units = $&c_h_units"
echo "c_aux_ff = $&c_aux_ff"
echo "c_aux_units = $&c_aux_units"
echo "non_mim_aux_pct = $&non_mim_aux"

.endc

.end
