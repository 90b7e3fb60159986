v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampler timing} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPN1A W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=WINN}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=NGATED_B}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
T {W/L 1/0.35: L 0.35 keeps ff leakage at pA} 60 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPN1B W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=NGATED_B}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDDA}
T {W/L 1/0.35: as MPN1A} 60 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNN1A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=NGATED_B}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=WINN}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=NGATED_B_STACK}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
T {W/L 2/0.15: stacked, twice the inverter} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNN1B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=NGATED_B_STACK}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {W/L 2/0.15: as MNN1A} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MPN2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -330 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 400 -300 0 0 {name=l18 lab=NGATED_B}
C {lab_pin.sym} 440 -270 0 0 {name=l19 lab=NGATED}
C {lab_pin.sym} 440 -300 0 0 {name=l20 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 480 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MNN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -130 0 0 {name=l21 lab=NGATED}
C {lab_pin.sym} 400 -100 0 0 {name=l22 lab=NGATED_B}
C {lab_pin.sym} 440 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 440 -100 0 0 {name=l24 lab=VSS}
T {W/L 1/0.15: drives one shifter leg} 480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -300 0 0 {name=MNN3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -330 0 0 {name=l25 lab=NNODE_A}
C {lab_pin.sym} 820 -300 0 0 {name=l26 lab=NGATED}
C {lab_pin.sym} 860 -270 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 860 -300 0 0 {name=l28 lab=VSS}
T {W/L 4/0.5: wins over MPN3 with a 1.62 V gate at ss} 900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -100 0 0 {name=MNN4 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -130 0 0 {name=l29 lab=NNODE_B}
C {lab_pin.sym} 820 -100 0 0 {name=l30 lab=NGATED_B}
C {lab_pin.sym} 860 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 860 -100 0 0 {name=l32 lab=VSS}
T {W/L 4/0.5: as MNN3} 900 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 100 0 0 {name=MPN3 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 70 0 0 {name=l33 lab=VGATE}
C {lab_pin.sym} 820 100 0 0 {name=l34 lab=NNODE_B}
C {lab_pin.sym} 860 130 0 0 {name=l35 lab=NNODE_A}
C {lab_pin.sym} 860 100 0 0 {name=l36 lab=VGATE}
T {W/L 1/1: weak latch load, long for ratio margin} 900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 300 0 0 {name=MPN4 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 270 0 0 {name=l37 lab=VGATE}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=NNODE_A}
C {lab_pin.sym} 860 330 0 0 {name=l39 lab=NNODE_B}
C {lab_pin.sym} 860 300 0 0 {name=l40 lab=VGATE}
T {W/L 1/1: as MPN3} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 -300 0 0 {name=MPN5 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -330 0 0 {name=l41 lab=VGATE}
C {lab_pin.sym} 1240 -300 0 0 {name=l42 lab=NNODE_A}
C {lab_pin.sym} 1280 -270 0 0 {name=l43 lab=NOUT}
C {lab_pin.sym} 1280 -300 0 0 {name=l44 lab=VGATE}
T {W/L 2/0.5: twice the nfet for equal edges} 1320 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 -100 0 0 {name=MNN5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -130 0 0 {name=l45 lab=NOUT}
C {lab_pin.sym} 1240 -100 0 0 {name=l46 lab=NNODE_A}
C {lab_pin.sym} 1280 -70 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1280 -100 0 0 {name=l48 lab=VSS}
T {W/L 1/0.5: buffers the latch node} 1320 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1260 100 0 0 {name=MPN6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 70 0 0 {name=l49 lab=VGATE}
C {lab_pin.sym} 1240 100 0 0 {name=l50 lab=NNODE_B}
C {lab_pin.sym} 1280 130 0 0 {name=l51 lab=NOUTB}
C {lab_pin.sym} 1280 100 0 0 {name=l52 lab=VGATE}
T {W/L 2/0.5: as MPN5} 1320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 300 0 0 {name=MNN6 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 270 0 0 {name=l53 lab=NOUTB}
C {lab_pin.sym} 1240 300 0 0 {name=l54 lab=NNODE_B}
C {lab_pin.sym} 1280 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 300 0 0 {name=l56 lab=VSS}
T {W/L 1/0.5: as MNN5} 1320 260 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=CNW1 value=2f}
C {lab_pin.sym} 0 870 0 0 {name=l57 lab=NNODE_A}
C {lab_pin.sym} 0 930 0 0 {name=l58 lab=VSS}
T {wire load} 60 890 0 0 0.2 0.2 {}
C {capa.sym} 150 900 0 0 {name=CNW2 value=2f}
C {lab_pin.sym} 150 870 0 0 {name=l59 lab=NNODE_B}
C {lab_pin.sym} 150 930 0 0 {name=l60 lab=VSS}
T {wire load} 210 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=MPP1A W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -330 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1660 -300 0 0 {name=l62 lab=WINP}
C {lab_pin.sym} 1700 -270 0 0 {name=l63 lab=PGATED_B}
C {lab_pin.sym} 1700 -300 0 0 {name=l64 lab=VDDA}
T {W/L 1/0.35: L 0.35 keeps ff leakage at pA} 1740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -100 0 0 {name=MPP1B W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -130 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 1660 -100 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 1700 -70 0 0 {name=l67 lab=PGATED_B}
C {lab_pin.sym} 1700 -100 0 0 {name=l68 lab=VDDA}
T {W/L 1/0.35: as MPP1A} 1740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 100 0 0 {name=MNP1A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 70 0 0 {name=l69 lab=PGATED_B}
C {lab_pin.sym} 1660 100 0 0 {name=l70 lab=WINP}
C {lab_pin.sym} 1700 130 0 0 {name=l71 lab=PGATED_B_STACK}
C {lab_pin.sym} 1700 100 0 0 {name=l72 lab=VSS}
T {W/L 2/0.15: stacked, twice the inverter} 1740 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 300 0 0 {name=MNP1B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 270 0 0 {name=l73 lab=PGATED_B_STACK}
C {lab_pin.sym} 1660 300 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 1700 330 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1700 300 0 0 {name=l76 lab=VSS}
T {W/L 2/0.15: as MNP1A} 1740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MPP2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -330 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} 2080 -300 0 0 {name=l78 lab=PGATED_B}
C {lab_pin.sym} 2120 -270 0 0 {name=l79 lab=PGATED}
C {lab_pin.sym} 2120 -300 0 0 {name=l80 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 2160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MNP2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -130 0 0 {name=l81 lab=PGATED}
C {lab_pin.sym} 2080 -100 0 0 {name=l82 lab=PGATED_B}
C {lab_pin.sym} 2120 -70 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 -100 0 0 {name=l84 lab=VSS}
T {W/L 1/0.15: drives one shifter leg} 2160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 -300 0 0 {name=MNP3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -330 0 0 {name=l85 lab=PNODE_A}
C {lab_pin.sym} 2500 -300 0 0 {name=l86 lab=PGATED}
C {lab_pin.sym} 2540 -270 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2540 -300 0 0 {name=l88 lab=VSS}
T {W/L 4/0.5: wins over MPP3 with a 1.62 V gate at ss} 2580 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 -100 0 0 {name=MNP4 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -130 0 0 {name=l89 lab=PNODE_B}
C {lab_pin.sym} 2500 -100 0 0 {name=l90 lab=PGATED_B}
C {lab_pin.sym} 2540 -70 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2540 -100 0 0 {name=l92 lab=VSS}
T {W/L 4/0.5: as MNP3} 2580 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 100 0 0 {name=MPP3 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 70 0 0 {name=l93 lab=VGATE}
C {lab_pin.sym} 2500 100 0 0 {name=l94 lab=PNODE_B}
C {lab_pin.sym} 2540 130 0 0 {name=l95 lab=PNODE_A}
C {lab_pin.sym} 2540 100 0 0 {name=l96 lab=VGATE}
T {W/L 1/1: weak latch load, long for ratio margin} 2580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2520 300 0 0 {name=MPP4 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 270 0 0 {name=l97 lab=VGATE}
C {lab_pin.sym} 2500 300 0 0 {name=l98 lab=PNODE_A}
C {lab_pin.sym} 2540 330 0 0 {name=l99 lab=PNODE_B}
C {lab_pin.sym} 2540 300 0 0 {name=l100 lab=VGATE}
T {W/L 1/1: as MPP3} 2580 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2940 -300 0 0 {name=MPP5 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 -330 0 0 {name=l101 lab=VGATE}
C {lab_pin.sym} 2920 -300 0 0 {name=l102 lab=PNODE_A}
C {lab_pin.sym} 2960 -270 0 0 {name=l103 lab=POUT}
C {lab_pin.sym} 2960 -300 0 0 {name=l104 lab=VGATE}
T {W/L 2/0.5: twice the nfet for equal edges} 3000 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2940 -100 0 0 {name=MNP5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 -130 0 0 {name=l105 lab=POUT}
C {lab_pin.sym} 2920 -100 0 0 {name=l106 lab=PNODE_A}
C {lab_pin.sym} 2960 -70 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2960 -100 0 0 {name=l108 lab=VSS}
T {W/L 1/0.5: buffers the latch node} 3000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2940 100 0 0 {name=MPP6 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 70 0 0 {name=l109 lab=VGATE}
C {lab_pin.sym} 2920 100 0 0 {name=l110 lab=PNODE_B}
C {lab_pin.sym} 2960 130 0 0 {name=l111 lab=POUTB}
C {lab_pin.sym} 2960 100 0 0 {name=l112 lab=VGATE}
T {W/L 2/0.5: as MPP5} 3000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2940 300 0 0 {name=MNP6 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 270 0 0 {name=l113 lab=POUTB}
C {lab_pin.sym} 2920 300 0 0 {name=l114 lab=PNODE_B}
C {lab_pin.sym} 2960 330 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 2960 300 0 0 {name=l116 lab=VSS}
T {W/L 1/0.5: as MNP5} 3000 260 0 0 0.2 0.2 {}
C {capa.sym} 400 900 0 0 {name=CPW1 value=2f}
C {lab_pin.sym} 400 870 0 0 {name=l117 lab=PNODE_A}
C {lab_pin.sym} 400 930 0 0 {name=l118 lab=VSS}
T {wire load} 460 890 0 0 0.2 0.2 {}
C {capa.sym} 550 900 0 0 {name=CPW2 value=2f}
C {lab_pin.sym} 550 870 0 0 {name=l119 lab=PNODE_B}
C {lab_pin.sym} 550 930 0 0 {name=l120 lab=VSS}
T {wire load} 610 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 -300 0 0 {name=MNND1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -330 0 0 {name=l121 lab=NSTAGE1}
C {lab_pin.sym} 3340 -300 0 0 {name=l122 lab=NOUTB}
C {lab_pin.sym} 3380 -270 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 3380 -300 0 0 {name=l124 lab=VSS}
T {W/L 1/0.5: weak, sets the delay with CND1} 3420 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3360 -100 0 0 {name=MPND1 W=2.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -130 0 0 {name=l125 lab=VGATE}
C {lab_pin.sym} 3340 -100 0 0 {name=l126 lab=NOUTB}
C {lab_pin.sym} 3380 -70 0 0 {name=l127 lab=NSTAGE1}
C {lab_pin.sym} 3380 -100 0 0 {name=l128 lab=VGATE}
T {W/L 2.5/0.5: rise matches fall} 3420 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3360 100 0 0 {name=CND1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 3360 70 0 0 {name=l129 lab=NSTAGE1}
C {lab_pin.sym} 3360 130 0 0 {name=l130 lab=VSS}
T {MIM 12 x 12: replica of the gate-path delay, smaller for the strobe lead} 3420 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3780 -300 0 0 {name=MPND2 W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 -330 0 0 {name=l131 lab=VGATE}
C {lab_pin.sym} 3760 -300 0 0 {name=l132 lab=NSTAGE1}
C {lab_pin.sym} 3800 -270 0 0 {name=l133 lab=NSTAGE2}
C {lab_pin.sym} 3800 -300 0 0 {name=l134 lab=VGATE}
T {W/L 5/0.5: copy of the driver second stage} 3840 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3780 -100 0 0 {name=MNND2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 -130 0 0 {name=l135 lab=NSTAGE2}
C {lab_pin.sym} 3760 -100 0 0 {name=l136 lab=NSTAGE1}
C {lab_pin.sym} 3800 -70 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 3800 -100 0 0 {name=l138 lab=VSS}
T {W/L 2/0.5: copy of the driver second stage} 3840 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3780 100 0 0 {name=MPND3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 70 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 3760 100 0 0 {name=l140 lab=NSTAGE2}
C {lab_pin.sym} 3800 130 0 0 {name=l141 lab=NCORE}
C {lab_pin.sym} 3800 100 0 0 {name=l142 lab=VDDA}
T {W/L 2/0.5: thick oxide, source at VDDA} 3840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3780 300 0 0 {name=MNND3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 270 0 0 {name=l143 lab=NCORE}
C {lab_pin.sym} 3760 300 0 0 {name=l144 lab=NSTAGE2}
C {lab_pin.sym} 3800 330 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 3800 300 0 0 {name=l146 lab=VSS}
T {W/L 1/0.5: thick oxide takes the gate-rail swing} 3840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4200 -300 0 0 {name=MNPD1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -330 0 0 {name=l147 lab=PSTAGE1}
C {lab_pin.sym} 4180 -300 0 0 {name=l148 lab=POUT}
C {lab_pin.sym} 4220 -270 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 4220 -300 0 0 {name=l150 lab=VSS}
T {W/L 1/0.5: weak, sets the delay with CPD1} 4260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 -100 0 0 {name=MPPD1 W=2.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4220 -130 0 0 {name=l151 lab=VGATE}
C {lab_pin.sym} 4180 -100 0 0 {name=l152 lab=POUT}
C {lab_pin.sym} 4220 -70 0 0 {name=l153 lab=PSTAGE1}
C {lab_pin.sym} 4220 -100 0 0 {name=l154 lab=VGATE}
T {W/L 2.5/0.5: rise matches fall} 4260 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 100 0 0 {name=CPD1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 70 0 0 {name=l155 lab=PSTAGE1}
C {lab_pin.sym} 4200 130 0 0 {name=l156 lab=VSS}
T {MIM 6 x 6: replica of the gate-path delay, smaller than NCD1 for the slower pfet down-shift edge} 4260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4620 -300 0 0 {name=MPPD2 W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4640 -330 0 0 {name=l157 lab=VGATE}
C {lab_pin.sym} 4600 -300 0 0 {name=l158 lab=PSTAGE1}
C {lab_pin.sym} 4640 -270 0 0 {name=l159 lab=PSTAGE2}
C {lab_pin.sym} 4640 -300 0 0 {name=l160 lab=VGATE}
T {W/L 5/0.5: copy of the driver second stage} 4680 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4620 -100 0 0 {name=MNPD2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4640 -130 0 0 {name=l161 lab=PSTAGE2}
C {lab_pin.sym} 4600 -100 0 0 {name=l162 lab=PSTAGE1}
C {lab_pin.sym} 4640 -70 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 4640 -100 0 0 {name=l164 lab=VSS}
T {W/L 2/0.5: copy of the driver second stage} 4680 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4620 100 0 0 {name=MPPD3 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4640 70 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 4600 100 0 0 {name=l166 lab=PSTAGE2}
C {lab_pin.sym} 4640 130 0 0 {name=l167 lab=PCORE}
C {lab_pin.sym} 4640 100 0 0 {name=l168 lab=VDDA}
T {W/L 2/0.5: thick oxide, source at VDDA} 4680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4620 300 0 0 {name=MNPD3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4640 270 0 0 {name=l169 lab=PCORE}
C {lab_pin.sym} 4600 300 0 0 {name=l170 lab=PSTAGE2}
C {lab_pin.sym} 4640 330 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 4640 300 0 0 {name=l172 lab=VSS}
T {W/L 1/0.5: thick oxide takes the gate-rail swing} 4680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 -300 0 0 {name=MP1 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5060 -330 0 0 {name=l173 lab=VDDA}
C {lab_pin.sym} 5020 -300 0 0 {name=l174 lab=PCORE}
C {lab_pin.sym} 5060 -270 0 0 {name=l175 lab=PCORE_B}
C {lab_pin.sym} 5060 -300 0 0 {name=l176 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 5100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 -100 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5060 -130 0 0 {name=l177 lab=PCORE_B}
C {lab_pin.sym} 5020 -100 0 0 {name=l178 lab=PCORE}
C {lab_pin.sym} 5060 -70 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 5060 -100 0 0 {name=l180 lab=VSS}
T {W/L 1/0.15: logic} 5100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 100 0 0 {name=MP2A W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5060 70 0 0 {name=l181 lab=VDDA}
C {lab_pin.sym} 5020 100 0 0 {name=l182 lab=NCORE}
C {lab_pin.sym} 5060 130 0 0 {name=l183 lab=CLOSED_STACK}
C {lab_pin.sym} 5060 100 0 0 {name=l184 lab=VDDA}
T {W/L 4/0.35: stacked pull-up} 5100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 300 0 0 {name=MP2B W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5060 270 0 0 {name=l185 lab=CLOSED_STACK}
C {lab_pin.sym} 5020 300 0 0 {name=l186 lab=PCORE_B}
C {lab_pin.sym} 5060 330 0 0 {name=l187 lab=CLOSED}
C {lab_pin.sym} 5060 300 0 0 {name=l188 lab=VDDA}
T {W/L 4/0.35: as MP2A} 5100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 -300 0 0 {name=MN2A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5480 -330 0 0 {name=l189 lab=CLOSED}
C {lab_pin.sym} 5440 -300 0 0 {name=l190 lab=NCORE}
C {lab_pin.sym} 5480 -270 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 5480 -300 0 0 {name=l192 lab=VSS}
T {W/L 1/0.15: single pull-down} 5520 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5460 -100 0 0 {name=MN2B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5480 -130 0 0 {name=l193 lab=CLOSED}
C {lab_pin.sym} 5440 -100 0 0 {name=l194 lab=PCORE_B}
C {lab_pin.sym} 5480 -70 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 5480 -100 0 0 {name=l196 lab=VSS}
T {W/L 1/0.15: as MN2A} 5520 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5880 -300 0 0 {name=MN3 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5900 -330 0 0 {name=l197 lab=SETTLE_RAMP}
C {lab_pin.sym} 5860 -300 0 0 {name=l198 lab=CLOSED}
C {lab_pin.sym} 5900 -270 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 5900 -300 0 0 {name=l200 lab=VSS}
T {W/L 0.5/2: weak, sets the reset delay} 5940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5880 -100 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5900 -130 0 0 {name=l201 lab=VDDA}
C {lab_pin.sym} 5860 -100 0 0 {name=l202 lab=CLOSED}
C {lab_pin.sym} 5900 -70 0 0 {name=l203 lab=SETTLE_RAMP}
C {lab_pin.sym} 5900 -100 0 0 {name=l204 lab=VDDA}
T {W/L 2/1: weak, sets the reset delay} 5940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5880 100 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 5880 70 0 0 {name=l205 lab=SETTLE_RAMP}
C {lab_pin.sym} 5880 130 0 0 {name=l206 lab=VSS}
T {MIM 20 x 20: latch settling time before reset} 5940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -300 0 0 {name=MP4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 -330 0 0 {name=l207 lab=VDDA}
C {lab_pin.sym} 6280 -300 0 0 {name=l208 lab=SETTLE_RAMP}
C {lab_pin.sym} 6320 -270 0 0 {name=l209 lab=SETTLED}
C {lab_pin.sym} 6320 -300 0 0 {name=l210 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 6360 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 -100 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 -130 0 0 {name=l211 lab=SETTLED}
C {lab_pin.sym} 6280 -100 0 0 {name=l212 lab=SETTLE_RAMP}
C {lab_pin.sym} 6320 -70 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 6320 -100 0 0 {name=l214 lab=VSS}
T {W/L 1/0.15: squares the ramp} 6360 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 100 0 0 {name=MP12 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 70 0 0 {name=l215 lab=VDDA}
C {lab_pin.sym} 6280 100 0 0 {name=l216 lab=SETTLED}
C {lab_pin.sym} 6320 130 0 0 {name=l217 lab=SETTLED_B}
C {lab_pin.sym} 6320 100 0 0 {name=l218 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 6360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 300 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6320 270 0 0 {name=l219 lab=SETTLED_B}
C {lab_pin.sym} 6280 300 0 0 {name=l220 lab=SETTLED}
C {lab_pin.sym} 6320 330 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 6320 300 0 0 {name=l222 lab=VSS}
T {W/L 1/0.15: logic} 6360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6720 -300 0 0 {name=MP51 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6740 -330 0 0 {name=l223 lab=VDDA}
C {lab_pin.sym} 6700 -300 0 0 {name=l224 lab=EN}
C {lab_pin.sym} 6740 -270 0 0 {name=l225 lab=STROBE_B}
C {lab_pin.sym} 6740 -300 0 0 {name=l226 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 6780 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6720 -100 0 0 {name=MP52 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6740 -130 0 0 {name=l227 lab=VDDA}
C {lab_pin.sym} 6700 -100 0 0 {name=l228 lab=CLOSED}
C {lab_pin.sym} 6740 -70 0 0 {name=l229 lab=STROBE_B}
C {lab_pin.sym} 6740 -100 0 0 {name=l230 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 6780 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6720 100 0 0 {name=MP53 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6740 70 0 0 {name=l231 lab=VDDA}
C {lab_pin.sym} 6700 100 0 0 {name=l232 lab=SETTLED_B}
C {lab_pin.sym} 6740 130 0 0 {name=l233 lab=STROBE_B}
C {lab_pin.sym} 6740 100 0 0 {name=l234 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 6780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6720 300 0 0 {name=MN51 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6740 270 0 0 {name=l235 lab=STROBE_B}
C {lab_pin.sym} 6700 300 0 0 {name=l236 lab=EN}
C {lab_pin.sym} 6740 330 0 0 {name=l237 lab=STROBE_B_STACK1}
C {lab_pin.sym} 6740 300 0 0 {name=l238 lab=VSS}
T {W/L 3/0.15: stack of three} 6780 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7140 -300 0 0 {name=MN52 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7160 -330 0 0 {name=l239 lab=STROBE_B_STACK1}
C {lab_pin.sym} 7120 -300 0 0 {name=l240 lab=CLOSED}
C {lab_pin.sym} 7160 -270 0 0 {name=l241 lab=STROBE_B_STACK2}
C {lab_pin.sym} 7160 -300 0 0 {name=l242 lab=VSS}
T {W/L 3/0.15: stack of three} 7200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7140 -100 0 0 {name=MN53 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7160 -130 0 0 {name=l243 lab=STROBE_B_STACK2}
C {lab_pin.sym} 7120 -100 0 0 {name=l244 lab=SETTLED_B}
C {lab_pin.sym} 7160 -70 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 7160 -100 0 0 {name=l246 lab=VSS}
T {W/L 3/0.15: stack of three} 7200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7560 -300 0 0 {name=MP6 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7580 -330 0 0 {name=l247 lab=VDDA}
C {lab_pin.sym} 7540 -300 0 0 {name=l248 lab=STROBE_B}
C {lab_pin.sym} 7580 -270 0 0 {name=l249 lab=STROBE}
C {lab_pin.sym} 7580 -300 0 0 {name=l250 lab=VDDA}
T {W/L 4/0.35: L 0.35 keeps ff leakage at pA} 7620 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7560 -100 0 0 {name=MN6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7580 -130 0 0 {name=l251 lab=STROBE}
C {lab_pin.sym} 7540 -100 0 0 {name=l252 lab=STROBE_B}
C {lab_pin.sym} 7580 -70 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 7580 -100 0 0 {name=l254 lab=VSS}
T {W/L 2/0.15: drives the comparator clock} 7620 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7560 100 0 0 {name=MP7A W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7580 70 0 0 {name=l255 lab=VDDA}
C {lab_pin.sym} 7540 100 0 0 {name=l256 lab=WINN}
C {lab_pin.sym} 7580 130 0 0 {name=l257 lab=WINDOW_OFF_STACK}
C {lab_pin.sym} 7580 100 0 0 {name=l258 lab=VDDA}
T {W/L 4/0.35: stacked pull-up} 7620 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7560 300 0 0 {name=MP7B W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 7580 270 0 0 {name=l259 lab=WINDOW_OFF_STACK}
C {lab_pin.sym} 7540 300 0 0 {name=l260 lab=WINP}
C {lab_pin.sym} 7580 330 0 0 {name=l261 lab=WINDOW_OFF}
C {lab_pin.sym} 7580 300 0 0 {name=l262 lab=VDDA}
T {W/L 4/0.35: as MP7A} 7620 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7980 -300 0 0 {name=MN7A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8000 -330 0 0 {name=l263 lab=WINDOW_OFF}
C {lab_pin.sym} 7960 -300 0 0 {name=l264 lab=WINN}
C {lab_pin.sym} 8000 -270 0 0 {name=l265 lab=VSS}
C {lab_pin.sym} 8000 -300 0 0 {name=l266 lab=VSS}
T {W/L 1/0.15: single pull-down} 8040 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7980 -100 0 0 {name=MN7B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8000 -130 0 0 {name=l267 lab=WINDOW_OFF}
C {lab_pin.sym} 7960 -100 0 0 {name=l268 lab=WINP}
C {lab_pin.sym} 8000 -70 0 0 {name=l269 lab=VSS}
C {lab_pin.sym} 8000 -100 0 0 {name=l270 lab=VSS}
T {W/L 1/0.15: as MN7A} 8040 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -300 0 0 {name=MP8A W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8420 -330 0 0 {name=l271 lab=VDDA}
C {lab_pin.sym} 8380 -300 0 0 {name=l272 lab=SETTLED}
C {lab_pin.sym} 8420 -270 0 0 {name=l273 lab=HOLD}
C {lab_pin.sym} 8420 -300 0 0 {name=l274 lab=VDDA}
T {W/L 1/0.35: L 0.35 keeps ff leakage at pA} 8460 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 -100 0 0 {name=MP8B W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8420 -130 0 0 {name=l275 lab=VDDA}
C {lab_pin.sym} 8380 -100 0 0 {name=l276 lab=WINDOW_OFF}
C {lab_pin.sym} 8420 -70 0 0 {name=l277 lab=HOLD}
C {lab_pin.sym} 8420 -100 0 0 {name=l278 lab=VDDA}
T {W/L 1/0.35: as MP8A} 8460 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 100 0 0 {name=MN8A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8420 70 0 0 {name=l279 lab=HOLD}
C {lab_pin.sym} 8380 100 0 0 {name=l280 lab=SETTLED}
C {lab_pin.sym} 8420 130 0 0 {name=l281 lab=HOLD_STACK}
C {lab_pin.sym} 8420 100 0 0 {name=l282 lab=VSS}
T {W/L 2/0.15: stacked, twice the inverter} 8460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 300 0 0 {name=MN8B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8420 270 0 0 {name=l283 lab=HOLD_STACK}
C {lab_pin.sym} 8380 300 0 0 {name=l284 lab=WINDOW_OFF}
C {lab_pin.sym} 8420 330 0 0 {name=l285 lab=VSS}
C {lab_pin.sym} 8420 300 0 0 {name=l286 lab=VSS}
T {W/L 2/0.15: as MN8A} 8460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8820 -300 0 0 {name=MP9A W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8840 -330 0 0 {name=l287 lab=VDDA}
C {lab_pin.sym} 8800 -300 0 0 {name=l288 lab=EN}
C {lab_pin.sym} 8840 -270 0 0 {name=l289 lab=RST_INT}
C {lab_pin.sym} 8840 -300 0 0 {name=l290 lab=VDDA}
T {W/L 1/0.35: L 0.35 keeps ff leakage at pA} 8880 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8820 -100 0 0 {name=MP9B W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8840 -130 0 0 {name=l291 lab=VDDA}
C {lab_pin.sym} 8800 -100 0 0 {name=l292 lab=HOLD}
C {lab_pin.sym} 8840 -70 0 0 {name=l293 lab=RST_INT}
C {lab_pin.sym} 8840 -100 0 0 {name=l294 lab=VDDA}
T {W/L 1/0.35: as MP9A} 8880 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8820 100 0 0 {name=MN9A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8840 70 0 0 {name=l295 lab=RST_INT}
C {lab_pin.sym} 8800 100 0 0 {name=l296 lab=EN}
C {lab_pin.sym} 8840 130 0 0 {name=l297 lab=RST_INT_STACK}
C {lab_pin.sym} 8840 100 0 0 {name=l298 lab=VSS}
T {W/L 2/0.15: stacked, twice the inverter} 8880 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8820 300 0 0 {name=MN9B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 8840 270 0 0 {name=l299 lab=RST_INT_STACK}
C {lab_pin.sym} 8800 300 0 0 {name=l300 lab=HOLD}
C {lab_pin.sym} 8840 330 0 0 {name=l301 lab=VSS}
C {lab_pin.sym} 8840 300 0 0 {name=l302 lab=VSS}
T {W/L 2/0.15: as MN9A} 8880 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9240 -300 0 0 {name=MP10 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9260 -330 0 0 {name=l303 lab=VDDA}
C {lab_pin.sym} 9220 -300 0 0 {name=l304 lab=RST_INT}
C {lab_pin.sym} 9260 -270 0 0 {name=l305 lab=RST_INT_B}
C {lab_pin.sym} 9260 -300 0 0 {name=l306 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 9300 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9240 -100 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9260 -130 0 0 {name=l307 lab=RST_INT_B}
C {lab_pin.sym} 9220 -100 0 0 {name=l308 lab=RST_INT}
C {lab_pin.sym} 9260 -70 0 0 {name=l309 lab=VSS}
C {lab_pin.sym} 9260 -100 0 0 {name=l310 lab=VSS}
T {W/L 1/0.15: buffer} 9300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9240 100 0 0 {name=MP11 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9260 70 0 0 {name=l311 lab=VDDA}
C {lab_pin.sym} 9220 100 0 0 {name=l312 lab=RST_INT_B}
C {lab_pin.sym} 9260 130 0 0 {name=l313 lab=RST}
C {lab_pin.sym} 9260 100 0 0 {name=l314 lab=VDDA}
T {W/L 4/0.35: L 0.35 keeps ff leakage at pA} 9300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9240 300 0 0 {name=MN11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 9260 270 0 0 {name=l315 lab=RST}
C {lab_pin.sym} 9220 300 0 0 {name=l316 lab=RST_INT_B}
C {lab_pin.sym} 9260 330 0 0 {name=l317 lab=VSS}
C {lab_pin.sym} 9260 300 0 0 {name=l318 lab=VSS}
T {W/L 2/0.15: drives four reset gates} 9300 260 0 0 0.2 0.2 {}
C {capa.sym} 800 900 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 800 870 0 0 {name=l319 lab=CLOSED}
C {lab_pin.sym} 800 930 0 0 {name=l320 lab=VSS}
T {wire load} 860 890 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VGATE}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=WINN}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=WINP}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=EN}
C {opin.sym} -400 -340 0 0 {name=p7 lab=STROBE}
C {opin.sym} -400 -320 0 0 {name=p8 lab=RST}
