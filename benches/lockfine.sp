tapcoiltune lock bench at a 5 ns maximum step and a tenfold tighter reltol

.include lib/lock_body.spice

.option reltol=1e-4

.param tstop=250u

.meas tran code_final find v(code) at={tstop}
.meas tran node_min_v min v(t) from={tstop-64u} to={tstop}

* the analysis runs in the control block, so that ngspice runs it once
.control
set num_threads=1
save v(dr) v(vc) v(t) v(clk) v(vmid) v(code) v(xdut.xcore.gaten) v(xdut.xcore.gatep)
save v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.vhalf)
save v(xdut.reln) v(xdut.relp) v(xdut.heldn) v(xdut.heldp) v(xdut.strobe)
tran 5n 250u
wrdata tank.txt v(dr) v(vc)
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(clk) v(dr) v(xdut.xcore.gaten) v(xdut.xcore.gatep) v(vmid) v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.vhalf) v(code) v(xdut.reln) v(xdut.relp) v(xdut.heldn) v(xdut.heldp) v(xdut.strobe)
* print the run time, then leave before batch mode evaluates the measures a second time
rusage all
quit
.endc

.end
