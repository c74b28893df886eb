* Logic cosimulation wrapper

.subckt logic_cosim CLK EN CMP0 CMP1 CMP2 TRACK0 TIE0 HRST0 UP1_0 DN1_0 UP0_0 DN0_0 T0_4 T0_3 T0_2
+ T0_1 T0_0 APPLY0 HALF0 SH0 SU0 SD0 CEN0 TRACK1 TIE1 HRST1 UP1_1 DN1_1 UP0_1 DN0_1 T1_4 T1_3 T1_2 T1_1
+ T1_0 APPLY1 HALF1 SH1 SU1 SD1 CEN1 TRACK2 TIE2 HRST2 UP1_2 DN1_2 UP0_2 DN0_2 T2_4 T2_3 T2_2 T2_1 T2_0
+ APPLY2 HALF2 SH2 SU2 SD2 CEN2 ARST0 AU0_3 AU0_2 AU0_1 AU0_0 AD0_3 AD0_2 AD0_1 AD0_0 ARST1 AU1_3 AU1_2
+ AU1_1 AU1_0 AD1_3 AD1_2 AD1_1 AD1_0 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID DCH1 DCH0
+ READY VDD VSS

* VDD feeds nothing here. The bridges take their levels from the vdd parameter,
* and the analog top level buffers every output with kit cells.

* Convert the inputs at half the supply
ain [%vd(CLK VSS) %vd(EN VSS) %vd(CMP0 VSS) %vd(CMP1 VSS) %vd(CMP2 VSS)]
+ [d_clk d_en d_cmp0 d_cmp1 d_cmp2] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the logic in Icarus. The delay stands for the slow corner's clock to
* output: sky130_fd_sc_hd__dfxtp_1 CLK to Q in the kit's ss_100C_1v60 Liberty
* is 0.806 ns rising (0.719 ns falling) at 0.224 ns clock slew and 13.2 fF,
* a buf_2 input and its route.
alogic [d_clk d_en d_cmp0 d_cmp1 d_cmp2]
+ [d_track0 d_tie0 d_hrst0 d_up1_0 d_dn1_0 d_up0_0 d_dn0_0 d_t0_4 d_t0_3 d_t0_2 d_t0_1 d_t0_0
+ d_apply0 d_half0 d_sh0 d_su0 d_sd0 d_cen0 d_track1 d_tie1 d_hrst1 d_up1_1 d_dn1_1 d_up0_1 d_dn0_1 d_t1_4
+ d_t1_3 d_t1_2 d_t1_1 d_t1_0 d_apply1 d_half1 d_sh1 d_su1 d_sd1 d_cen1 d_track2 d_tie2 d_hrst2 d_up1_2
+ d_dn1_2 d_up0_2 d_dn0_2 d_t2_4 d_t2_3 d_t2_2 d_t2_1 d_t2_0 d_apply2 d_half2 d_sh2 d_su2 d_sd2 d_cen2
+ d_arst0 d_au0_3 d_au0_2 d_au0_1 d_au0_0 d_ad0_3 d_ad0_2 d_ad0_1 d_ad0_0 d_arst1 d_au1_3 d_au1_2
+ d_au1_1 d_au1_0 d_ad1_3 d_ad1_2 d_ad1_1 d_ad1_0 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1
+ d_dout0 d_dvalid d_dch1 d_dch0 d_ready] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/mocspan_cosim.vvp"] delay=0.81n

