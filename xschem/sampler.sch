v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped sampling switch} 0 -420 0 0 0.4 0.4 {}
T {2.4 um: 545 ohm at 1.0 V and slow_cold, no wider, since its channel charge sets the pedestal} 640 -160 0 0 0.2 0.2 {}
T {200 fF keeps the boosted swing near 95% of VDD} 240 -290 0 0 0.2 0.2 {}
T {well on TOP, above VDD while tracking} -180 -360 0 0 0.2 0.2 {}
T {MZG holds Z at BOT once boosted, so MTOP sees VDD at most} -200 260 0 0 0.2 0.2 {}
T {cascode keeps MOFF2 below VDD} 440 90 0 0 0.2 0.2 {}
T {BOT is released one buffer later than G starts to rise, which limits its dip below VSS} 120 240 0 0 0.2 0.2 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -330 0 0 {name=p2 lab=OUT}
C {ipin.sym} -600 -300 0 0 {name=p3 lab=TRACK}
C {iopin.sym} -600 -270 0 0 {name=p4 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MSW W=2.4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 580 -100 0 0 {name=l2 lab=G}
C {lab_pin.sym} 620 -100 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 620 -70 0 0 {name=l4 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -250 0 0 {name=CB model=cap_mim_m3_1 W=10.0 L=10.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 0 {name=l5 lab=TOP}
C {lab_pin.sym} 200 -220 0 0 {name=l6 lab=BOT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MCHG W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l8 lab=G}
C {lab_pin.sym} 20 -300 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 20 -270 0 0 {name=l10 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MBOT W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l11 lab=BOT}
C {lab_pin.sym} 180 -100 0 0 {name=l12 lab=BOT_RST}
C {lab_pin.sym} 220 -100 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 220 -70 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MTOP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 380 -300 0 0 {name=l16 lab=Z}
C {lab_pin.sym} 420 -300 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 420 -270 0 0 {name=l18 lab=G}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MIN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=BOT}
C {lab_pin.sym} 380 -100 0 0 {name=l20 lab=G}
C {lab_pin.sym} 420 -100 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 420 -70 0 0 {name=l22 lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MZP W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l24 lab=TRACK}
C {lab_pin.sym} 20 -100 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l26 lab=Z}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MZS W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l27 lab=Z}
C {lab_pin.sym} -20 50 0 0 {name=l28 lab=TRACK}
C {lab_pin.sym} 20 50 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l30 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MZG W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l31 lab=Z}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=G}
C {lab_pin.sym} 20 200 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MOFF1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l35 lab=G}
C {lab_pin.sym} 380 100 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 420 100 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l38 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MOFF2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l39 lab=X}
C {lab_pin.sym} 380 200 0 0 {name=l40 lab=TRACK_B}
C {lab_pin.sym} 420 200 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 420 230 0 0 {name=l42 lab=VSS}
C {sky130_stdcells/inv_1.sym} 200 100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 100 0 0 {name=l43 lab=TRACK}
C {lab_pin.sym} 240 100 0 0 {name=l44 lab=TRACK_B}
C {sky130_stdcells/buf_1.sym} 200 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 200 0 0 {name=l45 lab=TRACK_B}
C {lab_pin.sym} 240 200 0 0 {name=l46 lab=BOT_RST}
C {capa.sym} 700 100 0 0 {name=Cw_g m=1 value=2f device="wire load"}
C {lab_pin.sym} 700 70 0 0 {name=l47 lab=G}
C {lab_pin.sym} 700 130 0 0 {name=l48 lab=VSS}
C {capa.sym} 800 100 0 0 {name=Cw_top m=1 value=2f device="wire load"}
C {lab_pin.sym} 800 70 0 0 {name=l49 lab=TOP}
C {lab_pin.sym} 800 130 0 0 {name=l50 lab=VSS}
C {capa.sym} 900 100 0 0 {name=Cw_out m=1 value=2f device="wire load"}
C {lab_pin.sym} 900 70 0 0 {name=l51 lab=OUT}
C {lab_pin.sym} 900 130 0 0 {name=l52 lab=VSS}
