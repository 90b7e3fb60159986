tapcoiltune clock stop while enabled, then enable low, clock restart and wake

.param freq=125k
.param tclkstop='6.75/freq'
.param tdown='tclkstop+40u'
.param tclkrun='tclkstop+60.25u'
.param twake='tclkrun+2/freq'
.param tstop='twake+410u'
.param code0=lock_code_125
.param start_khz=125

* clock with 2 ns edges through 50 ohm, starting at mid-low, held low for 60 us after a falling edge
vclock1 clock1 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})
vclock2 clock2 0 pulse(0 {vdd} {tclkrun} 2n 2n {0.5/freq-2n} {1/freq})
bclk clk_source 0 v='time < tclkstop ? v(clock1) : (time < tclkrun ? 0 : v(clock2))'
rclk clk_source clk 50

* enable falls during the stop and rises two cycles after the restart
ven en 0 pwl(0 {vdd} {tdown} {vdd} {tdown+2n} 0 {twake} 0 {twake+2n} {vdd})

.include lib/whole.spice

* clock loss forces power-down with the code and triangle state kept
.meas tran t_loss when v(xdut.loss)='vdd/2' rise=1 td={tclkstop}
.meas tran t_run_low when v(xdut.run)='vdd/2' fall=1 td={tclkstop}
.meas tran clock_loss_us param='(t_loss - tclkstop)*1e6'
.meas tran forced_down_us param='(t_run_low - tclkstop)*1e6'
.meas tran code_before find v(code) at={tclkstop}
.meas tran code_during find v(code) at={twake}
.meas tran code_kept_lsb param='code_during - code_before'
.meas tran tri_before find v(xdut.xcore.vtri) at={tclkstop-2n}
.meas tran code_final find v(code) at={tstop-10n}

.control
set num_threads=1
save v(dr) v(vc) v(code) v(xdut.loss) v(xdut.run) v(xdut.xcore.vtri)
tran 10n 540.25u
wrdata tank.txt v(dr) v(vc)
* print the run time, then leave before batch mode evaluates the measures a second time
rusage all
quit
.endc

.end
