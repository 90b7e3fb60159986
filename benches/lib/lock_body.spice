* Whole circuit at a steady 125 kHz from the mid code

.include ../../spice/ttune_core.spice
.include ../../spice/ttune_top.spice
.include tank.spice
.include start.spice

* XSPICE would cut trtol to 1
.option xtrtol=7 bypass=1

.model ttune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ttune_logic_preload.vvp"]

.param freq=125k
.param code0=128
.param ipeak='0.6366*vdrv/131'

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdrv}
vgate vgate 0 {vgate}

* clock with 2 ns edges through 50 ohm, mid-low at time zero
vclk clk_source 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})
rclk clk_source clk 50

* control pins: enabled, gear ceiling x16, mid code on CODE_IN for the preloaded logic
ven en 0 {vdd}
vrst rst_n 0 {vdd}
vgain gain 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

xdut clk en rst_n gain gain gain low high low low low low low low low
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
