v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate match} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=OUT}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=IN}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=VCM}
C {iopin.sym} -600 -310 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
T {the mux's conducting branch, held on, and the junctions of its two open branches on OUT} 0 -440 0 0 0.2 0.2 {}
T {placed between TOP and the comparator's INP, so both gates see the same resistance and local capacitance when the tail kicks them} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MN1 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l_MN1d lab=IN}
C {lab_pin.sym} -20 -300 0 0 {name=l_MN1g lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l_MN1s lab=MID}
C {lab_pin.sym} 20 -300 0 1 {name=l_MN1b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP1 W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l_MP1d lab=MID}
C {lab_pin.sym} -20 -180 0 0 {name=l_MP1g lab=VSS}
C {lab_pin.sym} 20 -210 0 1 {name=l_MP1s lab=IN}
C {lab_pin.sym} 20 -180 0 1 {name=l_MP1b lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -300 0 0 {name=MN2 W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l_MN2d lab=OUT}
C {lab_pin.sym} 180 -300 0 0 {name=l_MN2g lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l_MN2s lab=MID}
C {lab_pin.sym} 220 -300 0 1 {name=l_MN2b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -180 0 0 {name=MP2 W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l_MP2d lab=MID}
C {lab_pin.sym} 180 -180 0 0 {name=l_MP2g lab=VSS}
C {lab_pin.sym} 220 -210 0 1 {name=l_MP2s lab=OUT}
C {lab_pin.sym} 220 -180 0 1 {name=l_MP2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l_MN3d lab=MID}
C {lab_pin.sym} 380 -300 0 0 {name=l_MN3g lab=VSS}
C {lab_pin.sym} 420 -270 0 1 {name=l_MN3s lab=VCM}
C {lab_pin.sym} 420 -300 0 1 {name=l_MN3b lab=VSS}
T {open branches: OUT-side gates off, middles at VCM} 0 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MNU W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l_MNUd lab=OUT}
C {lab_pin.sym} -20 100 0 0 {name=l_MNUg lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l_MNUs lab=MIDU}
C {lab_pin.sym} 20 100 0 1 {name=l_MNUb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPU W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l_MPUd lab=MIDU}
C {lab_pin.sym} -20 220 0 0 {name=l_MPUg lab=VDD}
C {lab_pin.sym} 20 190 0 1 {name=l_MPUs lab=OUT}
C {lab_pin.sym} 20 220 0 1 {name=l_MPUb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNU3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l_MNU3d lab=MIDU}
C {lab_pin.sym} 180 100 0 0 {name=l_MNU3g lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l_MNU3s lab=VCM}
C {lab_pin.sym} 220 100 0 1 {name=l_MNU3b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MND W=4.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l_MNDd lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l_MNDg lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l_MNDs lab=MIDD}
C {lab_pin.sym} 420 100 0 1 {name=l_MNDb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 220 0 0 {name=MPD W=2.0 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l_MPDd lab=MIDD}
C {lab_pin.sym} 380 220 0 0 {name=l_MPDg lab=VDD}
C {lab_pin.sym} 420 190 0 1 {name=l_MPDs lab=OUT}
C {lab_pin.sym} 420 220 0 1 {name=l_MPDb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MND3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l_MND3d lab=MIDD}
C {lab_pin.sym} 580 100 0 0 {name=l_MND3g lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l_MND3s lab=VCM}
C {lab_pin.sym} 620 100 0 1 {name=l_MND3b lab=VSS}
