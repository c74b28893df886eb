* Mocspan analog top level

.subckt mocspan_analog VIN VREF1 VREF2 CLK EN CLKL ENL CMP0 CMP1 CMP2 TRACK0 TIE0
+ HRST0 UP1_0 DN1_0 UP0_0 DN0_0 T0_4 T0_3 T0_2 T0_1 T0_0 APPLY0 HALF0 SH0
+ SU0 SD0 CEN0 TRACK1 TIE1 HRST1 UP1_1 DN1_1 UP0_1 DN0_1 T1_4 T1_3
+ T1_2 T1_1 T1_0 APPLY1 HALF1 SH1 SU1 SD1 CEN1 TRACK2 TIE2 HRST2 UP1_2
+ DN1_2 UP0_2 DN0_2 T2_4 T2_3 T2_2 T2_1 T2_0 APPLY2 HALF2 SH2 SU2 SD2
+ CEN2 ARST0 AU0_3 AU0_2 AU0_1 AU0_0 AD0_3 AD0_2 AD0_1 AD0_0 ARST1 AU1_3
+ AU1_2 AU1_1 AU1_0 AD1_3 AD1_2 AD1_1 AD1_0 VDD VSS

* clock gated by enable at the first gate
xclkgate CLK ENI VSS VSS VDD VDD CLKG sky130_fd_sc_hd__and2_2
xclklogic CLKG VSS VSS VDD VDD CLKL sky130_fd_sc_hd__buf_2
xclkanalog CLKG VSS VSS VDD VDD CLKA sky130_fd_sc_hd__buf_4
xenable EN VSS VSS VDD VDD ENI sky130_fd_sc_hd__buf_2
xenlogic ENI VSS VSS VDD VDD ENL sky130_fd_sc_hd__buf_2

xreference VREF1 VREF2 ENI VCM VSS reference

