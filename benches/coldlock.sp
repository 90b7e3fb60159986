tapcoiltune first wake after reset with VMID charged, lock from the reset code

.param freq=125k
.param rail0=1
.param tramp=10u
.param trst=20u

* clock with 2 ns edges, running from time zero
vclk clk_source 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})

* The logic is built with a 4-cycle charge, and VMID, T and both switch nodes start at VGATE/2,
* where the 8192-cycle charge leaves them (the output-stage bench charges VMID to 2% in 27 to
* 38 ms), because a 10 ns step could not carry the 65 ms charge in one run.
.model ttune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ttune_logic_charge4.vvp"]
.include lib/cold.spice
.ic v(vmid)={vgate/2} v(t)={vgate/2} v(swn)={vgate/2} v(swp)={vgate/2}

* drive release, then lock from the reset code
.meas tran t_run when v(xdut.run)='vdd/2' rise=1
.meas tran run_us param='t_run*1e6'
.meas tran code_final find v(code) at=599.99u

.control
set num_threads=1
save v(dr) v(vc) v(t) v(swn) v(swp) v(vmid) v(code) v(xdut.run) v(xdut.chg)
tran 10n 600u
wrdata tank.txt v(dr) v(vc)
rusage all
quit
.endc

.end
