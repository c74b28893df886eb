v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auxiliary array} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=TOP}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=RST}
C {ipin.sym} -600 -340 0 0 {name=p2 lab=U3}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=U2}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=U1}
C {ipin.sym} -600 -250 0 0 {name=p5 lab=U0}
C {ipin.sym} -600 -220 0 0 {name=p6 lab=D3}
C {ipin.sym} -600 -190 0 0 {name=p7 lab=D2}
C {ipin.sym} -600 -160 0 0 {name=p8 lab=D1}
C {ipin.sym} -600 -130 0 0 {name=p9 lab=D0}
C {iopin.sym} -600 -100 0 0 {name=p10 lab=VCM}
C {iopin.sym} -600 -70 0 0 {name=p11 lab=VREF2}
C {iopin.sym} -600 -40 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 -10 0 0 {name=p13 lab=VSS}
T {47.0 fF units (4.70 um square): the extracted slice puts 94 fF of comparator gate, muxes and routes on the node, so 30 units plus that load make 32 units and one unit moves the node by VREF2/32 = 1 LSB} 0 -420 0 0 0.2 0.2 {}
T {up halves 8-4-2-1 start at VSS, down halves 8-4-2-1 start at VREF2; the unit size absorbs the load, so the node needs no dummy} 0 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C0 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l_C0t lab=TOP}
C {lab_pin.sym} 0 -270 0 0 {name=l_C0b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -300 0 0 {name=C1 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -330 0 0 {name=l_C1t lab=TOP}
C {lab_pin.sym} 60 -270 0 0 {name=l_C1b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -300 0 0 {name=C2 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l_C2t lab=TOP}
C {lab_pin.sym} 120 -270 0 0 {name=l_C2b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -300 0 0 {name=C3 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l_C3t lab=TOP}
C {lab_pin.sym} 180 -270 0 0 {name=l_C3b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C4 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=l_C4t lab=TOP}
C {lab_pin.sym} 240 -270 0 0 {name=l_C4b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C5 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l_C5t lab=TOP}
C {lab_pin.sym} 300 -270 0 0 {name=l_C5b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -300 0 0 {name=C6 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=l_C6t lab=TOP}
C {lab_pin.sym} 360 -270 0 0 {name=l_C6b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=C7 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l_C7t lab=TOP}
C {lab_pin.sym} 420 -270 0 0 {name=l_C7b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C8 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l_C8t lab=TOP}
C {lab_pin.sym} 480 -270 0 0 {name=l_C8b lab=PU2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -300 0 0 {name=C9 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 0 {name=l_C9t lab=TOP}
C {lab_pin.sym} 540 -270 0 0 {name=l_C9b lab=PU2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C10 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l_C10t lab=TOP}
C {lab_pin.sym} 600 -270 0 0 {name=l_C10b lab=PU2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -300 0 0 {name=C11 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l_C11t lab=TOP}
C {lab_pin.sym} 660 -270 0 0 {name=l_C11b lab=PU2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C12 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l_C12t lab=TOP}
C {lab_pin.sym} 720 -270 0 0 {name=l_C12b lab=PU1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -300 0 0 {name=C13 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l_C13t lab=TOP}
C {lab_pin.sym} 780 -270 0 0 {name=l_C13b lab=PU1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=C14 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 0 {name=l_C14t lab=TOP}
C {lab_pin.sym} 840 -270 0 0 {name=l_C14b lab=PU0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C15 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l_C15t lab=TOP}
C {lab_pin.sym} 900 -270 0 0 {name=l_C15b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=C16 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l_C16t lab=TOP}
C {lab_pin.sym} 960 -270 0 0 {name=l_C16b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -300 0 0 {name=C17 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l_C17t lab=TOP}
C {lab_pin.sym} 1020 -270 0 0 {name=l_C17b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -300 0 0 {name=C18 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l_C18t lab=TOP}
C {lab_pin.sym} 1080 -270 0 0 {name=l_C18b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -300 0 0 {name=C19 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 0 {name=l_C19t lab=TOP}
C {lab_pin.sym} 1140 -270 0 0 {name=l_C19b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=C20 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l_C20t lab=TOP}
C {lab_pin.sym} 1200 -270 0 0 {name=l_C20b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -300 0 0 {name=C21 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l_C21t lab=TOP}
C {lab_pin.sym} 1260 -270 0 0 {name=l_C21b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -300 0 0 {name=C22 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l_C22t lab=TOP}
C {lab_pin.sym} 1320 -270 0 0 {name=l_C22b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -300 0 0 {name=C23 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 0 {name=l_C23t lab=TOP}
C {lab_pin.sym} 1380 -270 0 0 {name=l_C23b lab=PD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -300 0 0 {name=C24 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -330 0 0 {name=l_C24t lab=TOP}
C {lab_pin.sym} 1440 -270 0 0 {name=l_C24b lab=PD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=C25 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l_C25t lab=TOP}
C {lab_pin.sym} 1500 -270 0 0 {name=l_C25b lab=PD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -300 0 0 {name=C26 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 0 {name=l_C26t lab=TOP}
C {lab_pin.sym} 1560 -270 0 0 {name=l_C26b lab=PD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -300 0 0 {name=C27 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l_C27t lab=TOP}
C {lab_pin.sym} 1620 -270 0 0 {name=l_C27b lab=PD1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -300 0 0 {name=C28 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -330 0 0 {name=l_C28t lab=TOP}
C {lab_pin.sym} 1680 -270 0 0 {name=l_C28b lab=PD1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -300 0 0 {name=C29 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 -330 0 0 {name=l_C29t lab=TOP}
C {lab_pin.sym} 1740 -270 0 0 {name=l_C29b lab=PD0}
T {array top-plate route} 1880 -360 0 0 0.2 0.2 {}
T {reset switch to VCM: 1 um NMOS, 0.55 ns into 1.5 pF; the hold node has the same one} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MRST W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l_MRSTd lab=TOP}
C {lab_pin.sym} -20 -40 0 0 {name=l_MRSTg lab=RST}
C {lab_pin.sym} 20 -10 0 1 {name=l_MRSTs lab=VCM}
C {lab_pin.sym} 20 -40 0 1 {name=l_MRSTb lab=VSS}
T {select inverters, minimum size} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MIU3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 180 0 1 {name=l_MIU3d lab=U3_B}
C {lab_pin.sym} 180 150 0 0 {name=l_MIU3g lab=U3}
C {lab_pin.sym} 220 120 0 1 {name=l_MIU3s lab=VDD}
C {lab_pin.sym} 220 150 0 1 {name=l_MIU3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=MNIU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l_MNIU3d lab=U3_B}
C {lab_pin.sym} 180 250 0 0 {name=l_MNIU3g lab=U3}
C {lab_pin.sym} 220 280 0 1 {name=l_MNIU3s lab=VSS}
C {lab_pin.sym} 220 250 0 1 {name=l_MNIU3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 150 0 0 {name=MID3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 180 0 1 {name=l_MID3d lab=D3_B}
C {lab_pin.sym} 300 150 0 0 {name=l_MID3g lab=D3}
C {lab_pin.sym} 340 120 0 1 {name=l_MID3s lab=VDD}
C {lab_pin.sym} 340 150 0 1 {name=l_MID3b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 250 0 0 {name=MNID3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 220 0 1 {name=l_MNID3d lab=D3_B}
C {lab_pin.sym} 300 250 0 0 {name=l_MNID3g lab=D3}
C {lab_pin.sym} 340 280 0 1 {name=l_MNID3s lab=VSS}
C {lab_pin.sym} 340 250 0 1 {name=l_MNID3b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 440 150 0 0 {name=MIU2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 180 0 1 {name=l_MIU2d lab=U2_B}
C {lab_pin.sym} 420 150 0 0 {name=l_MIU2g lab=U2}
C {lab_pin.sym} 460 120 0 1 {name=l_MIU2s lab=VDD}
C {lab_pin.sym} 460 150 0 1 {name=l_MIU2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 250 0 0 {name=MNIU2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 220 0 1 {name=l_MNIU2d lab=U2_B}
C {lab_pin.sym} 420 250 0 0 {name=l_MNIU2g lab=U2}
C {lab_pin.sym} 460 280 0 1 {name=l_MNIU2s lab=VSS}
C {lab_pin.sym} 460 250 0 1 {name=l_MNIU2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 560 150 0 0 {name=MID2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 180 0 1 {name=l_MID2d lab=D2_B}
C {lab_pin.sym} 540 150 0 0 {name=l_MID2g lab=D2}
C {lab_pin.sym} 580 120 0 1 {name=l_MID2s lab=VDD}
C {lab_pin.sym} 580 150 0 1 {name=l_MID2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 250 0 0 {name=MNID2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 220 0 1 {name=l_MNID2d lab=D2_B}
C {lab_pin.sym} 540 250 0 0 {name=l_MNID2g lab=D2}
C {lab_pin.sym} 580 280 0 1 {name=l_MNID2s lab=VSS}
C {lab_pin.sym} 580 250 0 1 {name=l_MNID2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 150 0 0 {name=MIU1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 180 0 1 {name=l_MIU1d lab=U1_B}
C {lab_pin.sym} 660 150 0 0 {name=l_MIU1g lab=U1}
C {lab_pin.sym} 700 120 0 1 {name=l_MIU1s lab=VDD}
C {lab_pin.sym} 700 150 0 1 {name=l_MIU1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 250 0 0 {name=MNIU1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 220 0 1 {name=l_MNIU1d lab=U1_B}
C {lab_pin.sym} 660 250 0 0 {name=l_MNIU1g lab=U1}
C {lab_pin.sym} 700 280 0 1 {name=l_MNIU1s lab=VSS}
C {lab_pin.sym} 700 250 0 1 {name=l_MNIU1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MID1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l_MID1d lab=D1_B}
C {lab_pin.sym} 780 150 0 0 {name=l_MID1g lab=D1}
C {lab_pin.sym} 820 120 0 1 {name=l_MID1s lab=VDD}
C {lab_pin.sym} 820 150 0 1 {name=l_MID1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MNID1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l_MNID1d lab=D1_B}
C {lab_pin.sym} 780 250 0 0 {name=l_MNID1g lab=D1}
C {lab_pin.sym} 820 280 0 1 {name=l_MNID1s lab=VSS}
C {lab_pin.sym} 820 250 0 1 {name=l_MNID1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 150 0 0 {name=MIU0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 180 0 1 {name=l_MIU0d lab=U0_B}
C {lab_pin.sym} 900 150 0 0 {name=l_MIU0g lab=U0}
C {lab_pin.sym} 940 120 0 1 {name=l_MIU0s lab=VDD}
C {lab_pin.sym} 940 150 0 1 {name=l_MIU0b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 250 0 0 {name=MNIU0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 220 0 1 {name=l_MNIU0d lab=U0_B}
C {lab_pin.sym} 900 250 0 0 {name=l_MNIU0g lab=U0}
C {lab_pin.sym} 940 280 0 1 {name=l_MNIU0s lab=VSS}
C {lab_pin.sym} 940 250 0 1 {name=l_MNIU0b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 150 0 0 {name=MID0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 180 0 1 {name=l_MID0d lab=D0_B}
C {lab_pin.sym} 1020 150 0 0 {name=l_MID0g lab=D0}
C {lab_pin.sym} 1060 120 0 1 {name=l_MID0s lab=VDD}
C {lab_pin.sym} 1060 150 0 1 {name=l_MID0b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 250 0 0 {name=MNID0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 220 0 1 {name=l_MNID0d lab=D0_B}
C {lab_pin.sym} 1020 250 0 0 {name=l_MNID0g lab=D0}
C {lab_pin.sym} 1060 280 0 1 {name=l_MNID0s lab=VSS}
C {lab_pin.sym} 1060 250 0 1 {name=l_MNID0b lab=VSS}
T {NMOS on both legs, since a PMOS cannot pass 0.25 V; widths scale with the group, 2 um for 8 units} 200 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MUH3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l_MUH3d lab=VREF2}
C {lab_pin.sym} 180 500 0 0 {name=l_MUH3g lab=U3}
C {lab_pin.sym} 220 530 0 1 {name=l_MUH3s lab=PU3}
C {lab_pin.sym} 220 500 0 1 {name=l_MUH3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MUL3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l_MUL3d lab=PU3}
C {lab_pin.sym} 180 600 0 0 {name=l_MUL3g lab=U3_B}
C {lab_pin.sym} 220 630 0 1 {name=l_MUL3s lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l_MUL3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=MDH3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l_MDH3d lab=VREF2}
C {lab_pin.sym} 300 500 0 0 {name=l_MDH3g lab=D3_B}
C {lab_pin.sym} 340 530 0 1 {name=l_MDH3s lab=PD3}
C {lab_pin.sym} 340 500 0 1 {name=l_MDH3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MDL3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l_MDL3d lab=PD3}
C {lab_pin.sym} 300 600 0 0 {name=l_MDL3g lab=D3}
C {lab_pin.sym} 340 630 0 1 {name=l_MDL3s lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l_MDL3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 500 0 0 {name=MUH2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l_MUH2d lab=VREF2}
C {lab_pin.sym} 420 500 0 0 {name=l_MUH2g lab=U2}
C {lab_pin.sym} 460 530 0 1 {name=l_MUH2s lab=PU2}
C {lab_pin.sym} 460 500 0 1 {name=l_MUH2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=MUL2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l_MUL2d lab=PU2}
C {lab_pin.sym} 420 600 0 0 {name=l_MUL2g lab=U2_B}
C {lab_pin.sym} 460 630 0 1 {name=l_MUL2s lab=VSS}
C {lab_pin.sym} 460 600 0 1 {name=l_MUL2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=MDH2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l_MDH2d lab=VREF2}
C {lab_pin.sym} 540 500 0 0 {name=l_MDH2g lab=D2_B}
C {lab_pin.sym} 580 530 0 1 {name=l_MDH2s lab=PD2}
C {lab_pin.sym} 580 500 0 1 {name=l_MDH2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MDL2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l_MDL2d lab=PD2}
C {lab_pin.sym} 540 600 0 0 {name=l_MDL2g lab=D2}
C {lab_pin.sym} 580 630 0 1 {name=l_MDL2s lab=VSS}
C {lab_pin.sym} 580 600 0 1 {name=l_MDL2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=MUH1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l_MUH1d lab=VREF2}
C {lab_pin.sym} 660 500 0 0 {name=l_MUH1g lab=U1}
C {lab_pin.sym} 700 530 0 1 {name=l_MUH1s lab=PU1}
C {lab_pin.sym} 700 500 0 1 {name=l_MUH1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 600 0 0 {name=MUL1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l_MUL1d lab=PU1}
C {lab_pin.sym} 660 600 0 0 {name=l_MUL1g lab=U1_B}
C {lab_pin.sym} 700 630 0 1 {name=l_MUL1s lab=VSS}
C {lab_pin.sym} 700 600 0 1 {name=l_MUL1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MDH1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l_MDH1d lab=VREF2}
C {lab_pin.sym} 780 500 0 0 {name=l_MDH1g lab=D1_B}
C {lab_pin.sym} 820 530 0 1 {name=l_MDH1s lab=PD1}
C {lab_pin.sym} 820 500 0 1 {name=l_MDH1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MDL1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l_MDL1d lab=PD1}
C {lab_pin.sym} 780 600 0 0 {name=l_MDL1g lab=D1}
C {lab_pin.sym} 820 630 0 1 {name=l_MDL1s lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l_MDL1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 500 0 0 {name=MUH0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l_MUH0d lab=VREF2}
C {lab_pin.sym} 900 500 0 0 {name=l_MUH0g lab=U0}
C {lab_pin.sym} 940 530 0 1 {name=l_MUH0s lab=PU0}
C {lab_pin.sym} 940 500 0 1 {name=l_MUH0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=MUL0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l_MUL0d lab=PU0}
C {lab_pin.sym} 900 600 0 0 {name=l_MUL0g lab=U0_B}
C {lab_pin.sym} 940 630 0 1 {name=l_MUL0s lab=VSS}
C {lab_pin.sym} 940 600 0 1 {name=l_MUL0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MDH0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l_MDH0d lab=VREF2}
C {lab_pin.sym} 1020 500 0 0 {name=l_MDH0g lab=D0_B}
C {lab_pin.sym} 1060 530 0 1 {name=l_MDH0s lab=PD0}
C {lab_pin.sym} 1060 500 0 1 {name=l_MDH0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MDL0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l_MDL0d lab=PD0}
C {lab_pin.sym} 1020 600 0 0 {name=l_MDL0g lab=D0}
C {lab_pin.sym} 1060 630 0 1 {name=l_MDL0s lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l_MDL0b lab=VSS}
