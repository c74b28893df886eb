v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim bank, 31 units on INP} 0 -900 0 0 0.4 0.4 {}
C {iopin.sym} -800 -850 0 0 {name=p1 lab=INP}
C {ipin.sym} -800 -820 0 0 {name=p2 lab=T4}
C {ipin.sym} -800 -790 0 0 {name=p3 lab=T3}
C {ipin.sym} -800 -760 0 0 {name=p4 lab=T2}
C {ipin.sym} -800 -730 0 0 {name=p5 lab=T1}
C {ipin.sym} -800 -700 0 0 {name=p6 lab=T0}
C {ipin.sym} -800 -670 0 0 {name=p7 lab=APPLY}
C {ipin.sym} -800 -655 0 0 {name=p11 lab=HALF}
C {iopin.sym} -800 -640 0 0 {name=p8 lab=VREF2}
C {iopin.sym} -800 -610 0 0 {name=p9 lab=VDD}
C {iopin.sym} -800 -580 0 0 {name=p10 lab=VSS}
T {unit 1.40 um square: 4.8 fF at tt, because the model adds 0.15 um a side; with about 0.45 fF of extracted coupling to its plate, 1.40 keeps plus and minus 24 mV on a 1.5 pF top plate at cap low} 0 -860 0 0 0.2 0.2 {}
T {plate at VSS for bit 1 and VREF2 for bit 0, exchanged when APPLY rises} 0 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -700 0 0 {name=C4_0 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -730 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 100 -670 0 0 {name=l2 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -700 0 0 {name=C4_1 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -730 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 160 -670 0 0 {name=l4 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -700 0 0 {name=C4_2 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 220 -670 0 0 {name=l6 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -700 0 0 {name=C4_3 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -730 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 280 -670 0 0 {name=l8 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -700 0 0 {name=C4_4 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -730 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 340 -670 0 0 {name=l10 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -700 0 0 {name=C4_5 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -730 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 400 -670 0 0 {name=l12 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -700 0 0 {name=C4_6 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -730 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 460 -670 0 0 {name=l14 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -700 0 0 {name=C4_7 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -730 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 520 -670 0 0 {name=l16 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -700 0 0 {name=C4_8 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 580 -730 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 580 -670 0 0 {name=l18 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -700 0 0 {name=C4_9 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -730 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 640 -670 0 0 {name=l20 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -700 0 0 {name=C4_10 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -730 0 0 {name=l21 lab=INP}
C {lab_pin.sym} 700 -670 0 0 {name=l22 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -700 0 0 {name=C4_11 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -730 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 760 -670 0 0 {name=l24 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -700 0 0 {name=C4_12 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l25 lab=INP}
C {lab_pin.sym} 820 -670 0 0 {name=l26 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -700 0 0 {name=C4_13 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 -730 0 0 {name=l27 lab=INP}
C {lab_pin.sym} 880 -670 0 0 {name=l28 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -700 0 0 {name=C4_14 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 -730 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 940 -670 0 0 {name=l30 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -700 0 0 {name=C4_15 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -730 0 0 {name=l31 lab=INP}
C {lab_pin.sym} 1000 -670 0 0 {name=l32 lab=B4}
C {sky130_fd_pr/nfet_01v8.sym} -500 -760 0 0 {name=MH4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -790 0 0 {name=l33 lab=VREF2}
C {lab_pin.sym} -520 -760 0 0 {name=l34 lab=HI4}
C {lab_pin.sym} -480 -760 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -480 -730 0 0 {name=l36 lab=B4}
C {sky130_fd_pr/nfet_01v8.sym} -360 -760 0 0 {name=ML4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -790 0 0 {name=l37 lab=B4}
C {lab_pin.sym} -380 -760 0 0 {name=l38 lab=LO4}
C {lab_pin.sym} -340 -760 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -340 -730 0 0 {name=l40 lab=VSS}
T {W=1 for 40 fF of plate, smaller groups scaled down} -660 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -440 0 0 {name=C3_0 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -470 0 0 {name=l41 lab=INP}
C {lab_pin.sym} 100 -410 0 0 {name=l42 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -440 0 0 {name=C3_1 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -470 0 0 {name=l43 lab=INP}
C {lab_pin.sym} 160 -410 0 0 {name=l44 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -440 0 0 {name=C3_2 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l45 lab=INP}
C {lab_pin.sym} 220 -410 0 0 {name=l46 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -440 0 0 {name=C3_3 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -470 0 0 {name=l47 lab=INP}
C {lab_pin.sym} 280 -410 0 0 {name=l48 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -440 0 0 {name=C3_4 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -470 0 0 {name=l49 lab=INP}
C {lab_pin.sym} 340 -410 0 0 {name=l50 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -440 0 0 {name=C3_5 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -470 0 0 {name=l51 lab=INP}
C {lab_pin.sym} 400 -410 0 0 {name=l52 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -440 0 0 {name=C3_6 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -470 0 0 {name=l53 lab=INP}
C {lab_pin.sym} 460 -410 0 0 {name=l54 lab=B3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -440 0 0 {name=C3_7 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -470 0 0 {name=l55 lab=INP}
C {lab_pin.sym} 520 -410 0 0 {name=l56 lab=B3}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MH3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l57 lab=VREF2}
C {lab_pin.sym} -520 -500 0 0 {name=l58 lab=HI3}
C {lab_pin.sym} -480 -500 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -480 -470 0 0 {name=l60 lab=B3}
C {sky130_fd_pr/nfet_01v8.sym} -360 -500 0 0 {name=ML3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -530 0 0 {name=l61 lab=B3}
C {lab_pin.sym} -380 -500 0 0 {name=l62 lab=LO3}
C {lab_pin.sym} -340 -500 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} -340 -470 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -180 0 0 {name=C2_0 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -210 0 0 {name=l65 lab=INP}
C {lab_pin.sym} 100 -150 0 0 {name=l66 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -180 0 0 {name=C2_1 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -210 0 0 {name=l67 lab=INP}
C {lab_pin.sym} 160 -150 0 0 {name=l68 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -180 0 0 {name=C2_2 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 -210 0 0 {name=l69 lab=INP}
C {lab_pin.sym} 220 -150 0 0 {name=l70 lab=B2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -180 0 0 {name=C2_3 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 280 -210 0 0 {name=l71 lab=INP}
C {lab_pin.sym} 280 -150 0 0 {name=l72 lab=B2}
C {sky130_fd_pr/nfet_01v8.sym} -500 -240 0 0 {name=MH2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -270 0 0 {name=l73 lab=VREF2}
C {lab_pin.sym} -520 -240 0 0 {name=l74 lab=HI2}
C {lab_pin.sym} -480 -240 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} -480 -210 0 0 {name=l76 lab=B2}
C {sky130_fd_pr/nfet_01v8.sym} -360 -240 0 0 {name=ML2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -270 0 0 {name=l77 lab=B2}
C {lab_pin.sym} -380 -240 0 0 {name=l78 lab=LO2}
C {lab_pin.sym} -340 -240 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} -340 -210 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 80 0 0 {name=C1_0 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 50 0 0 {name=l81 lab=INP}
C {lab_pin.sym} 100 110 0 0 {name=l82 lab=B1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 80 0 0 {name=C1_1 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 50 0 0 {name=l83 lab=INP}
C {lab_pin.sym} 160 110 0 0 {name=l84 lab=B1}
C {sky130_fd_pr/nfet_01v8.sym} -500 20 0 0 {name=MH1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -10 0 0 {name=l85 lab=VREF2}
C {lab_pin.sym} -520 20 0 0 {name=l86 lab=HI1}
C {lab_pin.sym} -480 20 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} -480 50 0 0 {name=l88 lab=B1}
C {sky130_fd_pr/nfet_01v8.sym} -360 20 0 0 {name=ML1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -10 0 0 {name=l89 lab=B1}
C {lab_pin.sym} -380 20 0 0 {name=l90 lab=LO1}
C {lab_pin.sym} -340 20 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} -340 50 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 340 0 0 {name=C0_0 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 310 0 0 {name=l93 lab=INP}
C {lab_pin.sym} 100 370 0 0 {name=l94 lab=B0}
C {sky130_fd_pr/nfet_01v8.sym} -500 280 0 0 {name=MH0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 250 0 0 {name=l95 lab=VREF2}
C {lab_pin.sym} -520 280 0 0 {name=l96 lab=HI0}
C {lab_pin.sym} -480 280 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} -480 310 0 0 {name=l98 lab=B0}
C {sky130_fd_pr/nfet_01v8.sym} -360 280 0 0 {name=ML0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 250 0 0 {name=l99 lab=B0}
C {lab_pin.sym} -380 280 0 0 {name=l100 lab=LO0}
C {lab_pin.sym} -340 280 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} -340 310 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 600 0 0 {name=MAP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 570 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} -720 600 0 0 {name=l104 lab=APPLY}
C {lab_pin.sym} -680 600 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} -680 630 0 0 {name=l106 lab=APPLYB}
C {sky130_fd_pr/nfet_01v8.sym} -700 700 0 0 {name=MAN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 670 0 0 {name=l107 lab=APPLYB}
C {lab_pin.sym} -720 700 0 0 {name=l108 lab=APPLY}
C {lab_pin.sym} -680 700 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} -680 730 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 600 0 0 {name=MBP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 570 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} -520 600 0 0 {name=l112 lab=T4}
C {lab_pin.sym} -480 600 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} -480 630 0 0 {name=l114 lab=TB4}
C {sky130_fd_pr/nfet_01v8.sym} -500 700 0 0 {name=MBN4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 670 0 0 {name=l115 lab=TB4}
C {lab_pin.sym} -520 700 0 0 {name=l116 lab=T4}
C {lab_pin.sym} -480 700 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} -480 730 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -380 600 0 0 {name=MXA4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 570 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} -400 600 0 0 {name=l120 lab=T4}
C {lab_pin.sym} -360 600 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} -360 630 0 0 {name=l122 lab=PX4}
C {sky130_fd_pr/pfet_01v8.sym} -380 700 0 0 {name=MXB4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 670 0 0 {name=l123 lab=PX4}
C {lab_pin.sym} -400 700 0 0 {name=l124 lab=APPLYB}
C {lab_pin.sym} -360 700 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} -360 730 0 0 {name=l126 lab=LO4}
C {sky130_fd_pr/pfet_01v8.sym} -260 600 0 0 {name=MXC4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 570 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} -280 600 0 0 {name=l128 lab=TB4}
C {lab_pin.sym} -240 600 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} -240 630 0 0 {name=l130 lab=PY4}
C {sky130_fd_pr/pfet_01v8.sym} -260 700 0 0 {name=MXD4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 670 0 0 {name=l131 lab=PY4}
C {lab_pin.sym} -280 700 0 0 {name=l132 lab=APPLY}
C {lab_pin.sym} -240 700 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} -240 730 0 0 {name=l134 lab=LO4}
C {sky130_fd_pr/nfet_01v8.sym} -380 820 0 0 {name=MXE4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 790 0 0 {name=l135 lab=LO4}
C {lab_pin.sym} -400 820 0 0 {name=l136 lab=T4}
C {lab_pin.sym} -360 820 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} -360 850 0 0 {name=l138 lab=NX4}
C {sky130_fd_pr/nfet_01v8.sym} -380 920 0 0 {name=MXF4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 890 0 0 {name=l139 lab=NX4}
C {lab_pin.sym} -400 920 0 0 {name=l140 lab=APPLY}
C {lab_pin.sym} -360 920 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} -360 950 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 820 0 0 {name=MXG4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 790 0 0 {name=l143 lab=LO4}
C {lab_pin.sym} -280 820 0 0 {name=l144 lab=TB4}
C {lab_pin.sym} -240 820 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} -240 850 0 0 {name=l146 lab=NY4}
C {sky130_fd_pr/nfet_01v8.sym} -260 920 0 0 {name=MXH4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -240 890 0 0 {name=l147 lab=NY4}
C {lab_pin.sym} -280 920 0 0 {name=l148 lab=APPLYB}
C {lab_pin.sym} -240 920 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} -240 950 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -140 600 0 0 {name=MIP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 570 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} -160 600 0 0 {name=l152 lab=LO4}
C {lab_pin.sym} -120 600 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} -120 630 0 0 {name=l154 lab=HI4}
C {sky130_fd_pr/nfet_01v8.sym} -140 700 0 0 {name=MIN4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 670 0 0 {name=l155 lab=HI4}
C {lab_pin.sym} -160 700 0 0 {name=l156 lab=LO4}
C {lab_pin.sym} -120 700 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} -120 730 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l160 lab=T3}
C {lab_pin.sym} 20 600 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l162 lab=TB3}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MBN3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l163 lab=TB3}
C {lab_pin.sym} -20 700 0 0 {name=l164 lab=T3}
C {lab_pin.sym} 20 700 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 20 730 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 600 0 0 {name=MXA3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 570 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 100 600 0 0 {name=l168 lab=T3}
C {lab_pin.sym} 140 600 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 140 630 0 0 {name=l170 lab=PX3}
C {sky130_fd_pr/pfet_01v8.sym} 120 700 0 0 {name=MXB3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 670 0 0 {name=l171 lab=PX3}
C {lab_pin.sym} 100 700 0 0 {name=l172 lab=APPLYB}
C {lab_pin.sym} 140 700 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 140 730 0 0 {name=l174 lab=LO3}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=MXC3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 570 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l176 lab=TB3}
C {lab_pin.sym} 260 600 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 260 630 0 0 {name=l178 lab=PY3}
C {sky130_fd_pr/pfet_01v8.sym} 240 700 0 0 {name=MXD3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 670 0 0 {name=l179 lab=PY3}
C {lab_pin.sym} 220 700 0 0 {name=l180 lab=APPLY}
C {lab_pin.sym} 260 700 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 260 730 0 0 {name=l182 lab=LO3}
C {sky130_fd_pr/nfet_01v8.sym} 120 820 0 0 {name=MXE3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 790 0 0 {name=l183 lab=LO3}
C {lab_pin.sym} 100 820 0 0 {name=l184 lab=T3}
C {lab_pin.sym} 140 820 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 140 850 0 0 {name=l186 lab=NX3}
C {sky130_fd_pr/nfet_01v8.sym} 120 920 0 0 {name=MXF3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 890 0 0 {name=l187 lab=NX3}
C {lab_pin.sym} 100 920 0 0 {name=l188 lab=APPLY}
C {lab_pin.sym} 140 920 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 140 950 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 820 0 0 {name=MXG3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 790 0 0 {name=l191 lab=LO3}
C {lab_pin.sym} 220 820 0 0 {name=l192 lab=TB3}
C {lab_pin.sym} 260 820 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 260 850 0 0 {name=l194 lab=NY3}
C {sky130_fd_pr/nfet_01v8.sym} 240 920 0 0 {name=MXH3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 890 0 0 {name=l195 lab=NY3}
C {lab_pin.sym} 220 920 0 0 {name=l196 lab=APPLYB}
C {lab_pin.sym} 260 920 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 260 950 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MIP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 570 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 340 600 0 0 {name=l200 lab=LO3}
C {lab_pin.sym} 380 600 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 380 630 0 0 {name=l202 lab=HI3}
C {sky130_fd_pr/nfet_01v8.sym} 360 700 0 0 {name=MIN3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l203 lab=HI3}
C {lab_pin.sym} 340 700 0 0 {name=l204 lab=LO3}
C {lab_pin.sym} 380 700 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 380 730 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MBP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l208 lab=T2}
C {lab_pin.sym} 520 600 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 520 630 0 0 {name=l210 lab=TB2}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 670 0 0 {name=l211 lab=TB2}
C {lab_pin.sym} 480 700 0 0 {name=l212 lab=T2}
C {lab_pin.sym} 520 700 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 520 730 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 600 0 0 {name=MXA2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 570 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 600 600 0 0 {name=l216 lab=T2}
C {lab_pin.sym} 640 600 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 640 630 0 0 {name=l218 lab=PX2}
C {sky130_fd_pr/pfet_01v8.sym} 620 700 0 0 {name=MXB2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l219 lab=PX2}
C {lab_pin.sym} 600 700 0 0 {name=l220 lab=APPLYB}
C {lab_pin.sym} 640 700 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 640 730 0 0 {name=l222 lab=LO2}
C {sky130_fd_pr/pfet_01v8.sym} 740 600 0 0 {name=MXC2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 570 0 0 {name=l223 lab=VDD}
C {lab_pin.sym} 720 600 0 0 {name=l224 lab=TB2}
C {lab_pin.sym} 760 600 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 760 630 0 0 {name=l226 lab=PY2}
C {sky130_fd_pr/pfet_01v8.sym} 740 700 0 0 {name=MXD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 670 0 0 {name=l227 lab=PY2}
C {lab_pin.sym} 720 700 0 0 {name=l228 lab=APPLY}
C {lab_pin.sym} 760 700 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 760 730 0 0 {name=l230 lab=LO2}
C {sky130_fd_pr/nfet_01v8.sym} 620 820 0 0 {name=MXE2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 790 0 0 {name=l231 lab=LO2}
C {lab_pin.sym} 600 820 0 0 {name=l232 lab=T2}
C {lab_pin.sym} 640 820 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 640 850 0 0 {name=l234 lab=NX2}
C {sky130_fd_pr/nfet_01v8.sym} 620 920 0 0 {name=MXF2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 890 0 0 {name=l235 lab=NX2}
C {lab_pin.sym} 600 920 0 0 {name=l236 lab=APPLY}
C {lab_pin.sym} 640 920 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 640 950 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 820 0 0 {name=MXG2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 790 0 0 {name=l239 lab=LO2}
C {lab_pin.sym} 720 820 0 0 {name=l240 lab=TB2}
C {lab_pin.sym} 760 820 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 760 850 0 0 {name=l242 lab=NY2}
C {sky130_fd_pr/nfet_01v8.sym} 740 920 0 0 {name=MXH2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 890 0 0 {name=l243 lab=NY2}
C {lab_pin.sym} 720 920 0 0 {name=l244 lab=APPLYB}
C {lab_pin.sym} 760 920 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 760 950 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 600 0 0 {name=MIP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 570 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 840 600 0 0 {name=l248 lab=LO2}
C {lab_pin.sym} 880 600 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 880 630 0 0 {name=l250 lab=HI2}
C {sky130_fd_pr/nfet_01v8.sym} 860 700 0 0 {name=MIN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 670 0 0 {name=l251 lab=HI2}
C {lab_pin.sym} 840 700 0 0 {name=l252 lab=LO2}
C {lab_pin.sym} 880 700 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 880 730 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l255 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l256 lab=T1}
C {lab_pin.sym} 1020 600 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1020 630 0 0 {name=l258 lab=TB1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MBN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l259 lab=TB1}
C {lab_pin.sym} 980 700 0 0 {name=l260 lab=T1}
C {lab_pin.sym} 1020 700 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1020 730 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 600 0 0 {name=MXA1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 570 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 1100 600 0 0 {name=l264 lab=T1}
C {lab_pin.sym} 1140 600 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 1140 630 0 0 {name=l266 lab=PX1}
C {sky130_fd_pr/pfet_01v8.sym} 1120 700 0 0 {name=MXB1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 670 0 0 {name=l267 lab=PX1}
C {lab_pin.sym} 1100 700 0 0 {name=l268 lab=APPLYB}
C {lab_pin.sym} 1140 700 0 0 {name=l269 lab=VDD}
C {lab_pin.sym} 1140 730 0 0 {name=l270 lab=LO1}
C {sky130_fd_pr/pfet_01v8.sym} 1240 600 0 0 {name=MXC1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l271 lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l272 lab=TB1}
C {lab_pin.sym} 1260 600 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 1260 630 0 0 {name=l274 lab=PY1}
C {sky130_fd_pr/pfet_01v8.sym} 1240 700 0 0 {name=MXD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 670 0 0 {name=l275 lab=PY1}
C {lab_pin.sym} 1220 700 0 0 {name=l276 lab=APPLY}
C {lab_pin.sym} 1260 700 0 0 {name=l277 lab=VDD}
C {lab_pin.sym} 1260 730 0 0 {name=l278 lab=LO1}
C {sky130_fd_pr/nfet_01v8.sym} 1120 820 0 0 {name=MXE1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 790 0 0 {name=l279 lab=LO1}
C {lab_pin.sym} 1100 820 0 0 {name=l280 lab=T1}
C {lab_pin.sym} 1140 820 0 0 {name=l281 lab=VSS}
C {lab_pin.sym} 1140 850 0 0 {name=l282 lab=NX1}
C {sky130_fd_pr/nfet_01v8.sym} 1120 920 0 0 {name=MXF1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 890 0 0 {name=l283 lab=NX1}
C {lab_pin.sym} 1100 920 0 0 {name=l284 lab=APPLY}
C {lab_pin.sym} 1140 920 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 1140 950 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 820 0 0 {name=MXG1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 790 0 0 {name=l287 lab=LO1}
C {lab_pin.sym} 1220 820 0 0 {name=l288 lab=TB1}
C {lab_pin.sym} 1260 820 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 1260 850 0 0 {name=l290 lab=NY1}
C {sky130_fd_pr/nfet_01v8.sym} 1240 920 0 0 {name=MXH1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 890 0 0 {name=l291 lab=NY1}
C {lab_pin.sym} 1220 920 0 0 {name=l292 lab=APPLYB}
C {lab_pin.sym} 1260 920 0 0 {name=l293 lab=VSS}
C {lab_pin.sym} 1260 950 0 0 {name=l294 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1360 600 0 0 {name=MIP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 570 0 0 {name=l295 lab=VDD}
C {lab_pin.sym} 1340 600 0 0 {name=l296 lab=LO1}
C {lab_pin.sym} 1380 600 0 0 {name=l297 lab=VDD}
C {lab_pin.sym} 1380 630 0 0 {name=l298 lab=HI1}
C {sky130_fd_pr/nfet_01v8.sym} 1360 700 0 0 {name=MIN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 670 0 0 {name=l299 lab=HI1}
C {lab_pin.sym} 1340 700 0 0 {name=l300 lab=LO1}
C {lab_pin.sym} 1380 700 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 1380 730 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MBP0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l304 lab=T0}
C {lab_pin.sym} 1520 600 0 0 {name=l305 lab=VDD}
C {lab_pin.sym} 1520 630 0 0 {name=l306 lab=TB0}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MBN0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l307 lab=TB0}
C {lab_pin.sym} 1480 700 0 0 {name=l308 lab=T0}
C {lab_pin.sym} 1520 700 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 1520 730 0 0 {name=l310 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1620 600 0 0 {name=MXA0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 570 0 0 {name=l311 lab=VDD}
C {lab_pin.sym} 1600 600 0 0 {name=l312 lab=T0}
C {lab_pin.sym} 1640 600 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 1640 630 0 0 {name=l314 lab=PX0}
C {sky130_fd_pr/pfet_01v8.sym} 1620 700 0 0 {name=MXB0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 670 0 0 {name=l315 lab=PX0}
C {lab_pin.sym} 1600 700 0 0 {name=l316 lab=APPLYB}
C {lab_pin.sym} 1640 700 0 0 {name=l317 lab=VDD}
C {lab_pin.sym} 1640 730 0 0 {name=l318 lab=LO0}
C {sky130_fd_pr/pfet_01v8.sym} 1740 600 0 0 {name=MXC0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 570 0 0 {name=l319 lab=VDD}
C {lab_pin.sym} 1720 600 0 0 {name=l320 lab=TB0}
C {lab_pin.sym} 1760 600 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 1760 630 0 0 {name=l322 lab=PY0}
C {sky130_fd_pr/pfet_01v8.sym} 1740 700 0 0 {name=MXD0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 670 0 0 {name=l323 lab=PY0}
C {lab_pin.sym} 1720 700 0 0 {name=l324 lab=APPLY}
C {lab_pin.sym} 1760 700 0 0 {name=l325 lab=VDD}
C {lab_pin.sym} 1760 730 0 0 {name=l326 lab=LO0}
C {sky130_fd_pr/nfet_01v8.sym} 1620 820 0 0 {name=MXE0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 790 0 0 {name=l327 lab=LO0}
C {lab_pin.sym} 1600 820 0 0 {name=l328 lab=T0}
C {lab_pin.sym} 1640 820 0 0 {name=l329 lab=VSS}
C {lab_pin.sym} 1640 850 0 0 {name=l330 lab=NX0}
C {sky130_fd_pr/nfet_01v8.sym} 1620 920 0 0 {name=MXF0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1640 890 0 0 {name=l331 lab=NX0}
C {lab_pin.sym} 1600 920 0 0 {name=l332 lab=APPLY}
C {lab_pin.sym} 1640 920 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 1640 950 0 0 {name=l334 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 820 0 0 {name=MXG0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 790 0 0 {name=l335 lab=LO0}
C {lab_pin.sym} 1720 820 0 0 {name=l336 lab=TB0}
C {lab_pin.sym} 1760 820 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 1760 850 0 0 {name=l338 lab=NY0}
C {sky130_fd_pr/nfet_01v8.sym} 1740 920 0 0 {name=MXH0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 890 0 0 {name=l339 lab=NY0}
C {lab_pin.sym} 1720 920 0 0 {name=l340 lab=APPLYB}
C {lab_pin.sym} 1760 920 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 1760 950 0 0 {name=l342 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1860 600 0 0 {name=MIP0 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 570 0 0 {name=l343 lab=VDD}
C {lab_pin.sym} 1840 600 0 0 {name=l344 lab=LO0}
C {lab_pin.sym} 1880 600 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 1880 630 0 0 {name=l346 lab=HI0}
C {sky130_fd_pr/nfet_01v8.sym} 1860 700 0 0 {name=MIN0 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 670 0 0 {name=l347 lab=HI0}
C {lab_pin.sym} 1840 700 0 0 {name=l348 lab=LO0}
C {lab_pin.sym} 1880 700 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 1880 730 0 0 {name=l350 lab=VSS}
T {LO = T xor APPLY to the VSS leg, HI = its inverse to the VREF2 leg} -500 540 0 0 0.2 0.2 {}
T {half-step unit: one more unit, moved from VSS to VREF2 by HALF in conversion only, never in the search, so the search's truncation is centred to plus and minus half a code step} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 560 0 0 {name=C5_0 model=cap_mim_m3_1 W=1.40 L=1.40 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 530 0 0 {name=l901 lab=INP}
C {lab_pin.sym} 100 590 0 0 {name=l902 lab=BH}
C {sky130_fd_pr/nfet_01v8.sym} -500 800 0 0 {name=MHH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 800 0 0 {name=l903 lab=HIH}
C {lab_pin.sym} -480 770 0 0 {name=l904 lab=VREF2}
C {lab_pin.sym} -480 800 0 0 {name=l905 lab=VSS}
C {lab_pin.sym} -480 830 0 0 {name=l906 lab=BH}
C {sky130_fd_pr/nfet_01v8.sym} -360 800 0 0 {name=MLH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 800 0 0 {name=l907 lab=LOH}
C {lab_pin.sym} -340 770 0 0 {name=l908 lab=BH}
C {lab_pin.sym} -340 800 0 0 {name=l909 lab=VSS}
C {lab_pin.sym} -340 830 0 0 {name=l910 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 600 0 0 {name=MHP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l911 lab=HALF}
C {lab_pin.sym} 2120 570 0 0 {name=l912 lab=VDD}
C {lab_pin.sym} 2120 600 0 0 {name=l913 lab=VDD}
C {lab_pin.sym} 2120 630 0 0 {name=l914 lab=LOH}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=MHN1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 700 0 0 {name=l915 lab=HALF}
C {lab_pin.sym} 2120 670 0 0 {name=l916 lab=LOH}
C {lab_pin.sym} 2120 700 0 0 {name=l917 lab=VSS}
C {lab_pin.sym} 2120 730 0 0 {name=l918 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MHP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 600 0 0 {name=l919 lab=LOH}
C {lab_pin.sym} 2320 570 0 0 {name=l920 lab=VDD}
C {lab_pin.sym} 2320 600 0 0 {name=l921 lab=VDD}
C {lab_pin.sym} 2320 630 0 0 {name=l922 lab=HIH}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=MHN2 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2280 700 0 0 {name=l923 lab=LOH}
C {lab_pin.sym} 2320 670 0 0 {name=l924 lab=HIH}
C {lab_pin.sym} 2320 700 0 0 {name=l925 lab=VSS}
C {lab_pin.sym} 2320 730 0 0 {name=l926 lab=VSS}
