* External tank of the benches

* Coil and its loss less the driver and switch resistance (about 11 ohm), 131 ohm in all.
* The operating point shorts the coil, so a source in series that steps to zero in 1 ns sets
* its starting current i0: with V_C held by an initial condition and the driver's low side
* carrying i0 through about rdrv, the source is -(v_c0 + i0 (120 + rdrv)).
.subckt tank DR VC T SWN SWP VMID i0=0 vc0=0 rdrv=6
ltank DR coil 1m
vkick coil loss pwl(0 {-vc0-i0*(120+rdrv)} 1n 0)
rtank loss VC 120
cfix VC T 2n
cn T SWN 6n
cp T SWP 6n
cmid VMID 0 1u
* T has no other DC path, so a board resistor holds its mean at VMID
rhold T VMID 10meg
.ends tank
