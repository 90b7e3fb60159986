v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator passives} -600 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=INT_EN_N}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INT_EN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {W/L 1/0.35: gate drive only} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=INT_EN_N}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=INT_EN}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {W/L 0.5/0.15: gate drive only} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=CLK_SWITCHED}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=INT_EN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {W/L 2/0.15: 0.3 kohm, 0.03% of R} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=CLK_SWITCHED}
C {lab_pin.sym} 920 -30 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=INT_EN_N}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDDA}
T {W/L 8/0.35: long channel, no leakage into SUM in power-down} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=149.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=CLK_SWITCHED}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=R1}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=VSS}
T {W/L 0.35/149.0: 1/6 of 900 kohm, 0.2 V peak at 125 kHz} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R2 W=0.35 L=149.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l20 lab=R1}
C {lab_pin.sym} 1500 30 0 0 {name=l21 lab=R2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=VSS}
T {W/L 0.35/149.0: 1/6 of 900 kohm, 0.2 V peak at 125 kHz} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R3 W=0.35 L=149.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l23 lab=R2}
C {lab_pin.sym} 1800 30 0 0 {name=l24 lab=R3}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=VSS}
T {W/L 0.35/149.0: 1/6 of 900 kohm, 0.2 V peak at 125 kHz} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R4 W=0.35 L=149.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l26 lab=R3}
C {lab_pin.sym} 2100 30 0 0 {name=l27 lab=R4}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=VSS}
T {W/L 0.35/149.0: 1/6 of 900 kohm, 0.2 V peak at 125 kHz} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R5 W=0.35 L=149.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l29 lab=R4}
C {lab_pin.sym} 0 290 0 0 {name=l30 lab=R5}
C {lab_pin.sym} -20 260 0 0 {name=l31 lab=VSS}
T {W/L 0.35/149.0: 1/6 of 900 kohm, 0.2 V peak at 125 kHz} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R6 W=0.35 L=149.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 230 0 0 {name=l32 lab=R5}
C {lab_pin.sym} 300 290 0 0 {name=l33 lab=SUM}
C {lab_pin.sym} 280 260 0 0 {name=l34 lab=VSS}
T {W/L 0.35/149.0: 1/6 of 900 kohm, 0.2 V peak at 125 kHz} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=8 spiceprefix=X}
C {lab_pin.sym} 600 230 0 0 {name=l35 lab=SUM}
C {lab_pin.sym} 600 290 0 0 {name=l36 lab=OUT}
T {8 x 1.25 pF = 10 pF, top plate on SUM} 640 300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=CLK}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=SUM}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=INT_EN}
T {wire loads, estimated} -200 610 0 0 0.2 0.2 {}
C {capa.sym} 0 690 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 660 0 0 {name=l37 lab=INT_EN_N}
C {lab_pin.sym} 0 720 0 0 {name=l38 lab=VSS}
C {capa.sym} 150 690 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 150 660 0 0 {name=l39 lab=CLK_SWITCHED}
C {lab_pin.sym} 150 720 0 0 {name=l40 lab=VSS}
C {capa.sym} 300 690 0 0 {name=CW3 value=10f}
C {lab_pin.sym} 300 660 0 0 {name=l41 lab=SUM}
C {lab_pin.sym} 300 720 0 0 {name=l42 lab=VSS}
