v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate-rail level shifter} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1A W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=GATED_B}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
T {W/L 1/0.35: L 0.35 keeps ff leakage at pA} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1B W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=GATED_B}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDDA}
T {W/L 1/0.35: as MP1A} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=GATED_B}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=GATED_B_STACK}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {W/L 2/0.15: stacked, twice the inverter} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=GATED_B_STACK}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {W/L 2/0.15: as MN1A} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MP2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -330 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=GATED_B}
C {lab_pin.sym} 440 -270 0 0 {name=l19 lab=GATED}
C {lab_pin.sym} 440 -300 0 0 {name=l20 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 480 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -130 0 0 {name=l21 lab=GATED}
C {lab_pin.sym} 400 -100 0 0 {name=l22 lab=GATED_B}
C {lab_pin.sym} 440 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l24 lab=VSS}
T {W/L 1/0.15: drives one shifter leg} 480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -300 0 0 {name=MN3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -330 0 0 {name=l25 lab=NODE_A}
C {lab_pin.sym} 820 -300 0 0 {name=l26 lab=GATED}
C {lab_pin.sym} 860 -270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 860 -300 0 0 {name=l28 lab=VSS}
T {W/L 4/0.5: wins over MP3 with a 1.62 V gate at ss} 900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -100 0 0 {name=MN4 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -130 0 0 {name=l29 lab=NODE_B}
C {lab_pin.sym} 820 -100 0 0 {name=l30 lab=GATED_B}
C {lab_pin.sym} 860 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 860 -100 0 0 {name=l32 lab=VSS}
T {W/L 4/0.5: as MN3} 900 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 100 0 0 {name=MP3 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 70 0 0 {name=l33 lab=VGATE}
C {lab_pin.sym} 820 100 0 0 {name=l34 lab=NODE_B}
C {lab_pin.sym} 860 130 0 0 {name=l35 lab=NODE_A}
C {lab_pin.sym} 860 100 0 0 {name=l36 lab=VGATE}
T {W/L 1/1: weak latch load, long for ratio margin} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 300 0 0 {name=MP4 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 270 0 0 {name=l37 lab=VGATE}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=NODE_A}
C {lab_pin.sym} 860 330 0 0 {name=l39 lab=NODE_B}
C {lab_pin.sym} 860 300 0 0 {name=l40 lab=VGATE}
T {W/L 1/1: as MP3} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -300 0 0 {name=MP5 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -330 0 0 {name=l41 lab=VGATE}
C {lab_pin.sym} 1240 -300 0 0 {name=l42 lab=NODE_A}
C {lab_pin.sym} 1280 -270 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1280 -300 0 0 {name=l44 lab=VGATE}
T {W/L 2/0.5: twice the nfet for equal edges} 1320 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -100 0 0 {name=MN5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -130 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1240 -100 0 0 {name=l46 lab=NODE_A}
C {lab_pin.sym} 1280 -70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 -100 0 0 {name=l48 lab=VSS}
T {W/L 1/0.5: buffers the latch node} 1320 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 100 0 0 {name=MP6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 70 0 0 {name=l49 lab=VGATE}
C {lab_pin.sym} 1240 100 0 0 {name=l50 lab=NODE_B}
C {lab_pin.sym} 1280 130 0 0 {name=l51 lab=OUTB}
C {lab_pin.sym} 1280 100 0 0 {name=l52 lab=VGATE}
T {W/L 2/0.5: as MP5} 1320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 300 0 0 {name=MN6 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 270 0 0 {name=l53 lab=OUTB}
C {lab_pin.sym} 1240 300 0 0 {name=l54 lab=NODE_B}
C {lab_pin.sym} 1280 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l56 lab=VSS}
T {W/L 1/0.5: as MN5} 1320 260 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l57 lab=NODE_A}
C {lab_pin.sym} 0 630 0 0 {name=l58 lab=VSS}
T {wire load} 60 590 0 0 0.2 0.2 {}
C {capa.sym} 150 600 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 150 570 0 0 {name=l59 lab=NODE_B}
C {lab_pin.sym} 150 630 0 0 {name=l60 lab=VSS}
T {wire load} 210 590 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VGATE}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=IN}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=EN}
C {opin.sym} -400 -360 0 0 {name=p6 lab=OUT}
C {opin.sym} -400 -340 0 0 {name=p7 lab=OUTB}
C {capa.sym} 0 1030 0 0 {name=CW3 value=2f}
C {lab_pin.sym} 0 1000 0 0 {name=l61 lab=GATED_B}
C {lab_pin.sym} 0 1060 0 0 {name=l62 lab=VSS}
C {capa.sym} 150 1030 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 150 1000 0 0 {name=l63 lab=GATED_B_STACK}
C {lab_pin.sym} 150 1060 0 0 {name=l64 lab=VSS}
C {capa.sym} 300 1030 0 0 {name=CW5 value=2f}
C {lab_pin.sym} 300 1000 0 0 {name=l65 lab=GATED}
C {lab_pin.sym} 300 1060 0 0 {name=l66 lab=VSS}
C {capa.sym} 450 1030 0 0 {name=CW6 value=5f}
C {lab_pin.sym} 450 1000 0 0 {name=l67 lab=OUT}
C {lab_pin.sym} 450 1060 0 0 {name=l68 lab=VSS}
C {capa.sym} 600 1030 0 0 {name=CW7 value=5f}
C {lab_pin.sym} 600 1000 0 0 {name=l69 lab=OUTB}
C {lab_pin.sym} 600 1060 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 400 0 0 {name=MPK W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 370 0 0 {name=l71 lab=VGATE}
C {lab_pin.sym} 820 400 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 860 430 0 0 {name=l73 lab=NODE_A}
C {lab_pin.sym} 860 400 0 0 {name=l74 lab=VGATE}
T {W/L 0.42/20: about 2 uA keeper; the latch powers up with the window shut while VDDA is still below the NAND's threshold} 900 360 0 0 0.2 0.2 {}
