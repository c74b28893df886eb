v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3:1 analog multiplexer with stacked off-side gates} 0 -520 0 0 0.4 0.4 {}
T {branch H} -300 -390 0 0 0.3 0.3 {}
T {branch U} -300 10 0 0 0.3 0.3 {}
T {branch D} -300 410 0 0 0.3 0.3 {}
T {Turn-on waits for the other enables to fall,} -500 900 0 0 0.2 0.2 {}
T {so the old branch is open before the new one conducts.} -500 930 0 0 0.2 0.2 {}
T {Low-Vt NMOS 4 um carries 0.375 to 0.625 V at the slow corners, where the PMOS is nearly off.} 100 900 0 0 0.2 0.2 {}
T {Wider gates would settle 800 fF faster but load each auxiliary node past its 50 fF room.} 100 930 0 0 0.2 0.2 {}
T {Two fingers put the shared drain on IN and OUT, halving their junctions.} 100 960 0 0 0.2 0.2 {}
C {opin.sym} -700 -460 0 0 {name=p1 lab=OUT}
C {iopin.sym} -700 -430 0 0 {name=p2 lab=IN_H}
C {iopin.sym} -700 -400 0 0 {name=p3 lab=IN_U}
C {iopin.sym} -700 -370 0 0 {name=p4 lab=IN_D}
C {ipin.sym} -700 -340 0 0 {name=p5 lab=S_H}
C {ipin.sym} -700 -310 0 0 {name=p6 lab=S_U}
C {ipin.sym} -700 -280 0 0 {name=p7 lab=S_D}
C {iopin.sym} -700 -250 0 0 {name=p8 lab=VCM}
C {iopin.sym} -700 -220 0 0 {name=p9 lab=VDD}
C {iopin.sym} -700 -190 0 0 {name=p10 lab=VSS}
C {sky130_stdcells/nor2_1.sym} -400 -300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -460 -320 0 0 {name=l1 lab=EN_U}
C {lab_pin.sym} -460 -280 0 0 {name=l2 lab=EN_D}
C {lab_pin.sym} -340 -300 0 0 {name=l3 lab=FREE_H}
C {sky130_stdcells/nand2_1.sym} -220 -300 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -280 -320 0 0 {name=l4 lab=S_H}
C {lab_pin.sym} -280 -280 0 0 {name=l5 lab=FREE_H}
C {lab_pin.sym} -160 -300 0 0 {name=l6 lab=EN_H_B}
C {sky130_stdcells/inv_1.sym} -80 -300 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -120 -300 0 0 {name=l7 lab=EN_H_B}
C {lab_pin.sym} -40 -300 0 0 {name=l8 lab=EN_H}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -300 0 0 {name=MNH1 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l9 lab=IN_H}
C {lab_pin.sym} 80 -300 0 0 {name=l10 lab=EN_H}
C {lab_pin.sym} 120 -300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 -270 0 0 {name=l12 lab=MID_H}
C {sky130_fd_pr/pfet_01v8.sym} 100 -180 0 0 {name=MPH1 W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -210 0 0 {name=l13 lab=MID_H}
C {lab_pin.sym} 80 -180 0 0 {name=l14 lab=EN_H_B}
C {lab_pin.sym} 120 -180 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 120 -150 0 0 {name=l16 lab=IN_H}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=MNH2 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=EN_H}
C {lab_pin.sym} 320 -300 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -270 0 0 {name=l20 lab=MID_H}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=MPH2 W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 0 {name=l21 lab=MID_H}
C {lab_pin.sym} 280 -180 0 0 {name=l22 lab=EN_H_B}
C {lab_pin.sym} 320 -180 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 320 -150 0 0 {name=l24 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=MNH3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=l25 lab=MID_H}
C {lab_pin.sym} 480 -300 0 0 {name=l26 lab=EN_H_B}
C {lab_pin.sym} 520 -300 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 520 -270 0 0 {name=l28 lab=VCM}
C {sky130_stdcells/nor2_1.sym} -400 100 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -460 80 0 0 {name=l29 lab=EN_H}
C {lab_pin.sym} -460 120 0 0 {name=l30 lab=EN_D}
C {lab_pin.sym} -340 100 0 0 {name=l31 lab=FREE_U}
C {sky130_stdcells/nand2_1.sym} -220 100 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -280 80 0 0 {name=l32 lab=S_U}
C {lab_pin.sym} -280 120 0 0 {name=l33 lab=FREE_U}
C {lab_pin.sym} -160 100 0 0 {name=l34 lab=EN_U_B}
C {sky130_stdcells/inv_1.sym} -80 100 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -120 100 0 0 {name=l35 lab=EN_U_B}
C {lab_pin.sym} -40 100 0 0 {name=l36 lab=EN_U}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=MNU1 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l37 lab=IN_U}
C {lab_pin.sym} 80 100 0 0 {name=l38 lab=EN_U}
C {lab_pin.sym} 120 100 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 120 130 0 0 {name=l40 lab=MID_U}
C {sky130_fd_pr/pfet_01v8.sym} 100 220 0 0 {name=MPU1 W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l41 lab=MID_U}
C {lab_pin.sym} 80 220 0 0 {name=l42 lab=EN_U_B}
C {lab_pin.sym} 120 220 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 120 250 0 0 {name=l44 lab=IN_U}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MNU2 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 280 100 0 0 {name=l46 lab=EN_U}
C {lab_pin.sym} 320 100 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 320 130 0 0 {name=l48 lab=MID_U}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=MPU2 W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l49 lab=MID_U}
C {lab_pin.sym} 280 220 0 0 {name=l50 lab=EN_U_B}
C {lab_pin.sym} 320 220 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 320 250 0 0 {name=l52 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l53 lab=MID_U}
C {lab_pin.sym} 480 100 0 0 {name=l54 lab=EN_U_B}
C {lab_pin.sym} 520 100 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 520 130 0 0 {name=l56 lab=VCM}
C {sky130_stdcells/nor2_1.sym} -400 500 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -460 480 0 0 {name=l57 lab=EN_H}
C {lab_pin.sym} -460 520 0 0 {name=l58 lab=EN_U}
C {lab_pin.sym} -340 500 0 0 {name=l59 lab=FREE_D}
C {sky130_stdcells/nand2_1.sym} -220 500 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -280 480 0 0 {name=l60 lab=S_D}
C {lab_pin.sym} -280 520 0 0 {name=l61 lab=FREE_D}
C {lab_pin.sym} -160 500 0 0 {name=l62 lab=EN_D_B}
C {sky130_stdcells/inv_1.sym} -80 500 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -120 500 0 0 {name=l63 lab=EN_D_B}
C {lab_pin.sym} -40 500 0 0 {name=l64 lab=EN_D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 500 0 0 {name=MND1 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 470 0 0 {name=l65 lab=IN_D}
C {lab_pin.sym} 80 500 0 0 {name=l66 lab=EN_D}
C {lab_pin.sym} 120 500 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 120 530 0 0 {name=l68 lab=MID_D}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MPD1 W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 590 0 0 {name=l69 lab=MID_D}
C {lab_pin.sym} 80 620 0 0 {name=l70 lab=EN_D_B}
C {lab_pin.sym} 120 620 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 120 650 0 0 {name=l72 lab=IN_D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=MND2 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} 280 500 0 0 {name=l74 lab=EN_D}
C {lab_pin.sym} 320 500 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 320 530 0 0 {name=l76 lab=MID_D}
C {sky130_fd_pr/pfet_01v8.sym} 300 620 0 0 {name=MPD2 W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 590 0 0 {name=l77 lab=MID_D}
C {lab_pin.sym} 280 620 0 0 {name=l78 lab=EN_D_B}
C {lab_pin.sym} 320 620 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 320 650 0 0 {name=l80 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MND3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l81 lab=MID_D}
C {lab_pin.sym} 480 500 0 0 {name=l82 lab=EN_D_B}
C {lab_pin.sym} 520 500 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 520 530 0 0 {name=l84 lab=VCM}
