* Whole circuit at 123 kHz with CLK stopped for 6 periods while EN stays high
* The deck sets stop_high, 0 to hold CLK low after a falling edge or 1 to hold it high after a
* rising edge, tlast, that edge, tafter, the record after CLK returns, and tmax, the maximum step.

.param freq=123k
.param start_khz=123
* code near the 123 kHz lock of each corner, loaded through CODE_IN
.param code0='vgate < 4.75 ? 124 : lock_code_123'

* CLK returns 6 periods after its last edge
.param treturn='tlast+6/freq'
.param thold='tlast+0.25/freq'
.csparam tend='treturn+tafter'
.csparam tran_step='tmax'

* clock with 2 ns edges through 50 ohm, mid-low at time zero, held from a quarter period after its
* last edge, where the running clock already sits at the held level
vclock1 clock1 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})
vclock2 clock2 0 pulse({stop_high*vdd} {(1-stop_high)*vdd} {treturn} 2n 2n {0.5/freq-2n} {1/freq})
bclk clk_source 0 v='time < thold ? v(clock1) : v(clock2)'
rclk clk_source clk 50

* enabled throughout
ven en 0 {vdd}

.include whole.spice

* node excursions from the stop to the end of the record
.meas tran t_min min v(t) from={tlast}
.meas tran swn_min min v(swn) from={tlast}
.meas tran swp_min min v(swp) from={tlast}
.meas tran t_max max v(t) from={tlast}
.meas tran swn_max max v(swn) from={tlast}
.meas tran swp_max max v(swp) from={tlast}
.meas tran node_min_v param='min(min(t_min, swn_min), swp_min)'
.meas tran node_above_gate_v param='max(max(t_max, swn_max), swp_max) - vgate'

* power-down forced by the clock-loss one-shot, with the code kept
.meas tran t_loss when v(xdut.loss)='vdd/2' rise=1 td={tlast}
.meas tran clock_loss_us param='(t_loss - tlast)*1e6'
.meas tran code_before find v(code) at={tlast}
.meas tran code_return find v(code) at={treturn}
.meas tran code_kept_lsb param='code_return - code_before'

.control
set num_threads=1
save v(dr) v(vc) v(t) v(swn) v(swp) v(clk) v(vmid) v(code) v(xdut.loss) v(xdut.run)
save v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.gaten) v(xdut.xcore.gatep)
save v(xdut.xcore.xservo.hold) v(xdut.xcore.xservo.filter) v(xdut.int_en)
tran $&tran_step $&tend
wrdata tank.txt v(dr) v(vc)
set wr_singlescale
set wr_vecnames
wrdata servo.txt v(clk) v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.xservo.hold) v(xdut.xcore.xservo.filter) v(xdut.int_en) v(xdut.run) v(xdut.loss) v(code) v(swn) v(swp) v(t)
* print the run time, then leave before batch mode evaluates the measures a second time
rusage all
quit
.endc
