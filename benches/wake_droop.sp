tapcoiltune wake at 125 kHz from the state that a long power-down leaves

.param freq=125k
.param tdown='4/freq'
.param twake='17/freq'
.param tset='60u'
.param trelease='100u'
.param code0=lock_code_125
.param start_khz=125
.param sleep_ms=30

* clock with 2 ns edges through 50 ohm, mid-low at time zero
vclk clk_source 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})
rclk clk_source clk 50

* enable low for 100 us
ven en 0 pwl(0 {vdd} {tdown} {vdd} {tdown+2n} 0 {twake} 0 {twake+2n} {vdd})

.include lib/whole.spice

* drooped state after sleep_ms of power-down
* Only the charge on the triangle, filter and integrator capacitors droops: the code stays in
* flip-flops, VMID is held by its divider and the external 1 uF, and in power-down VTRI and HOLD
* are clamped to ground and AMPLIFIER_FIRST to VDDA. So bench-only switches set SUM, FILTER and
* INTEGRATOR to the values of benches/droop.sp at ff after sleep_ms, during the short power-down
* simulated here, and open 36 us before EN rises. The tables hold ff only: run the deck at ff.
* clock_stopped=1 takes the droop with the clock held low through the sleep (droop.sp with
* clock_pulses=41); the clock still runs in the short power-down simulated here.
.param clock_stopped=0
.param sum_running = 'sleep_ms < 0.5 ? 0.320859 : (sleep_ms < 2 ? 0.320302 : (sleep_ms < 5 ? 0.319164 : (sleep_ms < 20 ? 0.315234 : 0.304404)))'
.param filter_running = 'sleep_ms < 0.5 ? 0.414323 : (sleep_ms < 2 ? 0.412812 : (sleep_ms < 5 ? 0.409746 : (sleep_ms < 20 ? 0.399192 : 0.370497)))'
.param integrator_running = 'sleep_ms < 0.5 ? 0.919440 : (sleep_ms < 2 ? 0.919479 : (sleep_ms < 5 ? 0.919507 : (sleep_ms < 20 ? 0.919606 : 0.919885)))'
.param sum_stopped = 'sleep_ms < 0.5 ? 0.321128 : (sleep_ms < 2 ? 0.319552 : (sleep_ms < 5 ? 0.316350 : (sleep_ms < 20 ? 0.305376 : 0.275944)))'
.param filter_stopped = 'sleep_ms < 0.5 ? 0.414867 : (sleep_ms < 2 ? 0.413355 : (sleep_ms < 5 ? 0.410285 : (sleep_ms < 20 ? 0.399717 : 0.370985)))'
.param integrator_stopped = 'sleep_ms < 0.5 ? 0.914241 : (sleep_ms < 2 ? 0.914283 : (sleep_ms < 5 ? 0.914317 : (sleep_ms < 20 ? 0.914438 : 0.914779)))'
.param sum_drooped = 'clock_stopped > 0.5 ? sum_stopped : sum_running'
.param filter_drooped = 'clock_stopped > 0.5 ? filter_stopped : filter_running'
.param integrator_drooped = 'clock_stopped > 0.5 ? integrator_stopped : integrator_running'

* bench-only switches
vset set 0 pwl(0 0 {tset} 0 {tset+10n} 1 {trelease} 1 {trelease+10n} 0)
vsum sum_drooped 0 {sum_drooped}
vfilter filter_drooped 0 {filter_drooped}
vintegrator integrator_drooped 0 {integrator_drooped}
ssum xdut.xcore.sum sum_drooped set 0 setswitch
sfilter xdut.xcore.xservo.filter filter_drooped set 0 setswitch
sintegrator xdut.xcore.xservo.integrator integrator_drooped set 0 setswitch
.model setswitch sw vt=0.5 vh=0.2 ron=100 roff=1e15

* state of the circuit's own power-down, then as set
.meas tran sum_own_v find v(xdut.xcore.sum) at={tset-1u}
.meas tran filter_own_v find v(xdut.xcore.xservo.filter) at={tset-1u}
.meas tran integrator_own_v find v(xdut.xcore.xservo.integrator) at={tset-1u}
.meas tran vtri_own_v find v(xdut.xcore.vtri) at={tset-1u}
.meas tran hold_own_v find v(xdut.xcore.xservo.hold) at={tset-1u}
.meas tran sum_set_v find v(xdut.xcore.sum) at={twake-1u}
.meas tran filter_set_v find v(xdut.xcore.xservo.filter) at={twake-1u}
.meas tran integrator_set_v find v(xdut.xcore.xservo.integrator) at={twake-1u}
.meas tran vtri_set_v find v(xdut.xcore.vtri) at={twake-1u}
.meas tran hold_set_v find v(xdut.xcore.xservo.hold) at={twake-1u}

* triangle mean against the mid-reference one cycle after the hold
.meas tran tri_mean avg v(xdut.xcore.vtri) from={twake+12.25/freq} to={twake+13.25/freq}
.meas tran ref_mean avg v(xdut.xcore.vrefm) from={twake+12.25/freq} to={twake+13.25/freq}
.meas tran wake_tri_error_mv param='(tri_mean - ref_mean)*1e3'

* the analysis runs in the control block, so that ngspice runs it once
.control
set num_threads=1
save v(dr) v(vc) v(t) v(clk) v(vmid) v(code) v(xdut.xcore.gaten) v(xdut.xcore.gatep)
save v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.vhalf) v(xdut.xcore.sum)
save v(xdut.xcore.xservo.filter) v(xdut.xcore.xservo.integrator) v(xdut.xcore.xservo.hold)
save v(xdut.reln) v(xdut.relp) v(xdut.heldn) v(xdut.heldp) v(xdut.strobe)
tran 10n 450u
wrdata tank.txt v(dr) v(vc)
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(clk) v(dr) v(xdut.xcore.gaten) v(xdut.xcore.gatep) v(vmid) v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.vhalf) v(code) v(xdut.reln) v(xdut.relp) v(xdut.heldn) v(xdut.heldp) v(xdut.strobe)
wrdata state.txt v(xdut.xcore.vtri) v(xdut.xcore.sum) v(xdut.xcore.xservo.filter) v(xdut.xcore.xservo.integrator) v(xdut.xcore.xservo.hold)
* print the run time, then leave before batch mode evaluates the measures a second time
rusage all
quit
.endc

.end
