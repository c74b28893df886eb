Logic cosimulation smoke test

.param vdd=1.8
.include ../spice/logic_cosim.spice

* supplies
vvdd VDD 0 {vdd}
vvss VSS 0 0

* clock and enable through 50 ohm with 100 ps edges
vclock clock_source VSS pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclock clock_source CLK 50
venable enable_source VSS pwl(0 0 20n 0 20.1n {vdd})
renable enable_source EN 50

* comparator decisions at periods unrelated to the clock
vcmp0 cmp0_source VSS pulse(0 {vdd} 3n 100p 100p 23n 47n)
rcmp0 cmp0_source CMP0 50
vcmp1 cmp1_source VSS pulse(0 {vdd} 11n 100p 100p 31n 71n)
rcmp1 cmp1_source CMP1 50
vcmp2 cmp2_source VSS pulse(0 {vdd} 17n 100p 100p 13n 29n)
rcmp2 cmp2_source CMP2 50

xlogic CLK EN CMP0 CMP1 CMP2 TRACK0 TIE0 HRST0 UP1_0 DN1_0 UP0_0 DN0_0 T0_4 T0_3 T0_2 T0_1 T0_0
+ APPLY0 HALF0 SH0 SU0 SD0 CEN0 TRACK1 TIE1 HRST1 UP1_1 DN1_1 UP0_1 DN0_1 T1_4 T1_3 T1_2 T1_1 T1_0 APPLY1
+ HALF1 SH1 SU1 SD1 CEN1 TRACK2 TIE2 HRST2 UP1_2 DN1_2 UP0_2 DN0_2 T2_4 T2_3 T2_2 T2_1 T2_0 APPLY2 HALF2 SH2 SU2
+ SD2 CEN2 ARST0 AU0_3 AU0_2 AU0_1 AU0_0 AD0_3 AD0_2 AD0_1 AD0_0 ARST1 AU1_3 AU1_2 AU1_1 AU1_0 AD1_3
+ AD1_2 AD1_1 AD1_0 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DCH1 DCH0 READY VDD VSS
+ logic_cosim

