v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator clock gate} 0 -500 0 0 0.4 0.4 {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -500 -370 0 0 {name=p2 lab=ENABLE}
C {opin.sym} -500 -340 0 0 {name=p3 lab=CLKC}
C {iopin.sym} -500 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -500 -280 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MNA W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -300 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l4 lab=CLKN}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 140 -300 0 0 {name=l6 lab=ENABLE}
C {lab_pin.sym} 180 -300 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -270 0 0 {name=l8 lab=CLKN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MNC W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l9 lab=CLKN}
C {lab_pin.sym} -20 -160 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 -160 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -130 0 0 {name=l12 lab=MID}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MND W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l13 lab=MID}
C {lab_pin.sym} -20 -60 0 0 {name=l14 lab=ENABLE}
C {lab_pin.sym} 20 -60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l16 lab=VSS}
T {CLK nearest the output: ENABLE settles while CLK is low} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MOP W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=CLKN}
C {lab_pin.sym} 420 -300 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l20 lab=CLKC}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MON W=2 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 0 {name=l21 lab=CLKC}
C {lab_pin.sym} 380 -160 0 0 {name=l22 lab=CLKN}
C {lab_pin.sym} 420 -160 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -130 0 0 {name=l24 lab=VSS}
T {sized for a sharp edge into one comparator clock input and its route} 460 -320 0 0 0.2 0.2 {}
C {capa.sym} 700 -200 0 0 {name=Cw_clkn m=1 value=1f device="wire load"}
C {lab_pin.sym} 700 -230 0 0 {name=l25 lab=CLKN}
C {lab_pin.sym} 700 -170 0 0 {name=l26 lab=VSS}
C {capa.sym} 820 -200 0 0 {name=Cw_clkc m=1 value=5f device="wire load"}
C {lab_pin.sym} 820 -230 0 0 {name=l27 lab=CLKC}
C {lab_pin.sym} 820 -170 0 0 {name=l28 lab=VSS}
