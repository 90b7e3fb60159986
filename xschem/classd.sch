v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Class-D output stage} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDRV}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=PRE1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDRV}
T {W/L 2/0.15: hvt for leakage} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=PRE1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VSS}
T {W/L 1/0.15: taper 4} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 100 0 0 {name=MP2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=VDRV}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=PRE1}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=PRE2}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VDRV}
T {W/L 8/0.15: hvt for leakage} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=PRE2}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=PRE1}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {W/L 4/0.15: taper 4} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 -300 0 0 {name=MP3 W=24 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -330 0 0 {name=l17 lab=VDRV}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=PRE2}
C {lab_pin.sym} 440 -270 0 0 {name=l19 lab=GATE_P}
C {lab_pin.sym} 440 -300 0 0 {name=l20 lab=VDRV}
T {W/L 24/0.15: fast rise, pfet turns off first} 480 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MN3 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -130 0 0 {name=l21 lab=GATE_P}
C {lab_pin.sym} 400 -100 0 0 {name=l22 lab=PRE2}
C {lab_pin.sym} 440 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l24 lab=VSS}
T {W/L 6/0.15: slow fall, pfet turns on late} 480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 100 0 0 {name=MP4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 70 0 0 {name=l25 lab=VDRV}
C {lab_pin.sym} 400 100 0 0 {name=l26 lab=PRE2}
C {lab_pin.sym} 440 130 0 0 {name=l27 lab=GATE_N}
C {lab_pin.sym} 440 100 0 0 {name=l28 lab=VDRV}
T {W/L 4/0.15: slow rise, nfet turns on late} 480 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=MN4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 270 0 0 {name=l29 lab=GATE_N}
C {lab_pin.sym} 400 300 0 0 {name=l30 lab=PRE2}
C {lab_pin.sym} 440 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 300 0 0 {name=l32 lab=VSS}
T {W/L 4/0.15: fast fall, nfet turns off first} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 -300 0 0 {name=MP5 W=560 L=0.15 nf=28 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -330 0 0 {name=l33 lab=VDRV}
C {lab_pin.sym} 820 -300 0 0 {name=l34 lab=GATE_P}
C {lab_pin.sym} 860 -270 0 0 {name=l35 lab=DR}
C {lab_pin.sym} 860 -300 0 0 {name=l36 lab=VDRV}
T {W/L 560/0.15: 8.9 ohm at ff, 1.62 V; hvt keeps leakage at 3 nA} 900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=MN5 W=120 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -130 0 0 {name=l37 lab=DR}
C {lab_pin.sym} 820 -100 0 0 {name=l38 lab=GATE_N}
C {lab_pin.sym} 860 -70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 860 -100 0 0 {name=l40 lab=VSS}
T {W/L 120/0.15: 9.5 ohm at ff, 1.62 V} 900 -140 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CW1 value=10f}
C {lab_pin.sym} 0 570 0 0 {name=l41 lab=GATE_P}
C {lab_pin.sym} 0 630 0 0 {name=l42 lab=VSS}
T {wire load} 60 590 0 0 0.2 0.2 {}
C {capa.sym} 150 600 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 150 570 0 0 {name=l43 lab=GATE_N}
C {lab_pin.sym} 150 630 0 0 {name=l44 lab=VSS}
T {wire load} 210 590 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=CW3 value=20f}
C {lab_pin.sym} 300 570 0 0 {name=l45 lab=DR}
C {lab_pin.sym} 300 630 0 0 {name=l46 lab=VSS}
T {wire load} 360 590 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDRV}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -400 0 0 {name=p4 lab=DR}
C {capa.sym} 0 1030 0 0 {name=CW4 value=2f}
C {lab_pin.sym} 0 1000 0 0 {name=l47 lab=PRE1}
C {lab_pin.sym} 0 1060 0 0 {name=l48 lab=VSS}
C {capa.sym} 150 1030 0 0 {name=CW5 value=5f}
C {lab_pin.sym} 150 1000 0 0 {name=l49 lab=PRE2}
C {lab_pin.sym} 150 1060 0 0 {name=l50 lab=VSS}
