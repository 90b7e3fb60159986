v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock-loss one-shot} -600 -400 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=CLK_N}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=CLK}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDDA}
T {W/L 1/0.35: logic inverter} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=CLK_N}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=CLK}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {W/L 0.5/0.15: logic inverter} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ISRC}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=ISRC}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {W/L 4/1: 5 uA bias diode} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=ISRC}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=EN_N}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {W/L 1/0.15: bias line low in power-down} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=RAMP_A}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=ISRC}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {W/L 0.42/16: about 45 nA ramp sink} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=RAMP_B}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=ISRC}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {W/L 0.42/16: about 45 nA ramp sink} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M9 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=RAMP_A}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=CLK_N}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=VDDA}
T {W/L 1/0.35: ramp A reset} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M10 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 290 0 0 {name=l37 lab=RAMP_B}
C {lab_pin.sym} 320 230 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 280 260 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} 320 260 0 0 {name=l40 lab=VDDA}
T {W/L 1/0.35: ramp B reset} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M11 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 290 0 0 {name=l41 lab=RAMP_A}
C {lab_pin.sym} 620 230 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 580 260 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 620 260 0 0 {name=l44 lab=VDDA}
T {W/L 1/0.35: ramp held high in power-down} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M12 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 290 0 0 {name=l45 lab=RAMP_B}
C {lab_pin.sym} 920 230 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 880 260 0 0 {name=l47 lab=EN}
C {lab_pin.sym} 920 260 0 0 {name=l48 lab=VDDA}
T {W/L 1/0.35: ramp held high in power-down} 940 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l49 lab=RAMP_A}
C {lab_pin.sym} 1200 290 0 0 {name=l50 lab=VSS}
T {1 x 1.25 pF: 25 us to the trip point} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=C2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 230 0 0 {name=l51 lab=RAMP_B}
C {lab_pin.sym} 1500 290 0 0 {name=l52 lab=VSS}
T {1 x 1.25 pF: 25 us to the trip point} 1540 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 290 0 0 {name=l53 lab=TRIPPED}
C {lab_pin.sym} 1820 230 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 1780 260 0 0 {name=l55 lab=RAMP_A}
C {lab_pin.sym} 1820 260 0 0 {name=l56 lab=VDDA}
T {W/L 0.42/1: slow input, long channel limits crowbar current} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=M14 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 290 0 0 {name=l57 lab=TRIPPED}
C {lab_pin.sym} 2120 230 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 2080 260 0 0 {name=l59 lab=RAMP_B}
C {lab_pin.sym} 2120 260 0 0 {name=l60 lab=VDDA}
T {W/L 0.42/1: slow input, long channel limits crowbar current} 2140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M15 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 0 {name=l61 lab=TRIPPED}
C {lab_pin.sym} 20 550 0 0 {name=l62 lab=TRIP_STACK}
C {lab_pin.sym} -20 520 0 0 {name=l63 lab=RAMP_A}
C {lab_pin.sym} 20 520 0 0 {name=l64 lab=VSS}
T {W/L 0.42/1: NAND pull-down} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 490 0 0 {name=l65 lab=TRIP_STACK}
C {lab_pin.sym} 320 550 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 280 520 0 0 {name=l67 lab=RAMP_B}
C {lab_pin.sym} 320 520 0 0 {name=l68 lab=VSS}
T {W/L 0.42/1: NAND pull-down} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M17 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 550 0 0 {name=l69 lab=LOSS_N}
C {lab_pin.sym} 620 490 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 580 520 0 0 {name=l71 lab=TRIPPED}
C {lab_pin.sym} 620 520 0 0 {name=l72 lab=VDDA}
T {W/L 1/0.35: NAND with EN} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M18 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 550 0 0 {name=l73 lab=LOSS_N}
C {lab_pin.sym} 920 490 0 0 {name=l74 lab=VDDA}
C {lab_pin.sym} 880 520 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 920 520 0 0 {name=l76 lab=VDDA}
T {W/L 1/0.35: NAND with EN} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 490 0 0 {name=l77 lab=LOSS_N}
C {lab_pin.sym} 1220 550 0 0 {name=l78 lab=LOSS_STACK}
C {lab_pin.sym} 1180 520 0 0 {name=l79 lab=TRIPPED}
C {lab_pin.sym} 1220 520 0 0 {name=l80 lab=VSS}
T {W/L 1/0.15: NAND with EN} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 490 0 0 {name=l81 lab=LOSS_STACK}
C {lab_pin.sym} 1520 550 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1480 520 0 0 {name=l83 lab=EN}
C {lab_pin.sym} 1520 520 0 0 {name=l84 lab=VSS}
T {W/L 1/0.15: NAND with EN} 1540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=M21 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 550 0 0 {name=l85 lab=LOSS}
C {lab_pin.sym} 1820 490 0 0 {name=l86 lab=VDDA}
C {lab_pin.sym} 1780 520 0 0 {name=l87 lab=LOSS_N}
C {lab_pin.sym} 1820 520 0 0 {name=l88 lab=VDDA}
T {W/L 2/0.35: output driver} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 490 0 0 {name=l89 lab=LOSS}
C {lab_pin.sym} 2120 550 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 2080 520 0 0 {name=l91 lab=LOSS_N}
C {lab_pin.sym} 2120 520 0 0 {name=l92 lab=VSS}
T {W/L 1/0.15: output driver} 2140 560 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=EN}
C {opin.sym} -400 -120 0 0 {name=p5 lab=LOSS}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ISRC}
T {wire loads, estimated} -200 870 0 0 0.2 0.2 {}
C {capa.sym} 0 950 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 920 0 0 {name=l93 lab=EN_N}
C {lab_pin.sym} 0 980 0 0 {name=l94 lab=VSS}
C {capa.sym} 150 950 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 150 920 0 0 {name=l95 lab=CLK_N}
C {lab_pin.sym} 150 980 0 0 {name=l96 lab=VSS}
C {capa.sym} 300 950 0 0 {name=CW3 value=3f}
C {lab_pin.sym} 300 920 0 0 {name=l97 lab=RAMP_A}
C {lab_pin.sym} 300 980 0 0 {name=l98 lab=VSS}
C {capa.sym} 450 950 0 0 {name=CW4 value=3f}
C {lab_pin.sym} 450 920 0 0 {name=l99 lab=RAMP_B}
C {lab_pin.sym} 450 980 0 0 {name=l100 lab=VSS}
C {capa.sym} 600 950 0 0 {name=CW5 value=2f}
C {lab_pin.sym} 600 920 0 0 {name=l101 lab=TRIPPED}
C {lab_pin.sym} 600 980 0 0 {name=l102 lab=VSS}
C {capa.sym} 750 950 0 0 {name=CW6 value=1f}
C {lab_pin.sym} 750 920 0 0 {name=l103 lab=TRIP_STACK}
C {lab_pin.sym} 750 980 0 0 {name=l104 lab=VSS}
C {capa.sym} 900 950 0 0 {name=CW7 value=2f}
C {lab_pin.sym} 900 920 0 0 {name=l105 lab=LOSS_N}
C {lab_pin.sym} 900 980 0 0 {name=l106 lab=VSS}
C {capa.sym} 1050 950 0 0 {name=CW8 value=1f}
C {lab_pin.sym} 1050 920 0 0 {name=l107 lab=LOSS_STACK}
C {lab_pin.sym} 1050 980 0 0 {name=l108 lab=VSS}
C {capa.sym} 1200 950 0 0 {name=CW9 value=10f}
C {lab_pin.sym} 1200 920 0 0 {name=l109 lab=LOSS}
C {lab_pin.sym} 1200 980 0 0 {name=l110 lab=VSS}
