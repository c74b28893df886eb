v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mid-scale divider and reference decoupling} 0 -520 0 0 0.4 0.4 {}
T {two 5 kohm, W=4 for matching near 1 mV of VCM} 40 -240 0 0 0.2 0.2 {}
T {160 um: about 5 ohm at tt, so VCM sits 0.3 mV above VREF1/2} 40 20 0 0 0.2 0.2 {}
T {VREF1 10 pF} 300 -360 0 0 0.2 0.2 {}
T {VREF2 5 pF} 300 -210 0 0 0.2 0.2 {}
T {VCM 2 pF} 300 -60 0 0 0.2 0.2 {}
C {iopin.sym} -600 -460 0 0 {name=p1 lab=VREF1}
C {iopin.sym} -600 -430 0 0 {name=p2 lab=VREF2}
C {ipin.sym} -600 -400 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -370 0 0 {name=p4 lab=VCM}
C {iopin.sym} -600 -340 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=4 L=61.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=VREF1}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=VCM}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -150 0 0 {name=R2 W=4 L=61.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -180 0 0 {name=l4 lab=VCM}
C {lab_pin.sym} 0 -120 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=MEN W=160.0 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} -40 0 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 0 0 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l11 lab=VREF1}
C {lab_pin.sym} 300 -270 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -300 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -330 0 0 {name=l13 lab=VREF1}
C {lab_pin.sym} 380 -270 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -300 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -330 0 0 {name=l15 lab=VREF1}
C {lab_pin.sym} 460 -270 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -300 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 0 {name=l17 lab=VREF1}
C {lab_pin.sym} 540 -270 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -300 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l19 lab=VREF1}
C {lab_pin.sym} 620 -270 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 0 {name=l21 lab=VREF1}
C {lab_pin.sym} 700 -270 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -300 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l23 lab=VREF1}
C {lab_pin.sym} 780 -270 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 -300 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=l25 lab=VREF1}
C {lab_pin.sym} 860 -270 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=C9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l27 lab=VREF2}
C {lab_pin.sym} 300 -120 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -150 0 0 {name=C10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l29 lab=VREF2}
C {lab_pin.sym} 380 -120 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -150 0 0 {name=C11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -180 0 0 {name=l31 lab=VREF2}
C {lab_pin.sym} 460 -120 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -150 0 0 {name=C12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l33 lab=VREF2}
C {lab_pin.sym} 540 -120 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C13 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l35 lab=VCM}
C {lab_pin.sym} 300 30 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=C14 model=cap_mim_m3_1 W=25 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l37 lab=VCM}
C {lab_pin.sym} 380 30 0 0 {name=l38 lab=VSS}
C {capa.sym} 500 0 0 0 {name=Cw_vcm m=1 value=10f device="wire load"}
C {lab_pin.sym} 500 -30 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 500 30 0 0 {name=l40 lab=VSS}
