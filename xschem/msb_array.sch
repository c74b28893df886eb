v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MSB array} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=TOP}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=UP1}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=DN1}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=UP0}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=DN0}
C {iopin.sym} -600 -250 0 0 {name=p5 lab=VREF1}
C {iopin.sym} -600 -220 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -190 0 0 {name=p7 lab=VSS}
T {47.0 fF units (4.70 um square), the auxiliary arrays' unit, so TOP, H and the auxiliary node are all 32 units and the kickback is common-mode on both inputs} 0 -420 0 0 0.2 0.2 {}
T {A+ 8, A- 8, B+ 4, B- 4 units: steps of 0.25 V and 0.125 V on the 1.5 pF top plate} 0 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C0 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l_C0t lab=TOP}
C {lab_pin.sym} 0 -270 0 0 {name=l_C0b lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -300 0 0 {name=C1 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -330 0 0 {name=l_C1t lab=TOP}
C {lab_pin.sym} 60 -270 0 0 {name=l_C1b lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -300 0 0 {name=C2 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l_C2t lab=TOP}
C {lab_pin.sym} 120 -270 0 0 {name=l_C2b lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -300 0 0 {name=C3 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l_C3t lab=TOP}
C {lab_pin.sym} 180 -270 0 0 {name=l_C3b lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C4 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=l_C4t lab=TOP}
C {lab_pin.sym} 240 -270 0 0 {name=l_C4b lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C5 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l_C5t lab=TOP}
C {lab_pin.sym} 300 -270 0 0 {name=l_C5b lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -300 0 0 {name=C6 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=l_C6t lab=TOP}
C {lab_pin.sym} 360 -270 0 0 {name=l_C6b lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=C7 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l_C7t lab=TOP}
C {lab_pin.sym} 420 -270 0 0 {name=l_C7b lab=PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C8 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l_C8t lab=TOP}
C {lab_pin.sym} 480 -270 0 0 {name=l_C8b lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -300 0 0 {name=C9 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 0 {name=l_C9t lab=TOP}
C {lab_pin.sym} 540 -270 0 0 {name=l_C9b lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C10 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l_C10t lab=TOP}
C {lab_pin.sym} 600 -270 0 0 {name=l_C10b lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -300 0 0 {name=C11 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l_C11t lab=TOP}
C {lab_pin.sym} 660 -270 0 0 {name=l_C11b lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C12 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l_C12t lab=TOP}
C {lab_pin.sym} 720 -270 0 0 {name=l_C12b lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -300 0 0 {name=C13 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l_C13t lab=TOP}
C {lab_pin.sym} 780 -270 0 0 {name=l_C13b lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=C14 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 0 {name=l_C14t lab=TOP}
C {lab_pin.sym} 840 -270 0 0 {name=l_C14b lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C15 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l_C15t lab=TOP}
C {lab_pin.sym} 900 -270 0 0 {name=l_C15b lab=NA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=C16 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l_C16t lab=TOP}
C {lab_pin.sym} 960 -270 0 0 {name=l_C16b lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -300 0 0 {name=C17 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l_C17t lab=TOP}
C {lab_pin.sym} 1020 -270 0 0 {name=l_C17b lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -300 0 0 {name=C18 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l_C18t lab=TOP}
C {lab_pin.sym} 1080 -270 0 0 {name=l_C18b lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -300 0 0 {name=C19 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 0 {name=l_C19t lab=TOP}
C {lab_pin.sym} 1140 -270 0 0 {name=l_C19b lab=PB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=C20 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l_C20t lab=TOP}
C {lab_pin.sym} 1200 -270 0 0 {name=l_C20b lab=NB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -300 0 0 {name=C21 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l_C21t lab=TOP}
C {lab_pin.sym} 1260 -270 0 0 {name=l_C21b lab=NB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -300 0 0 {name=C22 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l_C22t lab=TOP}
C {lab_pin.sym} 1320 -270 0 0 {name=l_C22b lab=NB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -300 0 0 {name=C23 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 0 {name=l_C23t lab=TOP}
C {lab_pin.sym} 1380 -270 0 0 {name=l_C23b lab=NB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -300 0 0 {name=C24 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -330 0 0 {name=l_C24t lab=TOP}
C {lab_pin.sym} 1440 -270 0 0 {name=l_C24b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=C25 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l_C25t lab=TOP}
C {lab_pin.sym} 1500 -270 0 0 {name=l_C25b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -300 0 0 {name=C26 model=cap_mim_m3_1 W=1.60 L=1.60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 0 {name=l_C26t lab=TOP}
C {lab_pin.sym} 1560 -270 0 0 {name=l_C26b lab=VSS}
T {dummy: two units and a 6.1 fF plate (1.60 um) bring TOP to 32 units with its 154 fF trim bank (31 units and the half-step unit) and the extracted slice's switch, gate and route load; the plate sits 4 fF short so the MSB B step's ratio error is centred between the cap corners} 1440 -360 0 0 0.2 0.2 {}
C {capa.sym} 1700 -300 0 0 {name=Cw_top m=1 value=12f device="wire load"}
C {lab_pin.sym} 1700 -330 0 0 {name=l_Cw_topt lab=TOP}
C {lab_pin.sym} 1700 -270 0 0 {name=l_Cw_topb lab=VSS}
T {route to comparator, samplers, trim bank} 1680 -360 0 0 0.2 0.2 {}
C {capa.sym} 1780 -300 0 0 {name=Cw_pa m=1 value=3f device="wire load"}
C {lab_pin.sym} 1780 -330 0 0 {name=l_Cw_pat lab=PA}
C {lab_pin.sym} 1780 -270 0 0 {name=l_Cw_pab lab=VSS}
C {capa.sym} 1860 -300 0 0 {name=Cw_na m=1 value=3f device="wire load"}
C {lab_pin.sym} 1860 -330 0 0 {name=l_Cw_nat lab=NA}
C {lab_pin.sym} 1860 -270 0 0 {name=l_Cw_nab lab=VSS}
C {capa.sym} 1940 -300 0 0 {name=Cw_pb m=1 value=2f device="wire load"}
C {lab_pin.sym} 1940 -330 0 0 {name=l_Cw_pbt lab=PB}
C {lab_pin.sym} 1940 -270 0 0 {name=l_Cw_pbb lab=VSS}
C {capa.sym} 2020 -300 0 0 {name=Cw_nb m=1 value=2f device="wire load"}
C {lab_pin.sym} 2020 -330 0 0 {name=l_Cw_nbt lab=NB}
C {lab_pin.sym} 2020 -270 0 0 {name=l_Cw_nbb lab=VSS}
T {select inverters, minimum size} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIU1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l_MIU1d lab=UP1_B}
C {lab_pin.sym} -20 0 0 0 {name=l_MIU1g lab=UP1}
C {lab_pin.sym} 20 -30 0 1 {name=l_MIU1s lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l_MIU1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_MNU1d lab=UP1_B}
C {lab_pin.sym} -20 100 0 0 {name=l_MNU1g lab=UP1}
C {lab_pin.sym} 20 130 0 1 {name=l_MNU1s lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l_MNU1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MIU0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 30 0 1 {name=l_MIU0d lab=UP0_B}
C {lab_pin.sym} 130 0 0 0 {name=l_MIU0g lab=UP0}
C {lab_pin.sym} 170 -30 0 1 {name=l_MIU0s lab=VDD}
C {lab_pin.sym} 170 0 0 1 {name=l_MIU0b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=MNU0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l_MNU0d lab=UP0_B}
C {lab_pin.sym} 130 100 0 0 {name=l_MNU0g lab=UP0}
C {lab_pin.sym} 170 130 0 1 {name=l_MNU0s lab=VSS}
C {lab_pin.sym} 170 100 0 1 {name=l_MNU0b lab=VSS}
T {plate drivers on VREF1: low-Vt PMOS because its gate swings only 1.0 V below VREF1} 400 -140 0 0 0.2 0.2 {}
T {A: 8 um PMOS (low-Vt needs L of 0.35 um) and 2 um NMOS for tau under 0.2 ns into 230 fF; B halves at half size} 400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPA W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l_MPAd lab=PA}
C {lab_pin.sym} 380 0 0 0 {name=l_MPAg lab=UP1_B}
C {lab_pin.sym} 420 -30 0 1 {name=l_MPAs lab=VREF1}
C {lab_pin.sym} 420 0 0 1 {name=l_MPAb lab=VREF1}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l_MNAd lab=PA}
C {lab_pin.sym} 380 100 0 0 {name=l_MNAg lab=UP1_B}
C {lab_pin.sym} 420 130 0 1 {name=l_MNAs lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l_MNAb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 0 0 0 {name=MPNA W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 570 30 0 1 {name=l_MPNAd lab=NA}
C {lab_pin.sym} 530 0 0 0 {name=l_MPNAg lab=DN1}
C {lab_pin.sym} 570 -30 0 1 {name=l_MPNAs lab=VREF1}
C {lab_pin.sym} 570 0 0 1 {name=l_MPNAb lab=VREF1}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=MNNA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 70 0 1 {name=l_MNNAd lab=NA}
C {lab_pin.sym} 530 100 0 0 {name=l_MNNAg lab=DN1}
C {lab_pin.sym} 570 130 0 1 {name=l_MNNAs lab=VSS}
C {lab_pin.sym} 570 100 0 1 {name=l_MNNAb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MPB W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l_MPBd lab=PB}
C {lab_pin.sym} 680 0 0 0 {name=l_MPBg lab=UP0_B}
C {lab_pin.sym} 720 -30 0 1 {name=l_MPBs lab=VREF1}
C {lab_pin.sym} 720 0 0 1 {name=l_MPBb lab=VREF1}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l_MNBd lab=PB}
C {lab_pin.sym} 680 100 0 0 {name=l_MNBg lab=UP0_B}
C {lab_pin.sym} 720 130 0 1 {name=l_MNBs lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l_MNBb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 0 0 0 {name=MPNB W=4 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 30 0 1 {name=l_MPNBd lab=NB}
C {lab_pin.sym} 830 0 0 0 {name=l_MPNBg lab=DN0}
C {lab_pin.sym} 870 -30 0 1 {name=l_MPNBs lab=VREF1}
C {lab_pin.sym} 870 0 0 1 {name=l_MPNBb lab=VREF1}
C {sky130_fd_pr/nfet_01v8.sym} 850 100 0 0 {name=MNNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 70 0 1 {name=l_MNNBd lab=NB}
C {lab_pin.sym} 830 100 0 0 {name=l_MNNBg lab=DN0}
C {lab_pin.sym} 870 130 0 1 {name=l_MNNBs lab=VSS}
C {lab_pin.sym} 870 100 0 1 {name=l_MNNBb lab=VSS}
