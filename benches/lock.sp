tapcoiltune lock at a steady 125 kHz from the mid code

.include ../spice/ttune_core.spice
.include ../spice/ttune_top.spice
.include lib/tank.spice

* XSPICE would cut trtol to 1, and most devices of the string's tap switches are idle
.option xtrtol=7 bypass=1

.model ttune_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ttune_logic_preload.vvp"]

.param freq=125k
.param ipeak='0.6366*vdrv/131'

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vdrv vdrv 0 {vdrv}
vgate vgate 0 {vgate}

* clock with 2 ns edges through 50 ohm, starting at mid-low
vclk clk_source 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})
rclk clk_source clk 50

* control pins: enabled, gear ceiling x16, no preload
ven en 0 {vdd}
vrst rst_n 0 {vdd}
vgain gain 0 {vdd}
vlow low 0 0

xdut clk en rst_n gain gain gain low low low low low low low low low
+ code7 code6 code5 code4 code3 code2 code1 code0
+ dr swn swp vmid vdda vddd vdrv vgate 0 ttune_top
xtank dr vc t swn swp vmid tank il0={-ipeak}

* code as a voltage, in LSB
bcode code 0 v='(v(code7)*128+v(code6)*64+v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/vdd'

* rung-up start at mid-low of the clock
.ic v(vc)={vdrv/2} v(t)={vgate/2} v(swn)={vgate/2} v(swp)={vgate/2} v(vmid)={vgate/2}
.ic v(xdut.xcore.vtri)={0.2*vdd} v(xdut.xcore.sum)={0.5*vdd}


.meas tran code_final find v(code) at=300u
.meas tran node_min_v min v(t) from=236u to=300u

* the analysis runs in the control block, so that ngspice runs it once
.control
set num_threads=1
tran 100n 300u uic
wrdata tank.txt v(dr) v(vc)
* print the run time, then leave before batch mode evaluates the measures a second time
rusage all
quit
.endc

.end
