v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
T {W/L 4/0.15: tail, fast edge} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=DRAIN_P}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
T {W/L 16/2: lvt for 0.81 V common mode at ss, area for offset} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN3 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=DRAIN_N}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {W/L 16/2: as MN2} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -300 0 0 {name=MN4 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -330 0 0 {name=l13 lab=LATCH_P}
C {lab_pin.sym} 400 -300 0 0 {name=l14 lab=LATCH_N}
C {lab_pin.sym} 440 -270 0 0 {name=l15 lab=DRAIN_P}
C {lab_pin.sym} 440 -300 0 0 {name=l16 lab=VSS}
T {W/L 4/0.5: latch, long for matching} 480 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MN5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -130 0 0 {name=l17 lab=LATCH_N}
C {lab_pin.sym} 400 -100 0 0 {name=l18 lab=LATCH_P}
C {lab_pin.sym} 440 -70 0 0 {name=l19 lab=DRAIN_N}
C {lab_pin.sym} 440 -100 0 0 {name=l20 lab=VSS}
T {W/L 4/0.5: as MN4} 480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 70 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 400 100 0 0 {name=l22 lab=LATCH_N}
C {lab_pin.sym} 440 130 0 0 {name=l23 lab=LATCH_P}
C {lab_pin.sym} 440 100 0 0 {name=l24 lab=VDDA}
T {W/L 2/0.5: latch, long for matching} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 270 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 400 300 0 0 {name=l26 lab=LATCH_P}
C {lab_pin.sym} 440 330 0 0 {name=l27 lab=LATCH_N}
C {lab_pin.sym} 440 300 0 0 {name=l28 lab=VDDA}
T {W/L 2/0.5: as MP1} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -330 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 820 -300 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 860 -270 0 0 {name=l31 lab=LATCH_P}
C {lab_pin.sym} 860 -300 0 0 {name=l32 lab=VDDA}
T {W/L 1/0.15: precharge} 900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -100 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -130 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 820 -100 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 860 -70 0 0 {name=l35 lab=LATCH_N}
C {lab_pin.sym} 860 -100 0 0 {name=l36 lab=VDDA}
T {W/L 1/0.15: precharge} 900 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 70 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 820 100 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 860 130 0 0 {name=l39 lab=DRAIN_P}
C {lab_pin.sym} 860 100 0 0 {name=l40 lab=VDDA}
T {W/L 1/0.15: precharge} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=MP6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 270 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 820 300 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 860 330 0 0 {name=l43 lab=DRAIN_N}
C {lab_pin.sym} 860 300 0 0 {name=l44 lab=VDDA}
T {W/L 1/0.15: precharge} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MP9 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -330 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 1240 -300 0 0 {name=l46 lab=LATCH_P}
C {lab_pin.sym} 1280 -270 0 0 {name=l47 lab=SET}
C {lab_pin.sym} 1280 -300 0 0 {name=l48 lab=VDDA}
T {W/L 1/0.35: L 0.35 keeps ff leakage at pA} 1320 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 0 {name=MN9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -130 0 0 {name=l49 lab=SET}
C {lab_pin.sym} 1240 -100 0 0 {name=l50 lab=LATCH_P}
C {lab_pin.sym} 1280 -70 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1280 -100 0 0 {name=l52 lab=VSS}
T {W/L 0.5/0.15: equal load on both latch nodes} 1320 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 100 0 0 {name=MP10 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 70 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1240 100 0 0 {name=l54 lab=LATCH_N}
C {lab_pin.sym} 1280 130 0 0 {name=l55 lab=RESET}
C {lab_pin.sym} 1280 100 0 0 {name=l56 lab=VDDA}
T {W/L 1/0.35: as MP9} 1320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 300 0 0 {name=MN10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 270 0 0 {name=l57 lab=RESET}
C {lab_pin.sym} 1240 300 0 0 {name=l58 lab=LATCH_N}
C {lab_pin.sym} 1280 330 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l60 lab=VSS}
T {W/L 0.5/0.15: as MN9} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=MP11A W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -330 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1660 -300 0 0 {name=l62 lab=RESET}
C {lab_pin.sym} 1700 -270 0 0 {name=l63 lab=Q_INT_STACK}
C {lab_pin.sym} 1700 -300 0 0 {name=l64 lab=VDDA}
T {W/L 2/0.35: stacked pull-up} 1740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -100 0 0 {name=MP11B W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -130 0 0 {name=l65 lab=Q_INT_STACK}
C {lab_pin.sym} 1660 -100 0 0 {name=l66 lab=Q_B}
C {lab_pin.sym} 1700 -70 0 0 {name=l67 lab=Q_INT}
C {lab_pin.sym} 1700 -100 0 0 {name=l68 lab=VDDA}
T {W/L 2/0.35: as MP11A} 1740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MN11A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 70 0 0 {name=l69 lab=Q_INT}
C {lab_pin.sym} 1660 100 0 0 {name=l70 lab=RESET}
C {lab_pin.sym} 1700 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1700 100 0 0 {name=l72 lab=VSS}
T {W/L 0.5/0.15: single pull-down} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MN11B W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 270 0 0 {name=l73 lab=Q_INT}
C {lab_pin.sym} 1660 300 0 0 {name=l74 lab=Q_B}
C {lab_pin.sym} 1700 330 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1700 300 0 0 {name=l76 lab=VSS}
T {W/L 0.5/0.15: as MN11A} 1740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MP12A W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -330 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} 2080 -300 0 0 {name=l78 lab=SET}
C {lab_pin.sym} 2120 -270 0 0 {name=l79 lab=Q_B_STACK}
C {lab_pin.sym} 2120 -300 0 0 {name=l80 lab=VDDA}
T {W/L 2/0.35: stacked pull-up} 2160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=MP12B W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -130 0 0 {name=l81 lab=Q_B_STACK}
C {lab_pin.sym} 2080 -100 0 0 {name=l82 lab=Q_INT}
C {lab_pin.sym} 2120 -70 0 0 {name=l83 lab=Q_B}
C {lab_pin.sym} 2120 -100 0 0 {name=l84 lab=VDDA}
T {W/L 2/0.35: as MP12A} 2160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MN12A W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 70 0 0 {name=l85 lab=Q_B}
C {lab_pin.sym} 2080 100 0 0 {name=l86 lab=SET}
C {lab_pin.sym} 2120 130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l88 lab=VSS}
T {W/L 0.5/0.15: single pull-down} 2160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MN12B W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 270 0 0 {name=l89 lab=Q_B}
C {lab_pin.sym} 2080 300 0 0 {name=l90 lab=Q_INT}
C {lab_pin.sym} 2120 330 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l92 lab=VSS}
T {W/L 0.5/0.15: as MN12A} 2160 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -300 0 0 {name=MP13 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -330 0 0 {name=l93 lab=VDDA}
C {lab_pin.sym} 2500 -300 0 0 {name=l94 lab=Q_B}
C {lab_pin.sym} 2540 -270 0 0 {name=l95 lab=Q}
C {lab_pin.sym} 2540 -300 0 0 {name=l96 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 2580 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -100 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -130 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 2500 -100 0 0 {name=l98 lab=Q_B}
C {lab_pin.sym} 2540 -70 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2540 -100 0 0 {name=l100 lab=VSS}
T {W/L 1/0.15: output buffer} 2580 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 100 0 0 {name=MP14 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 70 0 0 {name=l101 lab=VDDA}
C {lab_pin.sym} 2500 100 0 0 {name=l102 lab=Q_INT}
C {lab_pin.sym} 2540 130 0 0 {name=l103 lab=Q_DUMMY}
C {lab_pin.sym} 2540 100 0 0 {name=l104 lab=VDDA}
T {W/L 2/0.35: as MP13} 2580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 300 0 0 {name=MN14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 270 0 0 {name=l105 lab=Q_DUMMY}
C {lab_pin.sym} 2500 300 0 0 {name=l106 lab=Q_INT}
C {lab_pin.sym} 2540 330 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2540 300 0 0 {name=l108 lab=VSS}
T {W/L 1/0.15: dummy, balances the Q_B load} 2580 260 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l109 lab=LATCH_P}
C {lab_pin.sym} 0 630 0 0 {name=l110 lab=VSS}
T {wire load} 60 590 0 0 0.2 0.2 {}
C {capa.sym} 150 600 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 150 570 0 0 {name=l111 lab=LATCH_N}
C {lab_pin.sym} 150 630 0 0 {name=l112 lab=VSS}
T {wire load} 210 590 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -360 0 0 {name=p6 lab=Q}
