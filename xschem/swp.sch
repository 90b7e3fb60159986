v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS bank switch} -400 -560 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP1 W=20 L=0.5 nf=4 mult=100 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VMID}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=SWP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VGATE}
T {100 x W/L 20/0.5: 8.3 ohm at ss with Vsg 2.25 V; no single kit bin is 2000 um wide} 60 -40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -460 0 0 {name=p1 lab=SWP}
C {iopin.sym} -400 -440 0 0 {name=p2 lab=VMID}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=G}
C {iopin.sym} -400 -400 0 0 {name=p4 lab=VGATE}
