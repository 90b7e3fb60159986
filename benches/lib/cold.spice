* Whole circuit from a cold start
* The deck names the logic's d_cosim model ttune_logic, sets rail0 (the rails' share of their
* value at time zero), tramp and trst, and drives clk_source. The tank is at rest and the logic
* leaves reset with its first wake.

.include ../../spice/ttune_core.spice
.include ../../spice/ttune_top.spice
.include tank.spice

* XSPICE would cut trtol to 1
.option xtrtol=7 bypass=1

* supplies ramped together
vdda vdda 0 pwl(0 {rail0*vdd} {tramp} {vdd})
vddd vddd 0 pwl(0 {rail0*vdd} {tramp} {vdd})
vdrv vdrv 0 pwl(0 {rail0*vdrv} {tramp} {vdrv})
vgate vgate 0 pwl(0 {rail0*vgate} {tramp} {vgate})

* clock amplitude follows the core rail
bclk clk_buffered 0 v='v(clk_source) * v(vddd) / vdd'
rclk clk_buffered clk 50

* reset released after the rails, enable high, gear ceiling x8 (GAIN 6), no preload
* The reset falls once after time zero: the co-simulation's first 0 comes with no edge, and in
* simulation the logic's asynchronous resets act on the edge, where silicon acts on the level.
vrst rst_n 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 {trst} 0 {trst+2n} {vdd})
ven en 0 pwl(0 {rail0*vdd} {tramp} {vdd})
vgain gain 0 pwl(0 {rail0*vdd} {tramp} {vdd})
vlow low 0 0

xdut clk en rst_n gain gain low low low low low low low low low low
+ code7 code6 code5 code4 code3 code2 code1 code0
+ dr swn swp vmid vdda vddd vdrv vgate 0 ttune_top
xtank dr vc t swn swp vmid tank

* code as a voltage, in LSB
bcode code 0 v='(v(code7)*128+v(code6)*64+v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/vdd'

* node excursions over the run
.meas tran t_min min v(t)
.meas tran swn_min min v(swn)
.meas tran swp_min min v(swp)
.meas tran t_max max v(t)
.meas tran swn_max max v(swn)
.meas tran swp_max max v(swp)
.meas tran node_min_v param='min(min(t_min, swn_min), swp_min)'
.meas tran node_above_gate_v param='max(max(t_max, swn_max), swp_max) - vgate'