* logic outputs into the analog blocks; each drives a few fF of gates, so buf_1 serves
xb_track0 TRACK0 VSS VSS VDD VDD TRACK0_B sky130_fd_sc_hd__buf_1
xb_tie0 TIE0 VSS VSS VDD VDD TIE0_B sky130_fd_sc_hd__buf_1
xb_hrst0 HRST0 VSS VSS VDD VDD HRST0_B sky130_fd_sc_hd__buf_1
xb_up1_0 UP1_0 VSS VSS VDD VDD UP1_0_B sky130_fd_sc_hd__buf_1
xb_dn1_0 DN1_0 VSS VSS VDD VDD DN1_0_B sky130_fd_sc_hd__buf_1
xb_up0_0 UP0_0 VSS VSS VDD VDD UP0_0_B sky130_fd_sc_hd__buf_1
xb_dn0_0 DN0_0 VSS VSS VDD VDD DN0_0_B sky130_fd_sc_hd__buf_1
xb_t0_4 T0_4 VSS VSS VDD VDD T0_4_B sky130_fd_sc_hd__buf_1
xb_t0_3 T0_3 VSS VSS VDD VDD T0_3_B sky130_fd_sc_hd__buf_1
xb_t0_2 T0_2 VSS VSS VDD VDD T0_2_B sky130_fd_sc_hd__buf_1
xb_t0_1 T0_1 VSS VSS VDD VDD T0_1_B sky130_fd_sc_hd__buf_1
xb_t0_0 T0_0 VSS VSS VDD VDD T0_0_B sky130_fd_sc_hd__buf_1
xb_apply0 APPLY0 VSS VSS VDD VDD APPLY0_B sky130_fd_sc_hd__buf_1
xb_half0 HALF0 VSS VSS VDD VDD HALF0_B sky130_fd_sc_hd__buf_1
xb_sh0 SH0 VSS VSS VDD VDD SH0_B sky130_fd_sc_hd__buf_1
xb_su0 SU0 VSS VSS VDD VDD SU0_B sky130_fd_sc_hd__buf_1
xb_sd0 SD0 VSS VSS VDD VDD SD0_B sky130_fd_sc_hd__buf_1
xb_cen0 CEN0 VSS VSS VDD VDD CEN0_B sky130_fd_sc_hd__buf_1
xb_track1 TRACK1 VSS VSS VDD VDD TRACK1_B sky130_fd_sc_hd__buf_1
xb_tie1 TIE1 VSS VSS VDD VDD TIE1_B sky130_fd_sc_hd__buf_1
xb_hrst1 HRST1 VSS VSS VDD VDD HRST1_B sky130_fd_sc_hd__buf_1
xb_up1_1 UP1_1 VSS VSS VDD VDD UP1_1_B sky130_fd_sc_hd__buf_1
xb_dn1_1 DN1_1 VSS VSS VDD VDD DN1_1_B sky130_fd_sc_hd__buf_1
xb_up0_1 UP0_1 VSS VSS VDD VDD UP0_1_B sky130_fd_sc_hd__buf_1
xb_dn0_1 DN0_1 VSS VSS VDD VDD DN0_1_B sky130_fd_sc_hd__buf_1
xb_t1_4 T1_4 VSS VSS VDD VDD T1_4_B sky130_fd_sc_hd__buf_1
xb_t1_3 T1_3 VSS VSS VDD VDD T1_3_B sky130_fd_sc_hd__buf_1
xb_t1_2 T1_2 VSS VSS VDD VDD T1_2_B sky130_fd_sc_hd__buf_1
xb_t1_1 T1_1 VSS VSS VDD VDD T1_1_B sky130_fd_sc_hd__buf_1
xb_t1_0 T1_0 VSS VSS VDD VDD T1_0_B sky130_fd_sc_hd__buf_1
xb_apply1 APPLY1 VSS VSS VDD VDD APPLY1_B sky130_fd_sc_hd__buf_1
xb_half1 HALF1 VSS VSS VDD VDD HALF1_B sky130_fd_sc_hd__buf_1
xb_sh1 SH1 VSS VSS VDD VDD SH1_B sky130_fd_sc_hd__buf_1
xb_su1 SU1 VSS VSS VDD VDD SU1_B sky130_fd_sc_hd__buf_1
xb_sd1 SD1 VSS VSS VDD VDD SD1_B sky130_fd_sc_hd__buf_1
xb_cen1 CEN1 VSS VSS VDD VDD CEN1_B sky130_fd_sc_hd__buf_1
xb_track2 TRACK2 VSS VSS VDD VDD TRACK2_B sky130_fd_sc_hd__buf_1
xb_tie2 TIE2 VSS VSS VDD VDD TIE2_B sky130_fd_sc_hd__buf_1
xb_hrst2 HRST2 VSS VSS VDD VDD HRST2_B sky130_fd_sc_hd__buf_1
xb_up1_2 UP1_2 VSS VSS VDD VDD UP1_2_B sky130_fd_sc_hd__buf_1
xb_dn1_2 DN1_2 VSS VSS VDD VDD DN1_2_B sky130_fd_sc_hd__buf_1
xb_up0_2 UP0_2 VSS VSS VDD VDD UP0_2_B sky130_fd_sc_hd__buf_1
xb_dn0_2 DN0_2 VSS VSS VDD VDD DN0_2_B sky130_fd_sc_hd__buf_1
xb_t2_4 T2_4 VSS VSS VDD VDD T2_4_B sky130_fd_sc_hd__buf_1
xb_t2_3 T2_3 VSS VSS VDD VDD T2_3_B sky130_fd_sc_hd__buf_1
xb_t2_2 T2_2 VSS VSS VDD VDD T2_2_B sky130_fd_sc_hd__buf_1
xb_t2_1 T2_1 VSS VSS VDD VDD T2_1_B sky130_fd_sc_hd__buf_1
xb_t2_0 T2_0 VSS VSS VDD VDD T2_0_B sky130_fd_sc_hd__buf_1
xb_apply2 APPLY2 VSS VSS VDD VDD APPLY2_B sky130_fd_sc_hd__buf_1
xb_half2 HALF2 VSS VSS VDD VDD HALF2_B sky130_fd_sc_hd__buf_1
xb_sh2 SH2 VSS VSS VDD VDD SH2_B sky130_fd_sc_hd__buf_1
xb_su2 SU2 VSS VSS VDD VDD SU2_B sky130_fd_sc_hd__buf_1
xb_sd2 SD2 VSS VSS VDD VDD SD2_B sky130_fd_sc_hd__buf_1
xb_cen2 CEN2 VSS VSS VDD VDD CEN2_B sky130_fd_sc_hd__buf_1
xb_arst0 ARST0 VSS VSS VDD VDD ARST0_B sky130_fd_sc_hd__buf_1
xb_au0_3 AU0_3 VSS VSS VDD VDD AU0_3_B sky130_fd_sc_hd__buf_1
xb_au0_2 AU0_2 VSS VSS VDD VDD AU0_2_B sky130_fd_sc_hd__buf_1
xb_au0_1 AU0_1 VSS VSS VDD VDD AU0_1_B sky130_fd_sc_hd__buf_1
xb_au0_0 AU0_0 VSS VSS VDD VDD AU0_0_B sky130_fd_sc_hd__buf_1
xb_ad0_3 AD0_3 VSS VSS VDD VDD AD0_3_B sky130_fd_sc_hd__buf_1
xb_ad0_2 AD0_2 VSS VSS VDD VDD AD0_2_B sky130_fd_sc_hd__buf_1
xb_ad0_1 AD0_1 VSS VSS VDD VDD AD0_1_B sky130_fd_sc_hd__buf_1
xb_ad0_0 AD0_0 VSS VSS VDD VDD AD0_0_B sky130_fd_sc_hd__buf_1
xb_arst1 ARST1 VSS VSS VDD VDD ARST1_B sky130_fd_sc_hd__buf_1
xb_au1_3 AU1_3 VSS VSS VDD VDD AU1_3_B sky130_fd_sc_hd__buf_1
xb_au1_2 AU1_2 VSS VSS VDD VDD AU1_2_B sky130_fd_sc_hd__buf_1
xb_au1_1 AU1_1 VSS VSS VDD VDD AU1_1_B sky130_fd_sc_hd__buf_1
xb_au1_0 AU1_0 VSS VSS VDD VDD AU1_0_B sky130_fd_sc_hd__buf_1
xb_ad1_3 AD1_3 VSS VSS VDD VDD AD1_3_B sky130_fd_sc_hd__buf_1
xb_ad1_2 AD1_2 VSS VSS VDD VDD AD1_2_B sky130_fd_sc_hd__buf_1
xb_ad1_1 AD1_1 VSS VSS VDD VDD AD1_1_B sky130_fd_sc_hd__buf_1
xb_ad1_0 AD1_0 VSS VSS VDD VDD AD1_0_B sky130_fd_sc_hd__buf_1

