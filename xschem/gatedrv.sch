v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch gate driver} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=STAGE1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VSS}
T {W/L 1/0.5: weak, sets the delay with C1} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1 W=2.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=VGATE}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=STAGE1}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VGATE}
T {W/L 2.5/0.5: rise matches fall} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=33 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=STAGE1}
C {lab_pin.sym} 0 130 0 0 {name=l10 lab=VSS}
T {MIM 33 x 33: gate-path delay, and the ramp that the sampler replica trips on} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -300 0 0 {name=MP2 W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -330 0 0 {name=l11 lab=VGATE}
C {lab_pin.sym} 400 -300 0 0 {name=l12 lab=STAGE1}
C {lab_pin.sym} 440 -270 0 0 {name=l13 lab=STAGE2}
C {lab_pin.sym} 440 -300 0 0 {name=l14 lab=VGATE}
T {W/L 5/0.5: 2.5 x nfet for equal edges} 480 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 -100 0 0 {name=MN2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -130 0 0 {name=l15 lab=STAGE2}
C {lab_pin.sym} 400 -100 0 0 {name=l16 lab=STAGE1}
C {lab_pin.sym} 440 -70 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l18 lab=VSS}
T {W/L 2/0.5: squares the slow ramp} 480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -300 0 0 {name=MP3 W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -330 0 0 {name=l19 lab=VGATE}
C {lab_pin.sym} 820 -300 0 0 {name=l20 lab=STAGE2}
C {lab_pin.sym} 860 -270 0 0 {name=l21 lab=STAGE3}
C {lab_pin.sym} 860 -300 0 0 {name=l22 lab=VGATE}
T {W/L 20/0.5: 2.5 x nfet for equal edges} 900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -100 0 0 {name=MN3 W=8 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -130 0 0 {name=l23 lab=STAGE3}
C {lab_pin.sym} 820 -100 0 0 {name=l24 lab=STAGE2}
C {lab_pin.sym} 860 -70 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 860 -100 0 0 {name=l26 lab=VSS}
T {W/L 8/0.5: taper 4} 900 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -300 0 0 {name=MP4 W=100 L=0.5 nf=10 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -330 0 0 {name=l27 lab=VGATE}
C {lab_pin.sym} 1240 -300 0 0 {name=l28 lab=STAGE3}
C {lab_pin.sym} 1280 -270 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1280 -300 0 0 {name=l30 lab=VGATE}
T {W/L 100/0.5: 2.5 x nfet for equal edges} 1320 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -100 0 0 {name=MN4 W=40 L=0.5 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -130 0 0 {name=l31 lab=OUT}
C {lab_pin.sym} 1240 -100 0 0 {name=l32 lab=STAGE3}
C {lab_pin.sym} 1280 -70 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1280 -100 0 0 {name=l34 lab=VSS}
T {W/L 40/0.5: switch gate, 0.5 ns edge into 2.1 pF} 1320 -140 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 470 0 0 {name=l35 lab=STAGE2}
C {lab_pin.sym} 0 530 0 0 {name=l36 lab=VSS}
T {wire load} 60 490 0 0 0.2 0.2 {}
C {capa.sym} 150 500 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 150 470 0 0 {name=l37 lab=STAGE3}
C {lab_pin.sym} 150 530 0 0 {name=l38 lab=VSS}
T {wire load} 210 490 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=CW3 value=20f}
C {lab_pin.sym} 300 470 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 300 530 0 0 {name=l40 lab=VSS}
T {wire load} 360 490 0 0 0.2 0.2 {}
C {capa.sym} 450 500 0 0 {name=CW4 value=5f}
C {lab_pin.sym} 450 470 0 0 {name=l41 lab=STAGE1}
C {lab_pin.sym} 450 530 0 0 {name=l42 lab=VSS}
T {wire load} 510 490 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VGATE}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=IN}
C {opin.sym} -400 -400 0 0 {name=p4 lab=OUT}
C {opin.sym} -400 -380 0 0 {name=p5 lab=STAGE1}
