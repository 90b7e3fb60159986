v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS bank switch} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 W=420 L=0.5 nf=28 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=SWN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VMID}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W/L 420/0.5: 8.3 ohm at ss with Vgs 2.25 V, 15 um fingers} 60 -40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=SWN}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VMID}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=G}
C {iopin.sym} -400 -400 0 0 {name=p4 lab=VSS}