* Drive the outputs between VSS and vdd. The bridge is split in six because
* ngspice 45 stops with a realloc error on one dac_bridge of 80 %vd outputs.
aout_channel0 [d_track0 d_tie0 d_hrst0 d_up1_0 d_dn1_0 d_up0_0 d_dn0_0 d_t0_4 d_t0_3 d_t0_2 d_t0_1
+ d_t0_0 d_apply0 d_half0 d_sh0 d_su0 d_sd0 d_cen0]
+ [%vd(TRACK0 VSS) %vd(TIE0 VSS) %vd(HRST0 VSS) %vd(UP1_0 VSS) %vd(DN1_0 VSS) %vd(UP0_0 VSS)
+ %vd(DN0_0 VSS) %vd(T0_4 VSS) %vd(T0_3 VSS) %vd(T0_2 VSS) %vd(T0_1 VSS) %vd(T0_0 VSS)
+ %vd(APPLY0 VSS) %vd(HALF0 VSS) %vd(SH0 VSS) %vd(SU0 VSS) %vd(SD0 VSS) %vd(CEN0 VSS)] output_bridge
aout_channel1 [d_track1 d_tie1 d_hrst1 d_up1_1 d_dn1_1 d_up0_1 d_dn0_1 d_t1_4 d_t1_3 d_t1_2 d_t1_1
+ d_t1_0 d_apply1 d_half1 d_sh1 d_su1 d_sd1 d_cen1]
+ [%vd(TRACK1 VSS) %vd(TIE1 VSS) %vd(HRST1 VSS) %vd(UP1_1 VSS) %vd(DN1_1 VSS) %vd(UP0_1 VSS)
+ %vd(DN0_1 VSS) %vd(T1_4 VSS) %vd(T1_3 VSS) %vd(T1_2 VSS) %vd(T1_1 VSS) %vd(T1_0 VSS)
+ %vd(APPLY1 VSS) %vd(HALF1 VSS) %vd(SH1 VSS) %vd(SU1 VSS) %vd(SD1 VSS) %vd(CEN1 VSS)] output_bridge
aout_channel2 [d_track2 d_tie2 d_hrst2 d_up1_2 d_dn1_2 d_up0_2 d_dn0_2 d_t2_4 d_t2_3 d_t2_2 d_t2_1
+ d_t2_0 d_apply2 d_half2 d_sh2 d_su2 d_sd2 d_cen2]
+ [%vd(TRACK2 VSS) %vd(TIE2 VSS) %vd(HRST2 VSS) %vd(UP1_2 VSS) %vd(DN1_2 VSS) %vd(UP0_2 VSS)
+ %vd(DN0_2 VSS) %vd(T2_4 VSS) %vd(T2_3 VSS) %vd(T2_2 VSS) %vd(T2_1 VSS) %vd(T2_0 VSS)
+ %vd(APPLY2 VSS) %vd(HALF2 VSS) %vd(SH2 VSS) %vd(SU2 VSS) %vd(SD2 VSS) %vd(CEN2 VSS)] output_bridge
aout_array0 [d_arst0 d_au0_3 d_au0_2 d_au0_1 d_au0_0 d_ad0_3 d_ad0_2 d_ad0_1 d_ad0_0]
+ [%vd(ARST0 VSS) %vd(AU0_3 VSS) %vd(AU0_2 VSS) %vd(AU0_1 VSS) %vd(AU0_0 VSS) %vd(AD0_3 VSS)
+ %vd(AD0_2 VSS) %vd(AD0_1 VSS) %vd(AD0_0 VSS)] output_bridge
aout_array1 [d_arst1 d_au1_3 d_au1_2 d_au1_1 d_au1_0 d_ad1_3 d_ad1_2 d_ad1_1 d_ad1_0]
+ [%vd(ARST1 VSS) %vd(AU1_3 VSS) %vd(AU1_2 VSS) %vd(AU1_1 VSS) %vd(AU1_0 VSS) %vd(AD1_3 VSS)
+ %vd(AD1_2 VSS) %vd(AD1_1 VSS) %vd(AD1_0 VSS)] output_bridge
aout_code [d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_dch1 d_dch0 d_ready]
+ [%vd(DOUT6 VSS) %vd(DOUT5 VSS) %vd(DOUT4 VSS) %vd(DOUT3 VSS) %vd(DOUT2 VSS) %vd(DOUT1 VSS)
+ %vd(DOUT0 VSS) %vd(DVALID VSS) %vd(DCH1 VSS) %vd(DCH0 VSS) %vd(READY VSS)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.ends logic_cosim
