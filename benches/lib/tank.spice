* External tank of the benches

* Coil and its loss less the driver and switch resistance (about 11 ohm), 131 ohm in all
.subckt tank DR VC T SWN SWP VMID il0=0
ltank DR coil 1m ic={il0}
rtank coil VC 120
cfix VC T 2n
cn T SWN 6n
cp T SWP 6n
cmid VMID 0 1u
* T has no other DC path, so a board resistor holds its mean at VMID
rhold T VMID 10meg
.ends tank
