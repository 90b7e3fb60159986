* Whole circuit with its tank, from a settled start
* The deck sets code0, the code preloaded through CODE_IN, and start_khz, 123 or 125, the drive
* whose settled states start the run, and drives the nets clk and en.

.include ../../spice/ttune_core.spice
.include ../../spice/ttune_top.spice
.include tank.spice
.include start.spice

* XSPICE would cut trtol to 1
.option xtrtol=7 bypass=1

.model ttune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ttune_logic_preload.vvp"]

* Locked codes at each corner, told apart by the gate rail: with them the step and wake benches
* hold 87.4 to 89.5 deg over their first two cycles, and the lock bench settles at 87 to 90 at tt
* (CI run of signoff/tapcoiltune.toml)
.param lock_code_123 = 'vgate < 4.75 ? 118 : (vgate > 5.25 ? 203 : 152)'
.param lock_code_125 = 'vgate < 4.75 ? 67 : (vgate > 5.25 ? 124 : 90)'
.param ipeak='0.6366*vdrv/131'

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdrv}
vgate vgate 0 {vgate}

* control pins: reset released, gear ceiling x8 (GAIN 6), code0 on CODE_IN for the preloaded logic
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

xdut clk en rst_n gain gain low low ci7 ci6 ci5 ci4 ci3 ci2 ci1 ci0
+ code7 code6 code5 code4 code3 code2 code1 code0
+ dr swn swp vmid vdda vddd vdrv vgate 0 ttune_top
xtank dr vc t swn swp vmid tank i0={-ipeak} vc0={vdrv/2}

* code as a voltage, in LSB
bcode code 0 v='(v(code7)*128+v(code6)*64+v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/vdd'

* settled start at mid-low of the clock: tank rung up, both switches closed
.ic v(vc)={vdrv/2} v(t)={vgate/2} v(swn)={vgate/2} v(swp)={vgate/2} v(vmid)={vgate/2}
.ic v(xdut.xcore.vtri)={start_khz < 124 ? start_vtri_123 : start_vtri_125}
.ic v(xdut.xcore.sum)={start_khz < 124 ? start_sum_123 : start_sum_125}
.ic v(xdut.xcore.xservo.filter)={start_khz < 124 ? start_filter_123 : start_filter_125}
.ic v(xdut.xcore.xservo.integrator)={start_khz < 124 ? start_integrator_123 : start_integrator_125}
.ic v(xdut.xcore.xservo.hold)={start_khz < 124 ? start_hold_123 : start_hold_125}
.ic v(xdut.xcore.xservo.amplifier_first)={start_khz < 124 ? start_first_123 : start_first_125}
.ic v(xdut.xcore.xclkloss.ramp_a)={start_khz < 124 ? start_ramp_123 : start_ramp_125}
.ic v(xdut.xcore.xclkloss.ramp_b)={vdd}
* taps of the preloaded code, which the string reaches only once the logic selects it
.ic v(xdut.xcore.vtunep)={0.2*vdd+(37+code0)*vdd/3326} v(xdut.xcore.vtunen)={0.2*vdd-(37+code0)*vdd/3326}
