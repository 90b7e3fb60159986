* Whole circuit at a steady 125 kHz from the mid code

.param freq=125k
.param code0=128
.param start_khz=125

* clock with 2 ns edges through 50 ohm, mid-low at time zero
vclk clk_source 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq})
rclk clk_source clk 50

* enabled throughout
ven en 0 {vdd}

.include whole.spice