* comparator decisions to the logic
xb_outp0 OUTP0 VSS VSS VDD VDD CMP0 sky130_fd_sc_hd__buf_2
xb_outn0 OUTN0 VSS VSS VDD VDD CMPN0 sky130_fd_sc_hd__buf_2
xb_outp1 OUTP1 VSS VSS VDD VDD CMP1 sky130_fd_sc_hd__buf_2
xb_outn1 OUTN1 VSS VSS VDD VDD CMPN1 sky130_fd_sc_hd__buf_2
xb_outp2 OUTP2 VSS VSS VDD VDD CMP2 sky130_fd_sc_hd__buf_2
xb_outn2 OUTN2 VSS VSS VDD VDD CMPN2 sky130_fd_sc_hd__buf_2

* three channels; slice 0 holds array U, slice 1 array D, slice 2 a spare in reset
xchannel0 VIN VCM AUXU AUXD AUXU TRACK0_B TIE0_B UP1_0_B DN1_0_B UP0_0_B DN0_0_B T0_4_B T0_3_B T0_2_B T0_1_B T0_0_B APPLY0_B HALF0_B CLKA CEN0_B
+ HRST0_B SH0_B SU0_B SD0_B ARST0_B AU0_3_B AU0_2_B AU0_1_B AU0_0_B AD0_3_B AD0_2_B AD0_1_B AD0_0_B OUTP0 OUTN0 VREF1 VREF2 VDD VSS channel
xchannel1 VIN VCM AUXU AUXD AUXD TRACK1_B TIE1_B UP1_1_B DN1_1_B UP0_1_B DN0_1_B T1_4_B T1_3_B T1_2_B T1_1_B T1_0_B APPLY1_B HALF1_B CLKA CEN1_B
+ HRST1_B SH1_B SU1_B SD1_B ARST1_B AU1_3_B AU1_2_B AU1_1_B AU1_0_B AD1_3_B AD1_2_B AD1_1_B AD1_0_B OUTP1 OUTN1 VREF1 VREF2 VDD VSS channel
xchannel2 VIN VCM AUXU AUXD AUXS TRACK2_B TIE2_B UP1_2_B DN1_2_B UP0_2_B DN0_2_B T2_4_B T2_3_B T2_2_B T2_1_B T2_0_B APPLY2_B HALF2_B CLKA CEN2_B
+ HRST2_B SH2_B SU2_B SD2_B VDD VSS VSS VSS VSS VSS VSS VSS VSS OUTP2 OUTN2 VREF1 VREF2 VDD VSS channel

* routes of the auxiliary top plates across the three slices
Cw_auxu AUXU VSS 15f
Cw_auxd AUXD VSS 15f
Cw_vin VIN VSS 20f
.ends mocspan_analog
