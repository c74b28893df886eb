v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold node} -600 -520 0 0 0.4 0.4 {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=H}
C {ipin.sym} -600 -370 0 0 {name=p1 lab=RST}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=VCM}
C {iopin.sym} -600 -310 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=VSS}
T {30 units of 47.0 fF in the auxiliary array's groups and one of 25 fF; with the extracted routes H comes to about 1.6 pF, as the auxiliary node} 0 -440 0 0 0.2 0.2 {}
T {each group's bottom plate reaches VSS through a copy of its auxiliary driver pair, so the node meets the tail's kick with the same impedance} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C0 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l_C0t lab=H}
C {lab_pin.sym} 0 -270 0 0 {name=l_C0b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -300 0 0 {name=C1 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 -330 0 0 {name=l_C1t lab=H}
C {lab_pin.sym} 60 -270 0 0 {name=l_C1b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -300 0 0 {name=C2 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 0 {name=l_C2t lab=H}
C {lab_pin.sym} 120 -270 0 0 {name=l_C2b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 -300 0 0 {name=C3 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 0 {name=l_C3t lab=H}
C {lab_pin.sym} 180 -270 0 0 {name=l_C3b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -300 0 0 {name=C4 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 0 {name=l_C4t lab=H}
C {lab_pin.sym} 240 -270 0 0 {name=l_C4b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C5 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -330 0 0 {name=l_C5t lab=H}
C {lab_pin.sym} 300 -270 0 0 {name=l_C5b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -300 0 0 {name=C6 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=l_C6t lab=H}
C {lab_pin.sym} 360 -270 0 0 {name=l_C6b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=C7 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l_C7t lab=H}
C {lab_pin.sym} 420 -270 0 0 {name=l_C7b lab=PU3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -300 0 0 {name=C8 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -330 0 0 {name=l_C8t lab=H}
C {lab_pin.sym} 480 -270 0 0 {name=l_C8b lab=PU2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -300 0 0 {name=C9 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 540 -330 0 0 {name=l_C9t lab=H}
C {lab_pin.sym} 540 -270 0 0 {name=l_C9b lab=PU2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -300 0 0 {name=C10 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l_C10t lab=H}
C {lab_pin.sym} 600 -270 0 0 {name=l_C10b lab=PU2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -300 0 0 {name=C11 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 -330 0 0 {name=l_C11t lab=H}
C {lab_pin.sym} 660 -270 0 0 {name=l_C11b lab=PU2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -300 0 0 {name=C12 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l_C12t lab=H}
C {lab_pin.sym} 720 -270 0 0 {name=l_C12b lab=PU1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -300 0 0 {name=C13 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l_C13t lab=H}
C {lab_pin.sym} 780 -270 0 0 {name=l_C13b lab=PU1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -300 0 0 {name=C14 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -330 0 0 {name=l_C14t lab=H}
C {lab_pin.sym} 840 -270 0 0 {name=l_C14b lab=PU0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C15 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l_C15t lab=H}
C {lab_pin.sym} 900 -270 0 0 {name=l_C15b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -300 0 0 {name=C16 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -330 0 0 {name=l_C16t lab=H}
C {lab_pin.sym} 960 -270 0 0 {name=l_C16b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -300 0 0 {name=C17 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l_C17t lab=H}
C {lab_pin.sym} 1020 -270 0 0 {name=l_C17b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 -300 0 0 {name=C18 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l_C18t lab=H}
C {lab_pin.sym} 1080 -270 0 0 {name=l_C18b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -300 0 0 {name=C19 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -330 0 0 {name=l_C19t lab=H}
C {lab_pin.sym} 1140 -270 0 0 {name=l_C19b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=C20 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l_C20t lab=H}
C {lab_pin.sym} 1200 -270 0 0 {name=l_C20b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -300 0 0 {name=C21 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l_C21t lab=H}
C {lab_pin.sym} 1260 -270 0 0 {name=l_C21b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -300 0 0 {name=C22 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l_C22t lab=H}
C {lab_pin.sym} 1320 -270 0 0 {name=l_C22b lab=PD3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -300 0 0 {name=C23 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 0 {name=l_C23t lab=H}
C {lab_pin.sym} 1380 -270 0 0 {name=l_C23b lab=PD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -300 0 0 {name=C24 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -330 0 0 {name=l_C24t lab=H}
C {lab_pin.sym} 1440 -270 0 0 {name=l_C24b lab=PD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=C25 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l_C25t lab=H}
C {lab_pin.sym} 1500 -270 0 0 {name=l_C25b lab=PD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -300 0 0 {name=C26 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 -330 0 0 {name=l_C26t lab=H}
C {lab_pin.sym} 1560 -270 0 0 {name=l_C26b lab=PD2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -300 0 0 {name=C27 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l_C27t lab=H}
C {lab_pin.sym} 1620 -270 0 0 {name=l_C27b lab=PD1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -300 0 0 {name=C28 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 -330 0 0 {name=l_C28t lab=H}
C {lab_pin.sym} 1680 -270 0 0 {name=l_C28b lab=PD1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -300 0 0 {name=C29 model=cap_mim_m3_1 W=4.70 L=4.70 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 -330 0 0 {name=l_C29t lab=H}
C {lab_pin.sym} 1740 -270 0 0 {name=l_C29b lab=PD0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -300 0 0 {name=C30 model=cap_mim_m3_1 W=3.386 L=3.386 MF=1 spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 0 {name=l_C30t lab=H}
C {lab_pin.sym} 1860 -270 0 0 {name=l_C30b lab=VSS}
T {reset switch, copy of the auxiliary array's} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MRST W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l_MRSTd lab=H}
C {lab_pin.sym} -20 -40 0 0 {name=l_MRSTg lab=RST}
C {lab_pin.sym} 20 -10 0 1 {name=l_MRSTs lab=VCM}
C {lab_pin.sym} 20 -40 0 1 {name=l_MRSTb lab=VSS}
T {driver copies: on leg to VSS, off leg beside it, widths as in the auxiliary array} 200 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MONPU3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l_MONPU3d lab=PU3}
C {lab_pin.sym} 180 500 0 0 {name=l_MONPU3g lab=VDD}
C {lab_pin.sym} 220 530 0 1 {name=l_MONPU3s lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l_MONPU3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MOFFPU3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l_MOFFPU3d lab=PU3}
C {lab_pin.sym} 180 600 0 0 {name=l_MOFFPU3g lab=VSS}
C {lab_pin.sym} 220 630 0 1 {name=l_MOFFPU3s lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l_MOFFPU3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 500 0 0 {name=MONPU2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 470 0 1 {name=l_MONPU2d lab=PU2}
C {lab_pin.sym} 300 500 0 0 {name=l_MONPU2g lab=VDD}
C {lab_pin.sym} 340 530 0 1 {name=l_MONPU2s lab=VSS}
C {lab_pin.sym} 340 500 0 1 {name=l_MONPU2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=MOFFPU2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l_MOFFPU2d lab=PU2}
C {lab_pin.sym} 300 600 0 0 {name=l_MOFFPU2g lab=VSS}
C {lab_pin.sym} 340 630 0 1 {name=l_MOFFPU2s lab=VSS}
C {lab_pin.sym} 340 600 0 1 {name=l_MOFFPU2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 500 0 0 {name=MONPU1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 470 0 1 {name=l_MONPU1d lab=PU1}
C {lab_pin.sym} 420 500 0 0 {name=l_MONPU1g lab=VDD}
C {lab_pin.sym} 460 530 0 1 {name=l_MONPU1s lab=VSS}
C {lab_pin.sym} 460 500 0 1 {name=l_MONPU1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 440 600 0 0 {name=MOFFPU1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l_MOFFPU1d lab=PU1}
C {lab_pin.sym} 420 600 0 0 {name=l_MOFFPU1g lab=VSS}
C {lab_pin.sym} 460 630 0 1 {name=l_MOFFPU1s lab=VSS}
C {lab_pin.sym} 460 600 0 1 {name=l_MOFFPU1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 500 0 0 {name=MONPU0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 470 0 1 {name=l_MONPU0d lab=PU0}
C {lab_pin.sym} 540 500 0 0 {name=l_MONPU0g lab=VDD}
C {lab_pin.sym} 580 530 0 1 {name=l_MONPU0s lab=VSS}
C {lab_pin.sym} 580 500 0 1 {name=l_MONPU0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 600 0 0 {name=MOFFPU0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 570 0 1 {name=l_MOFFPU0d lab=PU0}
C {lab_pin.sym} 540 600 0 0 {name=l_MOFFPU0g lab=VSS}
C {lab_pin.sym} 580 630 0 1 {name=l_MOFFPU0s lab=VSS}
C {lab_pin.sym} 580 600 0 1 {name=l_MOFFPU0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=MONPD3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l_MONPD3d lab=PD3}
C {lab_pin.sym} 660 500 0 0 {name=l_MONPD3g lab=VDD}
C {lab_pin.sym} 700 530 0 1 {name=l_MONPD3s lab=VSS}
C {lab_pin.sym} 700 500 0 1 {name=l_MONPD3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 600 0 0 {name=MOFFPD3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l_MOFFPD3d lab=PD3}
C {lab_pin.sym} 660 600 0 0 {name=l_MOFFPD3g lab=VSS}
C {lab_pin.sym} 700 630 0 1 {name=l_MOFFPD3s lab=VSS}
C {lab_pin.sym} 700 600 0 1 {name=l_MOFFPD3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MONPD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l_MONPD2d lab=PD2}
C {lab_pin.sym} 780 500 0 0 {name=l_MONPD2g lab=VDD}
C {lab_pin.sym} 820 530 0 1 {name=l_MONPD2s lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l_MONPD2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MOFFPD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l_MOFFPD2d lab=PD2}
C {lab_pin.sym} 780 600 0 0 {name=l_MOFFPD2g lab=VSS}
C {lab_pin.sym} 820 630 0 1 {name=l_MOFFPD2s lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l_MOFFPD2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 500 0 0 {name=MONPD1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 470 0 1 {name=l_MONPD1d lab=PD1}
C {lab_pin.sym} 900 500 0 0 {name=l_MONPD1g lab=VDD}
C {lab_pin.sym} 940 530 0 1 {name=l_MONPD1s lab=VSS}
C {lab_pin.sym} 940 500 0 1 {name=l_MONPD1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=MOFFPD1 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l_MOFFPD1d lab=PD1}
C {lab_pin.sym} 900 600 0 0 {name=l_MOFFPD1g lab=VSS}
C {lab_pin.sym} 940 630 0 1 {name=l_MOFFPD1s lab=VSS}
C {lab_pin.sym} 940 600 0 1 {name=l_MOFFPD1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 500 0 0 {name=MONPD0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 470 0 1 {name=l_MONPD0d lab=PD0}
C {lab_pin.sym} 1020 500 0 0 {name=l_MONPD0g lab=VDD}
C {lab_pin.sym} 1060 530 0 1 {name=l_MONPD0s lab=VSS}
C {lab_pin.sym} 1060 500 0 1 {name=l_MONPD0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MOFFPD0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l_MOFFPD0d lab=PD0}
C {lab_pin.sym} 1020 600 0 0 {name=l_MOFFPD0g lab=VSS}
C {lab_pin.sym} 1060 630 0 1 {name=l_MOFFPD0s lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l_MOFFPD0b lab=VSS}
