tapcoiltune first 40 us of the lock bench at a 5 ns maximum step

.include lib/lock_body.spice

* the analysis runs in the control block, so that ngspice runs it once
.control
set num_threads=1
save v(clk) v(dr) v(vmid) v(code) v(xdut.xcore.gaten) v(xdut.xcore.gatep)
save v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.vhalf)
save v(xdut.reln) v(xdut.relp) v(xdut.heldn) v(xdut.heldp) v(xdut.strobe)
tran 5n 40u
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(clk) v(dr) v(xdut.xcore.gaten) v(xdut.xcore.gatep) v(vmid) v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.vhalf) v(code) v(xdut.reln) v(xdut.relp) v(xdut.heldn) v(xdut.heldp) v(xdut.strobe)
rusage all
quit
.endc

.end
