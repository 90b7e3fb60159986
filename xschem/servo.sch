v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Triangle mean servo} -600 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=EN_N}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {W/L 1/0.35: logic inverter} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=EN_N}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {W/L 0.5/0.15: logic inverter} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=INT_EN_N}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=INT_EN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
T {W/L 1/0.35: logic inverter} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=INT_EN_N}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=INT_EN}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {W/L 0.5/0.15: logic inverter} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=VDDA_SWITCHED}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=EN_N}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDDA}
T {W/L 4/0.35: header of the lvt pfets, no leakage in power-down} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=ISRC}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=ISRC}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {W/L 10/1: 5 uA bias diode} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 W=1.6 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=TAIL_BIAS}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=ISRC}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {W/L 1.6/1: 0.8 uA for the tails} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M8 W=5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=TAIL_BIAS}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 lab=VDDA_SWITCHED}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=TAIL_BIAS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDDA}
T {W/L 5/2: tail diode} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=ISRC}
C {lab_pin.sym} 20 290 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=EN_N}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
T {W/L 1/0.15: bias line low in power-down} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=VTRI_SWITCHED}
C {lab_pin.sym} 320 290 0 0 {name=l38 lab=VTRI}
C {lab_pin.sym} 280 260 0 0 {name=l39 lab=INT_EN}
C {lab_pin.sym} 320 260 0 0 {name=l40 lab=VSS}
T {W/L 1/0.15: input switch} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M11 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=VTRI_SWITCHED}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=VTRI}
C {lab_pin.sym} 580 260 0 0 {name=l43 lab=INT_EN_N}
C {lab_pin.sym} 620 260 0 0 {name=l44 lab=VDDA}
T {W/L 1/0.35: input switch} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 260 0 0 {name=R1 W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 230 0 0 {name=l45 lab=VTRI_SWITCHED}
C {lab_pin.sym} 900 290 0 0 {name=l46 lab=FILTER_1}
C {lab_pin.sym} 880 260 0 0 {name=l47 lab=VSS}
T {W/L 0.35/175: 1/6 of 1.05 Mohm, 30 kHz ripple pole with C1} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=R2 W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 230 0 0 {name=l48 lab=FILTER_1}
C {lab_pin.sym} 1200 290 0 0 {name=l49 lab=FILTER_2}
C {lab_pin.sym} 1180 260 0 0 {name=l50 lab=VSS}
T {W/L 0.35/175: 1/6 of 1.05 Mohm, 30 kHz ripple pole with C1} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 260 0 0 {name=R3 W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 230 0 0 {name=l51 lab=FILTER_2}
C {lab_pin.sym} 1500 290 0 0 {name=l52 lab=FILTER_3}
C {lab_pin.sym} 1480 260 0 0 {name=l53 lab=VSS}
T {W/L 0.35/175: 1/6 of 1.05 Mohm, 30 kHz ripple pole with C1} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 260 0 0 {name=R4 W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 230 0 0 {name=l54 lab=FILTER_3}
C {lab_pin.sym} 1800 290 0 0 {name=l55 lab=FILTER_4}
C {lab_pin.sym} 1780 260 0 0 {name=l56 lab=VSS}
T {W/L 0.35/175: 1/6 of 1.05 Mohm, 30 kHz ripple pole with C1} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 260 0 0 {name=R5 W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 230 0 0 {name=l57 lab=FILTER_4}
C {lab_pin.sym} 2100 290 0 0 {name=l58 lab=FILTER_5}
C {lab_pin.sym} 2080 260 0 0 {name=l59 lab=VSS}
T {W/L 0.35/175: 1/6 of 1.05 Mohm, 30 kHz ripple pole with C1} 2140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R6 W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l60 lab=FILTER_5}
C {lab_pin.sym} 0 550 0 0 {name=l61 lab=FILTER}
C {lab_pin.sym} -20 520 0 0 {name=l62 lab=VSS}
T {W/L 0.35/175: 1/6 of 1.05 Mohm, 30 kHz ripple pole with C1} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=4 spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l63 lab=FILTER}
C {lab_pin.sym} 300 550 0 0 {name=l64 lab=VSS}
T {4 x 1.25 pF, ripple filter} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=M12 W=5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 550 0 0 {name=l65 lab=SOURCE_A}
C {lab_pin.sym} 620 490 0 0 {name=l66 lab=VDDA_SWITCHED}
C {lab_pin.sym} 580 520 0 0 {name=l67 lab=TAIL_BIAS}
C {lab_pin.sym} 620 520 0 0 {name=l68 lab=VDDA}
T {W/L 5/2: tail, copy of M8} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=M13 W=5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 550 0 0 {name=l69 lab=SOURCE_B}
C {lab_pin.sym} 920 490 0 0 {name=l70 lab=VDDA_SWITCHED}
C {lab_pin.sym} 880 520 0 0 {name=l71 lab=TAIL_BIAS}
C {lab_pin.sym} 920 520 0 0 {name=l72 lab=VDDA}
T {W/L 5/2: tail, copy of M8} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=M14 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 550 0 0 {name=l73 lab=DRAIN_A}
C {lab_pin.sym} 1220 490 0 0 {name=l74 lab=SOURCE_A}
C {lab_pin.sym} 1180 520 0 0 {name=l75 lab=FILTER}
C {lab_pin.sym} 1220 520 0 0 {name=l76 lab=VDDA}
T {W/L 10/2: lvt pair, inputs near 0.36 V} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 520 0 0 {name=M15 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 550 0 0 {name=l77 lab=DRAIN_B}
C {lab_pin.sym} 1520 490 0 0 {name=l78 lab=SOURCE_B}
C {lab_pin.sym} 1480 520 0 0 {name=l79 lab=VREFM}
C {lab_pin.sym} 1520 520 0 0 {name=l80 lab=VDDA}
T {W/L 10/2: matched to M14} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R7 W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 490 0 0 {name=l81 lab=SOURCE_A}
C {lab_pin.sym} 1800 550 0 0 {name=l82 lab=DEGENERATION_1}
C {lab_pin.sym} 1780 520 0 0 {name=l83 lab=VSS}
T {W/L 0.35/175: half of the 350 kohm degeneration, 0.35 V linear range} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R8 W=0.35 L=175 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 490 0 0 {name=l84 lab=DEGENERATION_1}
C {lab_pin.sym} 2100 550 0 0 {name=l85 lab=SOURCE_B}
C {lab_pin.sym} 2080 520 0 0 {name=l86 lab=VSS}
T {W/L 0.35/175: half of the 350 kohm degeneration, 0.35 V linear range} 2140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M16 W=20 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 0 {name=l87 lab=DRAIN_A}
C {lab_pin.sym} 20 810 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} -20 780 0 0 {name=l89 lab=DRAIN_A}
C {lab_pin.sym} 20 780 0 0 {name=l90 lab=VSS}
T {W/L 20/8: load diode} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=M17 W=20 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 750 0 0 {name=l91 lab=DRAIN_B}
C {lab_pin.sym} 320 810 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 280 780 0 0 {name=l93 lab=DRAIN_B}
C {lab_pin.sym} 320 780 0 0 {name=l94 lab=VSS}
T {W/L 20/8: load diode} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=M18 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 750 0 0 {name=l95 lab=MIRROR_A}
C {lab_pin.sym} 620 810 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 580 780 0 0 {name=l97 lab=DRAIN_A}
C {lab_pin.sym} 620 780 0 0 {name=l98 lab=VSS}
T {W/L 2/8: 1/10 of M16} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=M19 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 810 0 0 {name=l99 lab=MIRROR_A}
C {lab_pin.sym} 920 750 0 0 {name=l100 lab=VDDA_SWITCHED}
C {lab_pin.sym} 880 780 0 0 {name=l101 lab=MIRROR_A}
C {lab_pin.sym} 920 780 0 0 {name=l102 lab=VDDA}
T {W/L 2/8: diode, its drain sets the integrator node} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 780 0 0 {name=M20 W=2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 810 0 0 {name=l103 lab=HOLD_OUT}
C {lab_pin.sym} 1220 750 0 0 {name=l104 lab=VDDA_SWITCHED}
C {lab_pin.sym} 1180 780 0 0 {name=l105 lab=MIRROR_A}
C {lab_pin.sym} 1220 780 0 0 {name=l106 lab=VDDA}
T {W/L 2/8: integral source, same Vsd as M19} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=M21 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 750 0 0 {name=l107 lab=HOLD_OUT}
C {lab_pin.sym} 1520 810 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1480 780 0 0 {name=l109 lab=DRAIN_B}
C {lab_pin.sym} 1520 780 0 0 {name=l110 lab=VSS}
T {W/L 2/8: integral sink, same Vds as M18} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=M22 W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 750 0 0 {name=l111 lab=MIRROR_B}
C {lab_pin.sym} 1820 810 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1780 780 0 0 {name=l113 lab=DRAIN_B}
C {lab_pin.sym} 1820 780 0 0 {name=l114 lab=VSS}
T {W/L 4/8: 2/10 of M17} 1840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 780 0 0 {name=M23 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 810 0 0 {name=l115 lab=MIRROR_B}
C {lab_pin.sym} 2120 750 0 0 {name=l116 lab=VDDA_SWITCHED}
C {lab_pin.sym} 2080 780 0 0 {name=l117 lab=MIRROR_B}
C {lab_pin.sym} 2120 780 0 0 {name=l118 lab=VDDA}
T {W/L 4/8: diode of the proportional source} 2140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=M24 W=4 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 0 {name=l119 lab=SERVO_OUT}
C {lab_pin.sym} 20 1010 0 0 {name=l120 lab=VDDA_SWITCHED}
C {lab_pin.sym} -20 1040 0 0 {name=l121 lab=MIRROR_B}
C {lab_pin.sym} 20 1040 0 0 {name=l122 lab=VDDA}
T {W/L 4/8: proportional source} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=M25 W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1010 0 0 {name=l123 lab=SERVO_OUT}
C {lab_pin.sym} 320 1070 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 280 1040 0 0 {name=l125 lab=DRAIN_A}
C {lab_pin.sym} 320 1040 0 0 {name=l126 lab=VSS}
T {W/L 4/8: proportional sink} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1010 0 0 {name=l127 lab=INTEGRATOR}
C {lab_pin.sym} 620 1070 0 0 {name=l128 lab=HOLD_OUT}
C {lab_pin.sym} 580 1040 0 0 {name=l129 lab=INT_EN}
C {lab_pin.sym} 620 1040 0 0 {name=l130 lab=VSS}
T {W/L 1/0.15: hold switch} 640 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=M27 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1070 0 0 {name=l131 lab=INTEGRATOR}
C {lab_pin.sym} 920 1010 0 0 {name=l132 lab=HOLD_OUT}
C {lab_pin.sym} 880 1040 0 0 {name=l133 lab=INT_EN_N}
C {lab_pin.sym} 920 1040 0 0 {name=l134 lab=VDDA}
T {W/L 1/0.35: hold switch} 940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1040 0 0 {name=C2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=3 spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 0 {name=l135 lab=INTEGRATOR}
C {lab_pin.sym} 1200 1070 0 0 {name=l136 lab=HOLD}
T {3 x 1.25 pF hold capacitor} 1240 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1040 0 0 {name=M28 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1010 0 0 {name=l137 lab=AMPLIFIER_MIRROR}
C {lab_pin.sym} 1520 1070 0 0 {name=l138 lab=AMPLIFIER_TAIL}
C {lab_pin.sym} 1480 1040 0 0 {name=l139 lab=INTEGRATOR}
C {lab_pin.sym} 1520 1040 0 0 {name=l140 lab=VSS}
T {W/L 4/1: lvt pair, common mode VDDA - 0.45 V} 1540 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1040 0 0 {name=M29 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1010 0 0 {name=l141 lab=AMPLIFIER_FIRST}
C {lab_pin.sym} 1820 1070 0 0 {name=l142 lab=AMPLIFIER_TAIL}
C {lab_pin.sym} 1780 1040 0 0 {name=l143 lab=MIRROR_A}
C {lab_pin.sym} 1820 1040 0 0 {name=l144 lab=VSS}
T {W/L 4/1: matched to M28} 1840 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1040 0 0 {name=M30 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1070 0 0 {name=l145 lab=AMPLIFIER_MIRROR}
C {lab_pin.sym} 2120 1010 0 0 {name=l146 lab=VDDA_SWITCHED}
C {lab_pin.sym} 2080 1040 0 0 {name=l147 lab=AMPLIFIER_MIRROR}
C {lab_pin.sym} 2120 1040 0 0 {name=l148 lab=VDDA}
T {W/L 4/2: amplifier load diode} 2140 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=M31 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1330 0 0 {name=l149 lab=AMPLIFIER_FIRST}
C {lab_pin.sym} 20 1270 0 0 {name=l150 lab=VDDA_SWITCHED}
C {lab_pin.sym} -20 1300 0 0 {name=l151 lab=AMPLIFIER_MIRROR}
C {lab_pin.sym} 20 1300 0 0 {name=l152 lab=VDDA}
T {W/L 4/2: amplifier load} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=M32 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1270 0 0 {name=l153 lab=AMPLIFIER_TAIL}
C {lab_pin.sym} 320 1330 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 280 1300 0 0 {name=l155 lab=ISRC}
C {lab_pin.sym} 320 1300 0 0 {name=l156 lab=VSS}
T {W/L 0.42/1: about 0.2 uA amplifier tail} 340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1300 0 0 {name=M40 W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1330 0 0 {name=l157 lab=HOLD}
C {lab_pin.sym} 620 1270 0 0 {name=l158 lab=VDDA_SWITCHED}
C {lab_pin.sym} 580 1300 0 0 {name=l159 lab=AMPLIFIER_FIRST}
C {lab_pin.sym} 620 1300 0 0 {name=l160 lab=VDDA}
T {W/L 8/2: second stage, HOLD swings 0.1 V to VDDA - 0.1 V} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M41 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1270 0 0 {name=l161 lab=HOLD}
C {lab_pin.sym} 920 1330 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 880 1300 0 0 {name=l163 lab=ISRC}
C {lab_pin.sym} 920 1300 0 0 {name=l164 lab=VSS}
T {W/L 0.42/1: second stage sink} 940 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1300 0 0 {name=C3 model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l165 lab=AMPLIFIER_FIRST}
C {lab_pin.sym} 1200 1330 0 0 {name=l166 lab=HOLD}
T {W/L 15.7/15.7: 0.5 pF compensation, 0.9 MHz unity gain} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=M42 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1330 0 0 {name=l167 lab=AMPLIFIER_FIRST}
C {lab_pin.sym} 1520 1270 0 0 {name=l168 lab=VDDA}
C {lab_pin.sym} 1480 1300 0 0 {name=l169 lab=EN}
C {lab_pin.sym} 1520 1300 0 0 {name=l170 lab=VDDA}
T {W/L 1/0.35: second stage off in power-down} 1540 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M33 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1270 0 0 {name=l171 lab=HOLD}
C {lab_pin.sym} 1820 1330 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 1780 1300 0 0 {name=l173 lab=EN_N}
C {lab_pin.sym} 1820 1300 0 0 {name=l174 lab=VSS}
T {W/L 0.5/0.5: HOLD low in power-down, the charge of C2 is kept} 1840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1300 0 0 {name=M34 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1270 0 0 {name=l175 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 2120 1330 0 0 {name=l176 lab=FOLLOWER_SOURCE}
C {lab_pin.sym} 2080 1300 0 0 {name=l177 lab=HOLD}
C {lab_pin.sym} 2120 1300 0 0 {name=l178 lab=VSS}
T {W/L 10/1: follower, HOLD range 0.4 to 1.4 V at ss} 2140 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=R9 W=0.35 L=238 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l179 lab=FOLLOWER_SOURCE}
C {lab_pin.sym} 0 1590 0 0 {name=l180 lab=FOLLOWER_1}
C {lab_pin.sym} -20 1560 0 0 {name=l181 lab=VSS}
T {W/L 0.35/238: 1/3 of 720 kohm, 0.65 V per 0.9 uA} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1560 0 0 {name=R10 W=0.35 L=238 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1530 0 0 {name=l182 lab=FOLLOWER_1}
C {lab_pin.sym} 300 1590 0 0 {name=l183 lab=FOLLOWER_2}
C {lab_pin.sym} 280 1560 0 0 {name=l184 lab=VSS}
T {W/L 0.35/238: 1/3 of 720 kohm, 0.65 V per 0.9 uA} 340 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1560 0 0 {name=R11 W=0.35 L=238 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1530 0 0 {name=l185 lab=FOLLOWER_2}
C {lab_pin.sym} 600 1590 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 580 1560 0 0 {name=l187 lab=VSS}
T {W/L 0.35/238: 1/3 of 720 kohm, 0.65 V per 0.9 uA} 640 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1560 0 0 {name=M35 W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1590 0 0 {name=l188 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 920 1530 0 0 {name=l189 lab=VDDA_SWITCHED}
C {lab_pin.sym} 880 1560 0 0 {name=l190 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 920 1560 0 0 {name=l191 lab=VDDA}
T {W/L 20/2: follower current diode} 940 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1560 0 0 {name=M36 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1590 0 0 {name=l192 lab=SERVO_OUT}
C {lab_pin.sym} 1220 1530 0 0 {name=l193 lab=VDDA_SWITCHED}
C {lab_pin.sym} 1180 1560 0 0 {name=l194 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 1220 1560 0 0 {name=l195 lab=VDDA}
T {W/L 2/2: 1/10 copy into the output} 1240 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=M37 W=0.42 L=4.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1530 0 0 {name=l196 lab=SERVO_OUT}
C {lab_pin.sym} 1520 1590 0 0 {name=l197 lab=VSS}
C {lab_pin.sym} 1480 1560 0 0 {name=l198 lab=ISRC}
C {lab_pin.sym} 1520 1560 0 0 {name=l199 lab=VSS}
T {W/L 0.42/4.4: 80 nA offset sink, centres the HOLD range} 1540 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1530 0 0 {name=l200 lab=SUM}
C {lab_pin.sym} 1820 1590 0 0 {name=l201 lab=SERVO_OUT}
C {lab_pin.sym} 1780 1560 0 0 {name=l202 lab=INT_EN}
C {lab_pin.sym} 1820 1560 0 0 {name=l203 lab=VSS}
T {W/L 1/0.15: output switch} 1840 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1560 0 0 {name=M39 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1590 0 0 {name=l204 lab=SUM}
C {lab_pin.sym} 2120 1530 0 0 {name=l205 lab=SERVO_OUT}
C {lab_pin.sym} 2080 1560 0 0 {name=l206 lab=INT_EN_N}
C {lab_pin.sym} 2120 1560 0 0 {name=l207 lab=VDDA}
T {W/L 1/0.35: output switch} 2140 1600 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=VTRI}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=VREFM}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=SUM}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ISRC}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=EN}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=INT_EN}
T {wire loads, estimated} -200 1910 0 0 0.2 0.2 {}
C {capa.sym} 0 1990 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 1960 0 0 {name=l208 lab=EN_N}
C {lab_pin.sym} 0 2020 0 0 {name=l209 lab=VSS}
C {capa.sym} 150 1990 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 150 1960 0 0 {name=l210 lab=INT_EN_N}
C {lab_pin.sym} 150 2020 0 0 {name=l211 lab=VSS}
C {capa.sym} 300 1990 0 0 {name=CW3 value=5f}
C {lab_pin.sym} 300 1960 0 0 {name=l212 lab=VDDA_SWITCHED}
C {lab_pin.sym} 300 2020 0 0 {name=l213 lab=VSS}
C {capa.sym} 450 1990 0 0 {name=CW4 value=3f}
C {lab_pin.sym} 450 1960 0 0 {name=l214 lab=TAIL_BIAS}
C {lab_pin.sym} 450 2020 0 0 {name=l215 lab=VSS}
C {capa.sym} 600 1990 0 0 {name=CW5 value=3f}
C {lab_pin.sym} 600 1960 0 0 {name=l216 lab=VTRI_SWITCHED}
C {lab_pin.sym} 600 2020 0 0 {name=l217 lab=VSS}
C {capa.sym} 750 1990 0 0 {name=CW6 value=3f}
C {lab_pin.sym} 750 1960 0 0 {name=l218 lab=FILTER}
C {lab_pin.sym} 750 2020 0 0 {name=l219 lab=VSS}
C {capa.sym} 900 1990 0 0 {name=CW7 value=2f}
C {lab_pin.sym} 900 1960 0 0 {name=l220 lab=SOURCE_A}
C {lab_pin.sym} 900 2020 0 0 {name=l221 lab=VSS}
C {capa.sym} 1050 1990 0 0 {name=CW8 value=2f}
C {lab_pin.sym} 1050 1960 0 0 {name=l222 lab=SOURCE_B}
C {lab_pin.sym} 1050 2020 0 0 {name=l223 lab=VSS}
C {capa.sym} 1200 1990 0 0 {name=CW9 value=3f}
C {lab_pin.sym} 1200 1960 0 0 {name=l224 lab=DRAIN_A}
C {lab_pin.sym} 1200 2020 0 0 {name=l225 lab=VSS}
C {capa.sym} 1350 1990 0 0 {name=CW10 value=3f}
C {lab_pin.sym} 1350 1960 0 0 {name=l226 lab=DRAIN_B}
C {lab_pin.sym} 1350 2020 0 0 {name=l227 lab=VSS}
C {capa.sym} 1500 1990 0 0 {name=CW11 value=3f}
C {lab_pin.sym} 1500 1960 0 0 {name=l228 lab=MIRROR_A}
C {lab_pin.sym} 1500 2020 0 0 {name=l229 lab=VSS}
C {capa.sym} 1650 1990 0 0 {name=CW12 value=3f}
C {lab_pin.sym} 1650 1960 0 0 {name=l230 lab=MIRROR_B}
C {lab_pin.sym} 1650 2020 0 0 {name=l231 lab=VSS}
C {capa.sym} 1800 1990 0 0 {name=CW13 value=3f}
C {lab_pin.sym} 1800 1960 0 0 {name=l232 lab=HOLD_OUT}
C {lab_pin.sym} 1800 2020 0 0 {name=l233 lab=VSS}
C {capa.sym} 1950 1990 0 0 {name=CW14 value=3f}
C {lab_pin.sym} 1950 1960 0 0 {name=l234 lab=INTEGRATOR}
C {lab_pin.sym} 1950 2020 0 0 {name=l235 lab=VSS}
C {capa.sym} 2100 1990 0 0 {name=CW15 value=3f}
C {lab_pin.sym} 2100 1960 0 0 {name=l236 lab=HOLD}
C {lab_pin.sym} 2100 2020 0 0 {name=l237 lab=VSS}
C {capa.sym} 2250 1990 0 0 {name=CW16 value=2f}
C {lab_pin.sym} 2250 1960 0 0 {name=l238 lab=AMPLIFIER_MIRROR}
C {lab_pin.sym} 2250 2020 0 0 {name=l239 lab=VSS}
C {capa.sym} 2400 1990 0 0 {name=CW17 value=2f}
C {lab_pin.sym} 2400 1960 0 0 {name=l240 lab=AMPLIFIER_FIRST}
C {lab_pin.sym} 2400 2020 0 0 {name=l241 lab=VSS}
C {capa.sym} 2550 1990 0 0 {name=CW18 value=2f}
C {lab_pin.sym} 2550 1960 0 0 {name=l242 lab=AMPLIFIER_TAIL}
C {lab_pin.sym} 2550 2020 0 0 {name=l243 lab=VSS}
C {capa.sym} 2700 1990 0 0 {name=CW19 value=3f}
C {lab_pin.sym} 2700 1960 0 0 {name=l244 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 2700 2020 0 0 {name=l245 lab=VSS}
C {capa.sym} 2850 1990 0 0 {name=CW20 value=2f}
C {lab_pin.sym} 2850 1960 0 0 {name=l246 lab=FOLLOWER_SOURCE}
C {lab_pin.sym} 2850 2020 0 0 {name=l247 lab=VSS}
C {capa.sym} 3000 1990 0 0 {name=CW21 value=5f}
C {lab_pin.sym} 3000 1960 0 0 {name=l248 lab=SERVO_OUT}
C {lab_pin.sym} 3000 2020 0 0 {name=l249 lab=VSS}