* load every output with a buf_2 input (1.7 fF at ss_100C_1v60)
cload_track0 TRACK0 VSS 1.7f
cload_tie0 TIE0 VSS 1.7f
cload_hrst0 HRST0 VSS 1.7f
cload_up1_0 UP1_0 VSS 1.7f
cload_dn1_0 DN1_0 VSS 1.7f
cload_up0_0 UP0_0 VSS 1.7f
cload_dn0_0 DN0_0 VSS 1.7f
cload_t0_4 T0_4 VSS 1.7f
cload_t0_3 T0_3 VSS 1.7f
cload_t0_2 T0_2 VSS 1.7f
cload_t0_1 T0_1 VSS 1.7f
cload_t0_0 T0_0 VSS 1.7f
cload_apply0 APPLY0 VSS 1.7f
cload_half0 HALF0 VSS 1.7f
cload_sh0 SH0 VSS 1.7f
cload_su0 SU0 VSS 1.7f
cload_sd0 SD0 VSS 1.7f
cload_cen0 CEN0 VSS 1.7f
cload_track1 TRACK1 VSS 1.7f
cload_tie1 TIE1 VSS 1.7f
cload_hrst1 HRST1 VSS 1.7f
cload_up1_1 UP1_1 VSS 1.7f
cload_dn1_1 DN1_1 VSS 1.7f
cload_up0_1 UP0_1 VSS 1.7f
cload_dn0_1 DN0_1 VSS 1.7f
cload_t1_4 T1_4 VSS 1.7f
cload_t1_3 T1_3 VSS 1.7f
cload_t1_2 T1_2 VSS 1.7f
cload_t1_1 T1_1 VSS 1.7f
cload_t1_0 T1_0 VSS 1.7f
cload_apply1 APPLY1 VSS 1.7f
cload_half1 HALF1 VSS 1.7f
cload_sh1 SH1 VSS 1.7f
cload_su1 SU1 VSS 1.7f
cload_sd1 SD1 VSS 1.7f
cload_cen1 CEN1 VSS 1.7f
cload_track2 TRACK2 VSS 1.7f
cload_tie2 TIE2 VSS 1.7f
cload_hrst2 HRST2 VSS 1.7f
cload_up1_2 UP1_2 VSS 1.7f
cload_dn1_2 DN1_2 VSS 1.7f
cload_up0_2 UP0_2 VSS 1.7f
cload_dn0_2 DN0_2 VSS 1.7f
cload_t2_4 T2_4 VSS 1.7f
cload_t2_3 T2_3 VSS 1.7f
cload_t2_2 T2_2 VSS 1.7f
cload_t2_1 T2_1 VSS 1.7f
cload_t2_0 T2_0 VSS 1.7f
cload_apply2 APPLY2 VSS 1.7f
cload_half2 HALF2 VSS 1.7f
cload_sh2 SH2 VSS 1.7f
cload_su2 SU2 VSS 1.7f
cload_sd2 SD2 VSS 1.7f
cload_cen2 CEN2 VSS 1.7f
cload_arst0 ARST0 VSS 1.7f
cload_au0_3 AU0_3 VSS 1.7f
cload_au0_2 AU0_2 VSS 1.7f
cload_au0_1 AU0_1 VSS 1.7f
cload_au0_0 AU0_0 VSS 1.7f
cload_ad0_3 AD0_3 VSS 1.7f
cload_ad0_2 AD0_2 VSS 1.7f
cload_ad0_1 AD0_1 VSS 1.7f
cload_ad0_0 AD0_0 VSS 1.7f
cload_arst1 ARST1 VSS 1.7f
cload_au1_3 AU1_3 VSS 1.7f
cload_au1_2 AU1_2 VSS 1.7f
cload_au1_1 AU1_1 VSS 1.7f
cload_au1_0 AU1_0 VSS 1.7f
cload_ad1_3 AD1_3 VSS 1.7f
cload_ad1_2 AD1_2 VSS 1.7f
cload_ad1_1 AD1_1 VSS 1.7f
cload_ad1_0 AD1_0 VSS 1.7f
cload_dout6 DOUT6 VSS 1.7f
cload_dout5 DOUT5 VSS 1.7f
cload_dout4 DOUT4 VSS 1.7f
cload_dout3 DOUT3 VSS 1.7f
cload_dout2 DOUT2 VSS 1.7f
cload_dout1 DOUT1 VSS 1.7f
cload_dout0 DOUT0 VSS 1.7f
cload_dvalid DVALID VSS 1.7f
cload_dch1 DCH1 VSS 1.7f
cload_dch0 DCH0 VSS 1.7f
cload_ready READY VSS 1.7f

.control
set num_threads=1

tran 10p 1.2u

* time the first code from EN
let half = v(vdd)[0] / 2
meas tran enable_time when v(en)=$&half rise=1
meas tran ready_time when v(ready)=$&half rise=1
meas tran code_time when v(dvalid)=$&half rise=1
let enable_to_code_ns = (code_time - enable_time) * 1e9
let ready_to_code_ns = (code_time - ready_time) * 1e9

* time the channel rotation after READY
meas tran track0_time when v(track0)=$&half rise=1 td=$&ready_time
meas tran track1_time when v(track1)=$&half rise=1 td=$&track0_time
meas tran track2_time when v(track2)=$&half rise=1 td=$&track1_time
meas tran track0_next when v(track0)=$&half rise=1 td=$&track2_time
meas tran track0_fall when v(track0)=$&half fall=1 td=$&track0_time
let track_step_01_ns = (track1_time - track0_time) * 1e9
let track_step_12_ns = (track2_time - track1_time) * 1e9
let track_step_20_ns = (track0_next - track2_time) * 1e9
let track_width_ns = (track0_fall - track0_time) * 1e9

* time the clock to TRACK delay and the first MSB and LSB moves
let edge_window = track0_time - 5n
meas tran clock_edge when v(clk)=$&half rise=1 td=$&edge_window
meas tran msb_move when v(dn1_0)=$&half rise=1
meas tran lsb_move when v(ad0_3)=$&half rise=1
let clock_to_track_ns = (track0_time - clock_edge) * 1e9
let first_msb_move_ns = (msb_move - enable_time) * 1e9
let first_lsb_move_ns = (lsb_move - enable_time) * 1e9

print enable_to_code_ns ready_to_code_ns
print track_step_01_ns track_step_12_ns track_step_20_ns track_width_ns clock_to_track_ns
print first_msb_move_ns first_lsb_move_ns
.endc

.end
