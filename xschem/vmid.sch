v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mid-rail divider and charger} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=VGATE}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=UPPER1}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
T {W/L 0.35/500: upper half, at least 5.5 Mohm in all at ff} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R2 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 0 {name=l4 lab=UPPER1}
C {lab_pin.sym} 0 -130 0 0 {name=l5 lab=UPPER2}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=VSS}
T {as R1} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -20 0 0 {name=R3 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -50 0 0 {name=l7 lab=UPPER2}
C {lab_pin.sym} 0 10 0 0 {name=l8 lab=UPPER3}
C {lab_pin.sym} -20 -20 0 0 {name=l9 lab=VSS}
T {as R1} 60 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R4 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l10 lab=UPPER3}
C {lab_pin.sym} 0 150 0 0 {name=l11 lab=UPPER4}
C {lab_pin.sym} -20 120 0 0 {name=l12 lab=VSS}
T {as R1} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R5 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 lab=UPPER4}
C {lab_pin.sym} 0 290 0 0 {name=l14 lab=UPPER5}
C {lab_pin.sym} -20 260 0 0 {name=l15 lab=VSS}
T {as R1} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R6 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l16 lab=UPPER5}
C {lab_pin.sym} 0 430 0 0 {name=l17 lab=UPPER6}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=VSS}
T {as R1} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 540 0 0 {name=R7 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 510 0 0 {name=l19 lab=UPPER6}
C {lab_pin.sym} 0 570 0 0 {name=l20 lab=VMID}
C {lab_pin.sym} -20 540 0 0 {name=l21 lab=VSS}
T {as R1} 60 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 680 0 0 {name=R8 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 650 0 0 {name=l22 lab=VMID}
C {lab_pin.sym} 0 710 0 0 {name=l23 lab=LOWER1}
C {lab_pin.sym} -20 680 0 0 {name=l24 lab=VSS}
T {W/L 0.35/500: lower half, at least 5.5 Mohm in all at ff} 60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R9 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -330 0 0 {name=l25 lab=LOWER1}
C {lab_pin.sym} 300 -270 0 0 {name=l26 lab=LOWER2}
C {lab_pin.sym} 280 -300 0 0 {name=l27 lab=VSS}
T {as R8} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -160 0 0 {name=R10 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -190 0 0 {name=l28 lab=LOWER2}
C {lab_pin.sym} 300 -130 0 0 {name=l29 lab=LOWER3}
C {lab_pin.sym} 280 -160 0 0 {name=l30 lab=VSS}
T {as R8} 360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -20 0 0 {name=R11 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -50 0 0 {name=l31 lab=LOWER3}
C {lab_pin.sym} 300 10 0 0 {name=l32 lab=LOWER4}
C {lab_pin.sym} 280 -20 0 0 {name=l33 lab=VSS}
T {as R8} 360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 120 0 0 {name=R12 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 90 0 0 {name=l34 lab=LOWER4}
C {lab_pin.sym} 300 150 0 0 {name=l35 lab=LOWER5}
C {lab_pin.sym} 280 120 0 0 {name=l36 lab=VSS}
T {as R8} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R13 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 230 0 0 {name=l37 lab=LOWER5}
C {lab_pin.sym} 300 290 0 0 {name=l38 lab=LOWER6}
C {lab_pin.sym} 280 260 0 0 {name=l39 lab=VSS}
T {as R8} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R14 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 370 0 0 {name=l40 lab=LOWER6}
C {lab_pin.sym} 300 430 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=VSS}
T {as R8} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 580 -300 0 0 {name=l44 lab=CHG}
C {lab_pin.sym} 620 -270 0 0 {name=l45 lab=CHG_B}
C {lab_pin.sym} 620 -300 0 0 {name=l46 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 660 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -160 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -190 0 0 {name=l47 lab=CHG_B}
C {lab_pin.sym} 580 -160 0 0 {name=l48 lab=CHG}
C {lab_pin.sym} 620 -130 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 620 -160 0 0 {name=l50 lab=VSS}
T {W/L 1/0.15: complement} 660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -20 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -50 0 0 {name=l51 lab=NODE_A}
C {lab_pin.sym} 580 -20 0 0 {name=l52 lab=CHG}
C {lab_pin.sym} 620 10 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 620 -20 0 0 {name=l54 lab=VSS}
T {W/L 4/0.5: wins over MP2 at 1.62 V} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 120 0 0 {name=MN3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 90 0 0 {name=l55 lab=NODE_B}
C {lab_pin.sym} 580 120 0 0 {name=l56 lab=CHG_B}
C {lab_pin.sym} 620 150 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l58 lab=VSS}
T {W/L 4/0.5: as MN2} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 260 0 0 {name=MP2 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 0 {name=l59 lab=VGATE}
C {lab_pin.sym} 580 260 0 0 {name=l60 lab=NODE_B}
C {lab_pin.sym} 620 290 0 0 {name=l61 lab=NODE_A}
C {lab_pin.sym} 620 260 0 0 {name=l62 lab=VGATE}
T {W/L 1/1: weak latch load} 660 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MP3 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 0 {name=l63 lab=VGATE}
C {lab_pin.sym} 580 400 0 0 {name=l64 lab=NODE_A}
C {lab_pin.sym} 620 430 0 0 {name=l65 lab=NODE_B}
C {lab_pin.sym} 620 400 0 0 {name=l66 lab=VGATE}
T {W/L 1/1: as MP2} 660 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -300 0 0 {name=MP4 W=40 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -330 0 0 {name=l67 lab=VGATE}
C {lab_pin.sym} 880 -300 0 0 {name=l68 lab=NODE_A}
C {lab_pin.sym} 920 -270 0 0 {name=l69 lab=CHARGE_TOP}
C {lab_pin.sym} 920 -300 0 0 {name=l70 lab=VGATE}
T {W/L 40/0.5: switch, Ron under 1% of the string} 960 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -160 0 0 {name=R15 W=1.41 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -190 0 0 {name=l71 lab=CHARGE_TOP}
C {lab_pin.sym} 900 -130 0 0 {name=l72 lab=VMID}
C {lab_pin.sym} 880 -160 0 0 {name=l73 lab=VSS}
T {W/L 1.41/70: charger upper, 36 ms to 2% into 1 uF at ss} 960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -20 0 0 {name=R16 W=1.41 L=70 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -50 0 0 {name=l74 lab=VMID}
C {lab_pin.sym} 900 10 0 0 {name=l75 lab=CHARGE_BOTTOM}
C {lab_pin.sym} 880 -20 0 0 {name=l76 lab=VSS}
T {W/L 1.41/70: charger lower, matched} 960 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 120 0 0 {name=MN4 W=20 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 90 0 0 {name=l77 lab=CHARGE_BOTTOM}
C {lab_pin.sym} 880 120 0 0 {name=l78 lab=NODE_B}
C {lab_pin.sym} 920 150 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 120 0 0 {name=l80 lab=VSS}
T {W/L 20/0.5: switch, matches MP4 resistance} 960 80 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VGATE}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p4 lab=VMID}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=CHG}
T {wire loads, estimated} -200 1030 0 0 0.2 0.2 {}
C {capa.sym} 0 1110 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 1080 0 0 {name=l81 lab=CHG_B}
C {lab_pin.sym} 0 1140 0 0 {name=l82 lab=VSS}
C {capa.sym} 150 1110 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 150 1080 0 0 {name=l83 lab=NODE_A}
C {lab_pin.sym} 150 1140 0 0 {name=l84 lab=VSS}
C {capa.sym} 300 1110 0 0 {name=CW3 value=2f}
C {lab_pin.sym} 300 1080 0 0 {name=l85 lab=NODE_B}
C {lab_pin.sym} 300 1140 0 0 {name=l86 lab=VSS}
C {capa.sym} 450 1110 0 0 {name=CW4 value=5f}
C {lab_pin.sym} 450 1080 0 0 {name=l87 lab=CHARGE_TOP}
C {lab_pin.sym} 450 1140 0 0 {name=l88 lab=VSS}
C {capa.sym} 600 1110 0 0 {name=CW5 value=5f}
C {lab_pin.sym} 600 1080 0 0 {name=l89 lab=CHARGE_BOTTOM}
C {lab_pin.sym} 600 1140 0 0 {name=l90 lab=VSS}
