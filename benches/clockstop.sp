tapcoiltune clock stop while enabled, then enable low, clock restart and wake

.include ../spice/ttune_core.spice
.include ../spice/ttune_top.spice
.include lib/tank.spice
.include lib/start.spice

* XSPICE would cut trtol to 1
.option xtrtol=7 bypass=1

.model ttune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ttune_logic_preload.vvp"]

.param freq=125k
.param tclkstop='6.75/freq'
.param tdown='tclkstop+40u'
.param tclkrun='tclkstop+60.25u'
.param twake='tclkrun+2/freq'
.param tstop='twake+200u'
.param ipeak='0.6366*vdrv/131'
* 125 kHz locked code at each corner, told apart by the gate rail (as in benches/wake.sp)
.param code0='vgate < 4.75 ? 67 : (vgate > 5.25 ? 124 : 90)'

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdrv}
vgate vgate 0 {vgate}

* clock with 2 ns edges through 50 ohm, starting at mid-low, held low for 60 us after a falling edge
vclock1 clock1 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})
vclock2 clock2 0 pulse(0 {vdd} {tclkrun} 2n 2n {0.5/freq-2n} {1/freq})
bclk clk_source 0 v='time < tclkstop ? v(clock1) : (time < tclkrun ? 0 : v(clock2))'
rclk clk_source clk 50

* enable falls during the stop and rises two cycles after the restart
ven en 0 pwl(0 {vdd} {tdown} {vdd} {tdown+2n} 0 {twake} 0 {twake+2n} {vdd})
vrst rst_n 0 {vdd}
vgain gain 0 {vdd}
vlow low 0 0
vci7 ci7 0 {vdd*(floor(code0/128)-2*floor(code0/256))}
vci6 ci6 0 {vdd*(floor(code0/64)-2*floor(code0/128))}
vci5 ci5 0 {vdd*(floor(code0/32)-2*floor(code0/64))}
vci4 ci4 0 {vdd*(floor(code0/16)-2*floor(code0/32))}
vci3 ci3 0 {vdd*(floor(code0/8)-2*floor(code0/16))}
vci2 ci2 0 {vdd*(floor(code0/4)-2*floor(code0/8))}
vci1 ci1 0 {vdd*(floor(code0/2)-2*floor(code0/4))}
vci0 ci0 0 {vdd*(code0-2*floor(code0/2))}

xdut clk en rst_n gain gain gain low ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ dr swn swp vmid vdda vddd vdrv vgate 0 ttune_top
xtank dr vc t swn swp vmid tank i0={-ipeak} vc0={vdrv/2}

* code as a voltage, in LSB
bcode code 0 v='(v(code7)*128+v(code6)*64+v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/vdd'

* settled start at mid-low of the clock: tank rung up, both switches closed
.ic v(vc)={vdrv/2} v(t)={vgate/2} v(swn)={vgate/2} v(swp)={vgate/2} v(vmid)={vgate/2}
.ic v(xdut.xcore.vtri)={start_vtri_125} v(xdut.xcore.sum)={start_sum_125}
.ic v(xdut.xcore.xservo.filter)={start_filter_125} v(xdut.xcore.xservo.integrator)={start_integrator_125}
.ic v(xdut.xcore.xservo.hold)={start_hold_125} v(xdut.xcore.xservo.amplifier_first)={start_first_125}
.ic v(xdut.xcore.xclkloss.ramp_a)={start_ramp_125} v(xdut.xcore.xclkloss.ramp_b)={vdd}
* taps of the preloaded code, which the string reaches only once the logic selects it
.ic v(xdut.xcore.vtunep)={0.2*vdd+(37+code0)*vdd/3326} v(xdut.xcore.vtunen)={0.2*vdd-(37+code0)*vdd/3326}


* clock loss forces power-down with the code and triangle state kept
.meas tran t_loss when v(xdut.loss)='vdd/2' rise=1 td={tclkstop}
.meas tran t_run_low when v(xdut.run)='vdd/2' fall=1 td={tclkstop}
.meas tran clock_loss_us param='(t_loss - tclkstop)*1e6'
.meas tran forced_down_us param='(t_run_low - tclkstop)*1e6'
.meas tran code_before find v(code) at={tclkstop}
.meas tran code_during find v(code) at={twake}
.meas tran code_kept_lsb param='code_during - code_before'
.meas tran tri_before find v(xdut.xcore.vtri) at={tclkstop-2n}
.meas tran code_final find v(code) at={tstop}

.control
set num_threads=1
save v(dr) v(vc) v(code) v(xdut.loss) v(xdut.run) v(xdut.xcore.vtri)
tran 10n 330.25u
wrdata tank.txt v(dr) v(vc)
* print the run time, then leave before batch mode evaluates the measures a second time
rusage all
quit
.endc

.end
