tapcoiltune drive step from 123 to 127 kHz

.include ../spice/ttune_core.spice
.include ../spice/ttune_top.spice
.include lib/tank.spice

* XSPICE would cut trtol to 1, and most devices of the string's tap switches are idle
.option xtrtol=7 bypass=1

.model ttune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ttune_logic_preload.vvp"]

.param f1=123k f2=127k
.param tstep='5.25/f1'
.param tstop='tstep+46/f2'
.param tmeas='tstep+38/f2'
.param ipeak='0.6366*vdrv/131'
* 123 kHz locked code at each corner, told apart by the drive rail
.param code0='vdrv > 1.9 ? 118 : (vdrv < 1.7 ? 203 : 152)'

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdrv}
vgate vgate 0 {vgate}

* clock with 2 ns edges through 50 ohm, starting at mid-low, stepped at a rising edge
vclock1 clock1 0 pulse(0 {vdd} {0.25/f1} 2n 2n {0.5/f1-2n} {1/f1})
vclock2 clock2 0 pulse(0 {vdd} {tstep} 2n 2n {0.5/f2-2n} {1/f2})
bclk clk_source 0 v='time < tstep ? v(clock1) : v(clock2)'
rclk clk_source clk 50

* control pins: enabled, gear ceiling x16, code preloaded at the first rising edge
ven en 0 {vdd}
vrst rst_n 0 {vdd}
vgain gain 0 {vdd}
vload load 0 pwl(0 {vdd} {0.5/f1} {vdd} {0.5/f1+2n} 0)
vci7 ci7 0 {vdd*(floor(code0/128)-2*floor(code0/256))}
vci6 ci6 0 {vdd*(floor(code0/64)-2*floor(code0/128))}
vci5 ci5 0 {vdd*(floor(code0/32)-2*floor(code0/64))}
vci4 ci4 0 {vdd*(floor(code0/16)-2*floor(code0/32))}
vci3 ci3 0 {vdd*(floor(code0/8)-2*floor(code0/16))}
vci2 ci2 0 {vdd*(floor(code0/4)-2*floor(code0/8))}
vci1 ci1 0 {vdd*(floor(code0/2)-2*floor(code0/4))}
vci0 ci0 0 {vdd*(code0-2*floor(code0/2))}

xdut clk en rst_n gain gain gain load ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ dr swn swp vmid vdda vddd vdrv vgate 0 ttune_top
xtank dr vc t swn swp vmid tank il0={-ipeak}

* code as a voltage, in LSB
bcode code 0 v='(v(code7)*128+v(code6)*64+v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/vdd'

* rung-up start at mid-low of the clock
.ic v(vc)={vdrv/2} v(t)={vgate/2} v(swn)={vgate/2} v(swp)={vgate/2} v(vmid)={vgate/2}
.ic v(xdut.xcore.vtri)={0.2*vdd} v(xdut.xcore.sum)={0.5*vdd}


* node excursions over the run
.meas tran t_min min v(t)
.meas tran swn_min min v(swn)
.meas tran swp_min min v(swp)
.meas tran t_max max v(t)
.meas tran swn_max max v(swn)
.meas tran swp_max max v(swp)
.meas tran node_min_v param='min(min(t_min, swn_min), swp_min)'
.meas tran node_above_gate_v param='max(max(t_max, swn_max), swp_max) - vgate'

* core current over the last 8 cycles
.meas tran idda avg i(vdda) from={tmeas} to={tstop}
.meas tran iddd avg i(vddd) from={tmeas} to={tstop}
.meas tran core_current_ua param='-(idda + iddd)*1e6'
.meas tran igate avg i(vgate) from={tmeas} to={tstop}
.meas tran idrv avg i(vdrv) from={tmeas} to={tstop}
.meas tran gate_current_ua param='-igate*1e6'
.meas tran drive_current_ua param='-idrv*1e6'

* limit cycle of the code over the last 8 cycles
.meas tran code_max max v(code) from={tmeas} to={tstop}
.meas tran code_min min v(code) from={tmeas} to={tstop}
.meas tran code_final find v(code) at={tstop}
.meas tran limit_cycle_lsb param='(code_max - code_min)/2'

* strobe to closure, NMOS window then PMOS window, in the last cycles
.meas tran strobe_n when v(xdut.xcore.strobe)='vdd/2' rise=1 td={tmeas}
.meas tran close_n when v(xdut.xcore.gaten)='vgate/2' rise=1 td={tmeas}
.meas tran strobe_closure_n_ns param='(close_n - strobe_n)*1e9'
.meas tran strobe_p when v(xdut.xcore.strobe)='vdd/2' rise=2 td={tmeas}
.meas tran close_p when v(xdut.xcore.gatep)='vgate/2' fall=1 td={tmeas+0.5/f2}
.meas tran strobe_closure_p_ns param='(close_p - strobe_p)*1e9'

* the analysis runs in the control block, so that ngspice runs it once
.control
set num_threads=1
tran 100n 404.89u uic
wrdata tank.txt v(dr) v(vc)
* print the run time, then leave before batch mode evaluates the measures a second time
rusage all
quit
.endc

.end
