v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator, PMOS input, NOR SR latch} 0 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=CLKC}
C {opin.sym} -600 -510 0 0 {name=p4 lab=OUTP}
C {opin.sym} -600 -480 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MCP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=CLKC}
C {lab_pin.sym} -380 -300 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -270 0 0 {name=l4 lab=CLKB}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MCN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} -420 -200 0 0 {name=l6 lab=CLKC}
C {lab_pin.sym} -380 -200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -170 0 0 {name=l8 lab=VSS}
T {CLKB drives the tail and the four resets} -560 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MT W=6 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -590 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -560 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 120 -560 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 120 -530 0 0 {name=l12 lab=TAIL}
T {tail W=6: 1 mV decided in 1.6 ns at slow_cold} 160 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MIP W=22 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} -20 -440 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 20 -440 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 20 -410 0 0 {name=l16 lab=DP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MIN W=22 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -470 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 180 -440 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 220 -440 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 220 -410 0 0 {name=l20 lab=DN}
T {3.3 um2 each: pair sigma 4.6 mV, gate load kept small on 800 fF} 260 -460 0 0 0.2 0.2 {}
T {L=0.15: at ss and 0 C, |Vt| is near 1.0 V for L=0.5, too high for 0.625 V inputs} 260 -430 0 0 0.2 0.2 {}
T {not lvt: its Vt matching is twice as poor} 260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MLP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=l21 lab=DP}
C {lab_pin.sym} -20 -320 0 0 {name=l22 lab=XP}
C {lab_pin.sym} 20 -320 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 -290 0 0 {name=l24 lab=XN}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=MLN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -350 0 0 {name=l25 lab=DN}
C {lab_pin.sym} 180 -320 0 0 {name=l26 lab=XN}
C {lab_pin.sym} 220 -320 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 220 -290 0 0 {name=l28 lab=XP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MRP W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l29 lab=XN}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=XP}
C {lab_pin.sym} 20 -200 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MRN W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l33 lab=XP}
C {lab_pin.sym} 180 -200 0 0 {name=l34 lab=XN}
C {lab_pin.sym} 220 -200 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 -170 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MS1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l37 lab=DP}
C {lab_pin.sym} 380 -200 0 0 {name=l38 lab=CLKB}
C {lab_pin.sym} 420 -200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 -170 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 -200 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 -230 0 0 {name=l41 lab=DN}
C {lab_pin.sym} 520 -200 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 560 -200 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 560 -170 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=MS3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 0 {name=l45 lab=XN}
C {lab_pin.sym} 660 -200 0 0 {name=l46 lab=CLKB}
C {lab_pin.sym} 700 -200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 700 -170 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=MS4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -230 0 0 {name=l49 lab=XP}
C {lab_pin.sym} 800 -200 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 840 -200 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 840 -170 0 0 {name=l52 lab=VSS}
T {outputs reset low, so the SR latch is NOR type} 400 -280 0 0 0.2 0.2 {}
T {latch W=4 and 3: their mismatch adds about 2 mV} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 0 {name=MQ0A W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 980 -440 0 0 {name=l54 lab=XN}
C {lab_pin.sym} 1020 -440 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 -410 0 0 {name=l56 lab=LP}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MQ0B W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 0 {name=l57 lab=LP}
C {lab_pin.sym} 980 -320 0 0 {name=l58 lab=OUTN}
C {lab_pin.sym} 1020 -320 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1020 -290 0 0 {name=l60 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MQ0C W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 980 -200 0 0 {name=l62 lab=XN}
C {lab_pin.sym} 1020 -200 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -170 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -200 0 0 {name=MQ0D W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -230 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 1120 -200 0 0 {name=l66 lab=OUTN}
C {lab_pin.sym} 1160 -200 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1160 -170 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -440 0 0 {name=MQ1A W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 -440 0 0 {name=l70 lab=XP}
C {lab_pin.sym} 1420 -440 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1420 -410 0 0 {name=l72 lab=LN}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=MQ1B W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 0 {name=l73 lab=LN}
C {lab_pin.sym} 1380 -320 0 0 {name=l74 lab=OUTP}
C {lab_pin.sym} 1420 -320 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1420 -290 0 0 {name=l76 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MQ1C W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l77 lab=OUTN}
C {lab_pin.sym} 1380 -200 0 0 {name=l78 lab=XP}
C {lab_pin.sym} 1420 -200 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 -170 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -200 0 0 {name=MQ1D W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} 1520 -200 0 0 {name=l82 lab=OUTP}
C {lab_pin.sym} 1560 -200 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1560 -170 0 0 {name=l84 lab=VSS}
T {holds the decision through reset, each output drives one buf_2} 1000 -520 0 0 0.2 0.2 {}
