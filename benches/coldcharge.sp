tapcoiltune cold start: rails ramped, first 2 ms of the VMID charge from 0 V

.param freq=125k
.param rail0=0
.param tramp=10u
.param trst=20u
.param tstop=2m

* clock with 2 ns edges, running from time zero
vclk clk_source 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})

.model ttune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ttune_logic.vvp"]
.include lib/cold.spice

* charger on with the drive held, VMID rising from 0 V
.meas tran t_charge_on when v(xdut.chg)='vdd/2' rise=1
.meas tran charge_on_us param='t_charge_on*1e6'
.meas tran vmid_1ms find v(vmid) at=1m
.meas tran vmid_2ms find v(vmid) at={tstop-10n}
.meas tran vmid_share_2ms param='vmid_2ms/(vgate/2)'
.meas tran drive_max_v max v(dr) from={trst}
.meas tran run_max_v max v(xdut.run) from={trst}

* The drive is held through the charge, so edge timing does not matter here and a 200 ns step
* serves. A whole-circuit run of the 65 ms charge would take hours: the output-stage bench
* charges VMID to 2% alone, and the coldlock deck runs the release at 10 ns.
.control
set num_threads=1
save v(dr) v(t) v(swn) v(swp) v(vmid) v(code) v(xdut.chg) v(xdut.run) i(vgate)
tran 200n 2m
rusage all
quit
.endc

.end
