v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch-node capacitive divider} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CNT1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=DIVN}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=SWN}
T {MIM 15 x 15 unit: top, ratio 2/7 keeps DIVN inside the rails for 2.5 V swings} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -120 0 0 {name=CNT2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -150 0 0 {name=l3 lab=DIVN}
C {lab_pin.sym} 0 -90 0 0 {name=l4 lab=SWN}
T {MIM 15 x 15 unit: top, ratio 2/7 keeps DIVN inside the rails for 2.5 V swings} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=CNB1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=DIVN}
C {lab_pin.sym} 0 90 0 0 {name=l6 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CNB2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l7 lab=DIVN}
C {lab_pin.sym} 0 270 0 0 {name=l8 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 60 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=CNB3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l9 lab=DIVN}
C {lab_pin.sym} 0 450 0 0 {name=l10 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CNB4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l11 lab=DIVN}
C {lab_pin.sym} 0 630 0 0 {name=l12 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CNB5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l13 lab=DIVN}
C {lab_pin.sym} 0 810 0 0 {name=l14 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -300 0 0 {name=MNN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 -330 0 0 {name=l15 lab=DIVN}
C {lab_pin.sym} 360 -300 0 0 {name=l16 lab=RST}
C {lab_pin.sym} 400 -270 0 0 {name=l17 lab=VHALF}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=VSS}
T {W/L 1/0.15: reset switch, charge matched on both sides} 440 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -120 0 0 {name=MPN W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 -150 0 0 {name=l19 lab=VHALF}
C {lab_pin.sym} 360 -120 0 0 {name=l20 lab=RST_B}
C {lab_pin.sym} 400 -90 0 0 {name=l21 lab=DIVN}
C {lab_pin.sym} 400 -120 0 0 {name=l22 lab=VDDA}
T {W/L 2/0.35: completes the gate at 1.62 V, L 0.35 for ff leakage} 440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -300 0 0 {name=CPT1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -330 0 0 {name=l23 lab=DIVP}
C {lab_pin.sym} 760 -270 0 0 {name=l24 lab=SWP}
T {MIM 15 x 15 unit: top, ratio 2/7 keeps DIVP inside the rails for 2.5 V swings} 820 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -120 0 0 {name=CPT2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -150 0 0 {name=l25 lab=DIVP}
C {lab_pin.sym} 760 -90 0 0 {name=l26 lab=SWP}
T {MIM 15 x 15 unit: top, ratio 2/7 keeps DIVP inside the rails for 2.5 V swings} 820 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 60 0 0 {name=CPB1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 30 0 0 {name=l27 lab=DIVP}
C {lab_pin.sym} 760 90 0 0 {name=l28 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 820 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 240 0 0 {name=CPB2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 210 0 0 {name=l29 lab=DIVP}
C {lab_pin.sym} 760 270 0 0 {name=l30 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 820 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 420 0 0 {name=CPB3 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 390 0 0 {name=l31 lab=DIVP}
C {lab_pin.sym} 760 450 0 0 {name=l32 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 820 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 600 0 0 {name=CPB4 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 570 0 0 {name=l33 lab=DIVP}
C {lab_pin.sym} 760 630 0 0 {name=l34 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 820 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 780 0 0 {name=CPB5 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 750 0 0 {name=l35 lab=DIVP}
C {lab_pin.sym} 760 810 0 0 {name=l36 lab=VSS}
T {MIM 15 x 15 unit: bottom, matched to the top units} 820 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -300 0 0 {name=MNP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -330 0 0 {name=l37 lab=DIVP}
C {lab_pin.sym} 1120 -300 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 1160 -270 0 0 {name=l39 lab=VHALF}
C {lab_pin.sym} 1160 -300 0 0 {name=l40 lab=VSS}
T {W/L 1/0.15: reset switch, charge matched on both sides} 1200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -120 0 0 {name=MPP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1160 -150 0 0 {name=l41 lab=VHALF}
C {lab_pin.sym} 1120 -120 0 0 {name=l42 lab=RST_B}
C {lab_pin.sym} 1160 -90 0 0 {name=l43 lab=DIVP}
C {lab_pin.sym} 1160 -120 0 0 {name=l44 lab=VDDA}
T {W/L 2/0.35: completes the gate at 1.62 V, L 0.35 for ff leakage} 1200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -300 0 0 {name=MP1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 -330 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 1500 -300 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 1540 -270 0 0 {name=l47 lab=RST_B}
C {lab_pin.sym} 1540 -300 0 0 {name=l48 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 1580 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -120 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 -150 0 0 {name=l49 lab=RST_B}
C {lab_pin.sym} 1500 -120 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 1540 -90 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1540 -120 0 0 {name=l52 lab=VSS}
T {W/L 1/0.15: drives two reset gates} 1580 -160 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=SWN}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=SWP}
C {opin.sym} -400 -380 0 0 {name=p5 lab=DIVN}
C {opin.sym} -400 -360 0 0 {name=p6 lab=DIVP}
C {ipin.sym} -400 -340 0 0 {name=p7 lab=VHALF}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=RST}
