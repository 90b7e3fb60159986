tapcoiltune drive step from 123 to 127 kHz

.include ../spice/ttune_core.spice
.include ../spice/ttune_top.spice
.include lib/tank.spice
.include lib/start.spice

* XSPICE would cut trtol to 1
.option xtrtol=7 bypass=1

.model ttune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ttune_logic_preload.vvp"]

.param f1=123k f2=127k
.param tstep='2.25/f1'
.param tstop='tstep+46/f2'
.param tmeas='tstep+38/f2'
.param ipeak='0.6366*vdrv/131'
* 123 kHz locked code at each corner, told apart by the gate rail
.param code0='vgate < 4.75 ? 118 : (vgate > 5.25 ? 203 : 152)'

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdrv}
vgate vgate 0 {vgate}

* clock with 2 ns edges through 50 ohm, mid-low at time zero, stepped at a rising edge
vclock1 clock1 0 pulse(0 {vdd} {0.25/f1} 2n 2n {0.5/f1-2n} {1/f1})
vclock2 clock2 0 pulse(0 {vdd} {tstep} 2n 2n {0.5/f2-2n} {1/f2})
bclk clk_source 0 v='time < tstep ? v(clock1) : v(clock2)'
rclk clk_source clk 50

* control pins: enabled, gear ceiling x16, the locked code on CODE_IN for the preloaded logic
ven en 0 {vdd}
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
.ic v(xdut.xcore.vtri)={start_vtri_123} v(xdut.xcore.sum)={start_sum_123}
.ic v(xdut.xcore.xservo.filter)={start_filter_123} v(xdut.xcore.xservo.integrator)={start_integrator_123}
.ic v(xdut.xcore.xservo.hold)={start_hold_123} v(xdut.xcore.xservo.amplifier_first)={start_first_123}
.ic v(xdut.xcore.xclkloss.ramp_a)={start_ramp_123} v(xdut.xcore.xclkloss.ramp_b)={vdd}
* taps of the preloaded code, which the string reaches only once the logic selects it
.ic v(xdut.xcore.vtunep)={0.2*vdd+(37+code0)*vdd/3326} v(xdut.xcore.vtunen)={0.2*vdd-(37+code0)*vdd/3326}

* node excursions over the run
.meas tran t_min min v(t)
.meas tran swn_min min v(swn)
.meas tran swp_min min v(swp)
.meas tran t_max max v(t)
.meas tran swn_max max v(swn)
.meas tran swp_max max v(swp)
.meas tran node_min_v param='min(min(t_min, swn_min), swp_min)'
.meas tran node_above_gate_v param='max(max(t_max, swn_max), swp_max) - vgate'

* rail currents over the last 8 cycles
.meas tran idda avg i(vdda) from={tmeas} to={tstop}
.meas tran iddd avg i(vddd) from={tmeas} to={tstop}
.meas tran core_current_ua param='-(idda + iddd)*1e6'
.meas tran igate avg i(vgate) from={tmeas} to={tstop}
.meas tran idrv avg i(vdrv) from={tmeas} to={tstop}
.meas tran gate_current_ua param='-igate*1e6'
.meas tran drive_current_ua param='-idrv*1e6'

* the analysis runs in the control block, so that ngspice runs it once
.control
set num_threads=1
save v(dr) v(vc) v(t) v(swn) v(swp) v(clk) v(vmid) v(code) v(xdut.xcore.gaten) v(xdut.xcore.gatep)
save v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.vhalf)
save v(xdut.reln) v(xdut.relp) v(xdut.heldn) v(xdut.heldp) v(xdut.strobe)
save i(vdda) i(vddd) i(vgate) i(vdrv)
tran 10n 380.5u
wrdata tank.txt v(dr) v(vc)
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(clk) v(dr) v(xdut.xcore.gaten) v(xdut.xcore.gatep) v(vmid) v(xdut.xcore.vtri) v(xdut.xcore.vrefm) v(xdut.xcore.vhalf) v(code) v(xdut.reln) v(xdut.relp) v(xdut.heldn) v(xdut.heldp) v(xdut.strobe)
* print the run time, then leave before batch mode evaluates the measures a second time
rusage all
quit
.endc

.end
