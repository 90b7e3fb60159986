v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased current reference} -600 -400 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M20 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=VDDA_SWITCHED}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=EN_N}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
T {W/L 8/0.35: header of the lvt pfets, which leak 20 nA each at ff, 85 C} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3 W=24 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=SENSE}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=REF_N}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {W/L 24/3: 0.6 V Vgs at 5 uA across R1 sets the current} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M4 W=40 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=REF_P}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=REF_N}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=SENSE}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {W/L 40/1: lvt follower, low Vgs for headroom at 1.62 V} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1 W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=REF_N}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VSS}
T {W/L 0.35/125: 125 kohm: 5 uA at 0.6 V, Vgs and R track over corners} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M5 W=48 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 0 {name=l24 lab=REF_P}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=VDDA_SWITCHED}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=REF_P}
C {lab_pin.sym} 1820 0 0 0 {name=l27 lab=VDDA}
T {W/L 48/2: lvt diode, 0.75 V Vsg at ss} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M6 W=48 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 0 0 {name=l28 lab=SENSE}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=VDDA_SWITCHED}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=REF_P}
C {lab_pin.sym} 2120 0 0 0 {name=l31 lab=VDDA}
T {W/L 48/2: copy of M5 into M3} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M7 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l32 lab=START_PULL}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=EN_N}
C {lab_pin.sym} 20 260 0 0 {name=l35 lab=VDDA}
T {W/L 0.42/10: weak pull-up, switched by EN} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M19 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 290 0 0 {name=l36 lab=START}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=START_PULL}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=REF_N}
C {lab_pin.sym} 320 260 0 0 {name=l39 lab=VDDA}
T {W/L 0.42/10: pull-up throttled once REF_N rises} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 0 {name=l40 lab=START}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 580 260 0 0 {name=l42 lab=REF_N}
C {lab_pin.sym} 620 260 0 0 {name=l43 lab=VSS}
T {W/L 1/1: releases start-up once the core runs} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M9 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 0 {name=l44 lab=REF_P}
C {lab_pin.sym} 920 290 0 0 {name=l45 lab=REF_N}
C {lab_pin.sym} 880 260 0 0 {name=l46 lab=START}
C {lab_pin.sym} 920 260 0 0 {name=l47 lab=VSS}
T {W/L 0.5/0.5: kicks current from the pfet gates into R1 from the zero state} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 230 0 0 {name=l48 lab=START}
C {lab_pin.sym} 1220 290 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1180 260 0 0 {name=l50 lab=EN_N}
C {lab_pin.sym} 1220 260 0 0 {name=l51 lab=VSS}
T {W/L 0.5/0.15: start-up off in power-down} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M11 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 290 0 0 {name=l52 lab=REF_P}
C {lab_pin.sym} 1520 230 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1480 260 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 1520 260 0 0 {name=l55 lab=VDDA}
T {W/L 1/0.35: pfet gates high in power-down} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 230 0 0 {name=l56 lab=SENSE}
C {lab_pin.sym} 1820 290 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1780 260 0 0 {name=l58 lab=EN_N}
C {lab_pin.sym} 1820 260 0 0 {name=l59 lab=VSS}
T {W/L 1/0.15: follower off in power-down} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 230 0 0 {name=l60 lab=REF_N}
C {lab_pin.sym} 2120 290 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2080 260 0 0 {name=l62 lab=EN_N}
C {lab_pin.sym} 2120 260 0 0 {name=l63 lab=VSS}
T {W/L 1/0.15: nfet gates low in power-down} 2140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M14 W=24 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 0 {name=l64 lab=ISNK1}
C {lab_pin.sym} 20 550 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l66 lab=REF_N}
C {lab_pin.sym} 20 520 0 0 {name=l67 lab=VSS}
T {W/L 24/3: copy of M3, 5 uA sink} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M15 W=24 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 0 {name=l68 lab=ISNK2}
C {lab_pin.sym} 320 550 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 280 520 0 0 {name=l70 lab=REF_N}
C {lab_pin.sym} 320 520 0 0 {name=l71 lab=VSS}
T {W/L 24/3: copy of M3, 5 uA sink} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 520 0 0 {name=M16 W=48 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 550 0 0 {name=l72 lab=ISRC1}
C {lab_pin.sym} 620 490 0 0 {name=l73 lab=VDDA_SWITCHED}
C {lab_pin.sym} 580 520 0 0 {name=l74 lab=REF_P}
C {lab_pin.sym} 620 520 0 0 {name=l75 lab=VDDA}
T {W/L 48/2: copy of M5, 5 uA source} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=M17 W=48 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 550 0 0 {name=l76 lab=ISRC2}
C {lab_pin.sym} 920 490 0 0 {name=l77 lab=VDDA_SWITCHED}
C {lab_pin.sym} 880 520 0 0 {name=l78 lab=REF_P}
C {lab_pin.sym} 920 520 0 0 {name=l79 lab=VDDA}
T {W/L 48/2: copy of M5, 5 uA source} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 520 0 0 {name=M18 W=48 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 550 0 0 {name=l80 lab=ISRC3}
C {lab_pin.sym} 1220 490 0 0 {name=l81 lab=VDDA_SWITCHED}
C {lab_pin.sym} 1180 520 0 0 {name=l82 lab=REF_P}
C {lab_pin.sym} 1220 520 0 0 {name=l83 lab=VDDA}
T {W/L 48/2: copy of M5, 5 uA source} 1240 560 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -140 0 0 {name=p4 lab=ISNK1}
C {opin.sym} -400 -120 0 0 {name=p5 lab=ISNK2}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ISRC1}
C {opin.sym} -400 -80 0 0 {name=p7 lab=ISRC2}
C {opin.sym} -400 -60 0 0 {name=p8 lab=ISRC3}
T {wire loads, estimated} -200 870 0 0 0.2 0.2 {}
C {capa.sym} 0 950 0 0 {name=CW1 value=5f}
C {lab_pin.sym} 0 920 0 0 {name=l84 lab=REF_P}
C {lab_pin.sym} 0 980 0 0 {name=l85 lab=VSS}
C {capa.sym} 150 950 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 150 920 0 0 {name=l86 lab=REF_N}
C {lab_pin.sym} 150 980 0 0 {name=l87 lab=VSS}
C {capa.sym} 300 950 0 0 {name=CW3 value=3f}
C {lab_pin.sym} 300 920 0 0 {name=l88 lab=SENSE}
C {lab_pin.sym} 300 980 0 0 {name=l89 lab=VSS}
C {capa.sym} 450 950 0 0 {name=CW4 value=2f}
C {lab_pin.sym} 450 920 0 0 {name=l90 lab=START}
C {lab_pin.sym} 450 980 0 0 {name=l91 lab=VSS}
C {capa.sym} 600 950 0 0 {name=CW5 value=1f}
C {lab_pin.sym} 600 920 0 0 {name=l92 lab=START_PULL}
C {lab_pin.sym} 600 980 0 0 {name=l93 lab=VSS}
C {capa.sym} 750 950 0 0 {name=CW6 value=2f}
C {lab_pin.sym} 750 920 0 0 {name=l94 lab=EN_N}
C {lab_pin.sym} 750 980 0 0 {name=l95 lab=VSS}
C {capa.sym} 900 950 0 0 {name=CW7 value=5f}
C {lab_pin.sym} 900 920 0 0 {name=l96 lab=VDDA_SWITCHED}
C {lab_pin.sym} 900 980 0 0 {name=l97 lab=VSS}
C {capa.sym} 1050 950 0 0 {name=CW8 value=20f}
C {lab_pin.sym} 1050 920 0 0 {name=l98 lab=ISNK1}
C {lab_pin.sym} 1050 980 0 0 {name=l99 lab=VSS}
C {capa.sym} 1200 950 0 0 {name=CW9 value=20f}
C {lab_pin.sym} 1200 920 0 0 {name=l100 lab=ISNK2}
C {lab_pin.sym} 1200 980 0 0 {name=l101 lab=VSS}
C {capa.sym} 1350 950 0 0 {name=CW10 value=20f}
C {lab_pin.sym} 1350 920 0 0 {name=l102 lab=ISRC1}
C {lab_pin.sym} 1350 980 0 0 {name=l103 lab=VSS}
C {capa.sym} 1500 950 0 0 {name=CW11 value=20f}
C {lab_pin.sym} 1500 920 0 0 {name=l104 lab=ISRC2}
C {lab_pin.sym} 1500 980 0 0 {name=l105 lab=VSS}
C {capa.sym} 1650 950 0 0 {name=CW12 value=20f}
C {lab_pin.sym} 1650 920 0 0 {name=l106 lab=ISRC3}
C {lab_pin.sym} 1650 980 0 0 {name=l107 lab=VSS}
