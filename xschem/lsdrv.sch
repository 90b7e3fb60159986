v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drive-rail level shifter with matched delay} -400 -560 0 0 0.5 0.5 {}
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
T {W/L 1/0.15: logic} 480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MP3 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -330 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 820 -300 0 0 {name=l26 lab=GATED_B}
C {lab_pin.sym} 860 -270 0 0 {name=l27 lab=CHARGE_RISE}
C {lab_pin.sym} 860 -300 0 0 {name=l28 lab=VDDA}
T {W/L 8/0.35: under 3 kohm at ss, small against R1} 900 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -100 0 0 {name=MN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -130 0 0 {name=l29 lab=RAMP_RISE}
C {lab_pin.sym} 820 -100 0 0 {name=l30 lab=GATED_B}
C {lab_pin.sym} 860 -70 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 860 -100 0 0 {name=l32 lab=VSS}
T {W/L 1/0.15: resets C1 within 2 ns} 900 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 100 0 0 {name=R1 W=0.5 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 70 0 0 {name=l33 lab=CHARGE_RISE}
C {lab_pin.sym} 840 130 0 0 {name=l34 lab=RAMP_RISE}
C {lab_pin.sym} 820 100 0 0 {name=l35 lab=VSS}
T {W/L 0.5/107: 69 kohm, DR rise on the NMOS window centre behind the drawn slice core} 900 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 300 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l36 lab=RAMP_RISE}
C {lab_pin.sym} 840 330 0 0 {name=l37 lab=VSS}
T {MIM 25 x 25: RC 93 ns, 52 ns to the trip point} 900 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MP4 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -330 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 1240 -300 0 0 {name=l39 lab=RAMP_RISE}
C {lab_pin.sym} 1280 -270 0 0 {name=l40 lab=SET_B}
C {lab_pin.sym} 1280 -300 0 0 {name=l41 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 1320 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -130 0 0 {name=l42 lab=SET_B}
C {lab_pin.sym} 1240 -100 0 0 {name=l43 lab=RAMP_RISE}
C {lab_pin.sym} 1280 -70 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1280 -100 0 0 {name=l45 lab=VSS}
T {W/L 1/0.15: trips at 0.45 VDDA on the ramp} 1320 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -300 0 0 {name=MP5 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -330 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 1660 -300 0 0 {name=l47 lab=GATED}
C {lab_pin.sym} 1700 -270 0 0 {name=l48 lab=CHARGE_FALL}
C {lab_pin.sym} 1700 -300 0 0 {name=l49 lab=VDDA}
T {W/L 8/0.35: under 3 kohm at ss, small against R2} 1740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -100 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -130 0 0 {name=l50 lab=RAMP_FALL}
C {lab_pin.sym} 1660 -100 0 0 {name=l51 lab=GATED}
C {lab_pin.sym} 1700 -70 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1700 -100 0 0 {name=l53 lab=VSS}
T {W/L 1/0.15: resets C2 within 2 ns} 1740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 100 0 0 {name=R2 W=0.5 L=106 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 70 0 0 {name=l54 lab=CHARGE_FALL}
C {lab_pin.sym} 1680 130 0 0 {name=l55 lab=RAMP_FALL}
C {lab_pin.sym} 1660 100 0 0 {name=l56 lab=VSS}
T {W/L 0.5/106: 68 kohm, DR fall on the PMOS window centre behind the drawn slice core} 1740 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 300 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 0 {name=l57 lab=RAMP_FALL}
C {lab_pin.sym} 1680 330 0 0 {name=l58 lab=VSS}
T {MIM 25 x 25: RC 92 ns, 51 ns to the trip point} 1740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=MP6 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -330 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 2080 -300 0 0 {name=l60 lab=RAMP_FALL}
C {lab_pin.sym} 2120 -270 0 0 {name=l61 lab=RESET_B}
C {lab_pin.sym} 2120 -300 0 0 {name=l62 lab=VDDA}
T {W/L 2/0.35: L 0.35 keeps ff leakage at pA} 2160 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -130 0 0 {name=l63 lab=RESET_B}
C {lab_pin.sym} 2080 -100 0 0 {name=l64 lab=RAMP_FALL}
C {lab_pin.sym} 2120 -70 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 2120 -100 0 0 {name=l66 lab=VSS}
T {W/L 1/0.15: trips at 0.45 VDDA on the ramp} 2160 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -300 0 0 {name=MP7A W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -330 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 2500 -300 0 0 {name=l68 lab=SET_B}
C {lab_pin.sym} 2540 -270 0 0 {name=l69 lab=DELAYED}
C {lab_pin.sym} 2540 -300 0 0 {name=l70 lab=VDDA}
T {W/L 1/0.35: L 0.35 keeps ff leakage at pA} 2580 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -100 0 0 {name=MP7B W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -130 0 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 2500 -100 0 0 {name=l72 lab=DELAYED_B}
C {lab_pin.sym} 2540 -70 0 0 {name=l73 lab=DELAYED}
C {lab_pin.sym} 2540 -100 0 0 {name=l74 lab=VDDA}
T {W/L 1/0.35: as MP7A} 2580 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 100 0 0 {name=MN7A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 70 0 0 {name=l75 lab=DELAYED}
C {lab_pin.sym} 2500 100 0 0 {name=l76 lab=SET_B}
C {lab_pin.sym} 2540 130 0 0 {name=l77 lab=DELAYED_STACK}
C {lab_pin.sym} 2540 100 0 0 {name=l78 lab=VSS}
T {W/L 2/0.15: stacked, twice the inverter} 2580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 300 0 0 {name=MN7B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 270 0 0 {name=l79 lab=DELAYED_STACK}
C {lab_pin.sym} 2500 300 0 0 {name=l80 lab=DELAYED_B}
C {lab_pin.sym} 2540 330 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 2540 300 0 0 {name=l82 lab=VSS}
T {W/L 2/0.15: as MN7A} 2580 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -300 0 0 {name=MP8A W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 -330 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 2920 -300 0 0 {name=l84 lab=RESET_B}
C {lab_pin.sym} 2960 -270 0 0 {name=l85 lab=DELAYED_B}
C {lab_pin.sym} 2960 -300 0 0 {name=l86 lab=VDDA}
T {W/L 1/0.35: L 0.35 keeps ff leakage at pA} 3000 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -100 0 0 {name=MP8B W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 -130 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 2920 -100 0 0 {name=l88 lab=DELAYED}
C {lab_pin.sym} 2960 -70 0 0 {name=l89 lab=DELAYED_B}
C {lab_pin.sym} 2960 -100 0 0 {name=l90 lab=VDDA}
T {W/L 1/0.35: as MP8A} 3000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 100 0 0 {name=MN8A W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 70 0 0 {name=l91 lab=DELAYED_B}
C {lab_pin.sym} 2920 100 0 0 {name=l92 lab=RESET_B}
C {lab_pin.sym} 2960 130 0 0 {name=l93 lab=DELAYED_B_STACK}
C {lab_pin.sym} 2960 100 0 0 {name=l94 lab=VSS}
T {W/L 2/0.15: stacked, twice the inverter} 3000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 300 0 0 {name=MN8B W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2960 270 0 0 {name=l95 lab=DELAYED_B_STACK}
C {lab_pin.sym} 2920 300 0 0 {name=l96 lab=DELAYED}
C {lab_pin.sym} 2960 330 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2960 300 0 0 {name=l98 lab=VSS}
T {W/L 2/0.15: as MN8A} 3000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -300 0 0 {name=MN21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -330 0 0 {name=l99 lab=NODE_A}
C {lab_pin.sym} 3340 -300 0 0 {name=l100 lab=DELAYED}
C {lab_pin.sym} 3380 -270 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 3380 -300 0 0 {name=l102 lab=VSS}
T {W/L 2/0.15: wins over MP21 at 1.62 V} 3420 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -100 0 0 {name=MN22 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -130 0 0 {name=l103 lab=NODE_B}
C {lab_pin.sym} 3340 -100 0 0 {name=l104 lab=DELAYED_B}
C {lab_pin.sym} 3380 -70 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 3380 -100 0 0 {name=l106 lab=VSS}
T {W/L 2/0.15: as MN21} 3420 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3360 100 0 0 {name=MP21 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 70 0 0 {name=l107 lab=VDRV}
C {lab_pin.sym} 3340 100 0 0 {name=l108 lab=NODE_B}
C {lab_pin.sym} 3380 130 0 0 {name=l109 lab=NODE_A}
C {lab_pin.sym} 3380 100 0 0 {name=l110 lab=VDRV}
T {W/L 0.5/0.5: weak latch load, hvt for leakage} 3420 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3360 300 0 0 {name=MP22 W=0.5 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 270 0 0 {name=l111 lab=VDRV}
C {lab_pin.sym} 3340 300 0 0 {name=l112 lab=NODE_A}
C {lab_pin.sym} 3380 330 0 0 {name=l113 lab=NODE_B}
C {lab_pin.sym} 3380 300 0 0 {name=l114 lab=VDRV}
T {W/L 0.5/0.5: as MP21} 3420 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3780 -300 0 0 {name=MP23 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 -330 0 0 {name=l115 lab=VDRV}
C {lab_pin.sym} 3760 -300 0 0 {name=l116 lab=NODE_A}
C {lab_pin.sym} 3800 -270 0 0 {name=l117 lab=OUT}
C {lab_pin.sym} 3800 -300 0 0 {name=l118 lab=VDRV}
T {W/L 3/0.15: hvt for leakage} 3840 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 -100 0 0 {name=MN23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3800 -130 0 0 {name=l119 lab=OUT}
C {lab_pin.sym} 3760 -100 0 0 {name=l120 lab=NODE_A}
C {lab_pin.sym} 3800 -70 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 3800 -100 0 0 {name=l122 lab=VSS}
T {W/L 1/0.15: drives the class-D input} 3840 -140 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l123 lab=NODE_A}
C {lab_pin.sym} 0 630 0 0 {name=l124 lab=VSS}
T {wire load} 60 590 0 0 0.2 0.2 {}
C {capa.sym} 150 600 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 150 570 0 0 {name=l125 lab=NODE_B}
C {lab_pin.sym} 150 630 0 0 {name=l126 lab=VSS}
T {wire load} 210 590 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VDRV}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=IN}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=EN}
C {opin.sym} -400 -360 0 0 {name=p6 lab=OUT}
C {capa.sym} 0 1030 0 0 {name=CW3 value=2f}
C {lab_pin.sym} 0 1000 0 0 {name=l127 lab=GATED_B}
C {lab_pin.sym} 0 1060 0 0 {name=l128 lab=VSS}
C {capa.sym} 150 1030 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 150 1000 0 0 {name=l129 lab=GATED_B_STACK}
C {lab_pin.sym} 150 1060 0 0 {name=l130 lab=VSS}
C {capa.sym} 300 1030 0 0 {name=CW5 value=2f}
C {lab_pin.sym} 300 1000 0 0 {name=l131 lab=GATED}
C {lab_pin.sym} 300 1060 0 0 {name=l132 lab=VSS}
C {capa.sym} 450 1030 0 0 {name=CW6 value=2f}
C {lab_pin.sym} 450 1000 0 0 {name=l133 lab=CHARGE_RISE}
C {lab_pin.sym} 450 1060 0 0 {name=l134 lab=VSS}
C {capa.sym} 600 1030 0 0 {name=CW7 value=2f}
C {lab_pin.sym} 600 1000 0 0 {name=l135 lab=RAMP_RISE}
C {lab_pin.sym} 600 1060 0 0 {name=l136 lab=VSS}
C {capa.sym} 750 1030 0 0 {name=CW8 value=2f}
C {lab_pin.sym} 750 1000 0 0 {name=l137 lab=SET_B}
C {lab_pin.sym} 750 1060 0 0 {name=l138 lab=VSS}
C {capa.sym} 900 1030 0 0 {name=CW9 value=2f}
C {lab_pin.sym} 900 1000 0 0 {name=l139 lab=CHARGE_FALL}
C {lab_pin.sym} 900 1060 0 0 {name=l140 lab=VSS}
C {capa.sym} 1050 1030 0 0 {name=CW10 value=2f}
C {lab_pin.sym} 1050 1000 0 0 {name=l141 lab=RAMP_FALL}
C {lab_pin.sym} 1050 1060 0 0 {name=l142 lab=VSS}
C {capa.sym} 1200 1030 0 0 {name=CW11 value=2f}
C {lab_pin.sym} 1200 1000 0 0 {name=l143 lab=RESET_B}
C {lab_pin.sym} 1200 1060 0 0 {name=l144 lab=VSS}
C {capa.sym} 1350 1030 0 0 {name=CW12 value=2f}
C {lab_pin.sym} 1350 1000 0 0 {name=l145 lab=DELAYED}
C {lab_pin.sym} 1350 1060 0 0 {name=l146 lab=VSS}
C {capa.sym} 1500 1030 0 0 {name=CW13 value=1f}
C {lab_pin.sym} 1500 1000 0 0 {name=l147 lab=DELAYED_STACK}
C {lab_pin.sym} 1500 1060 0 0 {name=l148 lab=VSS}
C {capa.sym} 1650 1030 0 0 {name=CW14 value=2f}
C {lab_pin.sym} 1650 1000 0 0 {name=l149 lab=DELAYED_B}
C {lab_pin.sym} 1650 1060 0 0 {name=l150 lab=VSS}
C {capa.sym} 1800 1030 0 0 {name=CW15 value=1f}
C {lab_pin.sym} 1800 1000 0 0 {name=l151 lab=DELAYED_B_STACK}
C {lab_pin.sym} 1800 1060 0 0 {name=l152 lab=VSS}
C {capa.sym} 1950 1030 0 0 {name=CW16 value=5f}
C {lab_pin.sym} 1950 1000 0 0 {name=l153 lab=OUT}
C {lab_pin.sym} 1950 1060 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3360 500 0 0 {name=MPK W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 470 0 0 {name=l201 lab=VDRV}
C {lab_pin.sym} 3340 500 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 3380 530 0 0 {name=l203 lab=NODE_A}
C {lab_pin.sym} 3380 500 0 0 {name=l204 lab=VDRV}
T {W/L 0.42/8: about 1.5 uA keeper; the latch powers up with DR low while VDDA is still below the latch's threshold} 3420 460 0 0 0.2 0.2 {}
