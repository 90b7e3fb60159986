v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator op-amp} -600 -400 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M14 W=20 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=VDDA_SWITCHED}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=EN_N}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
T {W/L 20/0.35: header of the lvt pfets, which leak 20 nA each at ff, 85 C} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ISRC}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ISRC}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {W/L 4/1: 5 uA bias diode, unit of the mirrors} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=ISRC}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {W/L 8/1: 10 uA tail, 2 units} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M5 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=STAGE1}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=TAIL}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=INP}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {W/L 10/1: lvt pair, 0.8 V common mode at ss, low offset} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M6 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=MIRROR}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=TAIL}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=INN}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {W/L 10/1: matched to M5} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=M7 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 0 0 {name=l29 lab=MIRROR}
C {lab_pin.sym} 2120 -30 0 0 {name=l30 lab=VDDA_SWITCHED}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=MIRROR}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VDDA}
T {W/L 4/1: lvt load, keeps the pair drains above 0.6 V at ss} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M8 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=STAGE1}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=VDDA_SWITCHED}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=MIRROR}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VDDA}
T {W/L 4/1: matched to M7} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=M9 W=32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=OUT}
C {lab_pin.sym} 320 230 0 0 {name=l38 lab=VDDA_SWITCHED}
C {lab_pin.sym} 280 260 0 0 {name=l39 lab=STAGE1}
C {lab_pin.sym} 320 260 0 0 {name=l40 lab=VDDA}
T {W/L 32/1: 8 x M8 at 40 uA, no systematic offset} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M10 W=32 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 620 290 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 580 260 0 0 {name=l43 lab=ISRC}
C {lab_pin.sym} 620 260 0 0 {name=l44 lab=VSS}
T {W/L 32/1: 40 uA sink, 8 units, saturated down to 0.1 V} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 260 0 0 {name=C1 model=cap_mim_m3_1 W=21.2 L=21.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l45 lab=MILLER}
C {lab_pin.sym} 900 290 0 0 {name=l46 lab=OUT}
T {0.9 pF Miller capacitor: 16 MHz crossover, 67 deg or more with 2 pF of slice gates} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=R1 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 230 0 0 {name=l47 lab=STAGE1}
C {lab_pin.sym} 1200 290 0 0 {name=l48 lab=MILLER}
C {lab_pin.sym} 1180 260 0 0 {name=l49 lab=VSS}
T {W/L 0.35/2: 2.6 kohm nulling resistor, about 1.5/gm of M9} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M11 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 290 0 0 {name=l50 lab=STAGE1}
C {lab_pin.sym} 1520 230 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 1480 260 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 1520 260 0 0 {name=l53 lab=VDDA}
T {W/L 1/0.35: turns M9 off in power-down} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 230 0 0 {name=l54 lab=ISRC}
C {lab_pin.sym} 1820 290 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1780 260 0 0 {name=l56 lab=EN_N}
C {lab_pin.sym} 1820 260 0 0 {name=l57 lab=VSS}
T {W/L 1/0.15: bias line low in power-down} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M13 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 230 0 0 {name=l58 lab=OUT}
C {lab_pin.sym} 2120 290 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2080 260 0 0 {name=l60 lab=EN_N}
C {lab_pin.sym} 2120 260 0 0 {name=l61 lab=VSS}
T {W/L 0.5/1: output low in power-down, integrator charge kept} 2140 300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ISRC}
C {ipin.sym} -400 -80 0 0 {name=p7 lab=EN}
T {wire loads, estimated} -200 610 0 0 0.2 0.2 {}
C {capa.sym} 0 690 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 660 0 0 {name=l62 lab=EN_N}
C {lab_pin.sym} 0 720 0 0 {name=l63 lab=VSS}
C {capa.sym} 150 690 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 150 660 0 0 {name=l64 lab=VDDA_SWITCHED}
C {lab_pin.sym} 150 720 0 0 {name=l65 lab=VSS}
C {capa.sym} 300 690 0 0 {name=CW3 value=3f}
C {lab_pin.sym} 300 660 0 0 {name=l66 lab=TAIL}
C {lab_pin.sym} 300 720 0 0 {name=l67 lab=VSS}
C {capa.sym} 450 690 0 0 {name=CW4 value=5f}
C {lab_pin.sym} 450 660 0 0 {name=l68 lab=STAGE1}
C {lab_pin.sym} 450 720 0 0 {name=l69 lab=VSS}
C {capa.sym} 600 690 0 0 {name=CW5 value=3f}
C {lab_pin.sym} 600 660 0 0 {name=l70 lab=MIRROR}
C {lab_pin.sym} 600 720 0 0 {name=l71 lab=VSS}
C {capa.sym} 750 690 0 0 {name=CW6 value=2f}
C {lab_pin.sym} 750 660 0 0 {name=l72 lab=MILLER}
C {lab_pin.sym} 750 720 0 0 {name=l73 lab=VSS}
C {capa.sym} 900 690 0 0 {name=CW7 value=30f}
C {lab_pin.sym} 900 660 0 0 {name=l74 lab=OUT}
C {lab_pin.sym} 900 720 0 0 {name=l75 lab=VSS}
