tapcoiltune triangle block settled at 123 and 125 kHz

.param f1=123k f2=125k
.param cycles1=97 cycles2=100

* supplies and enables
vdda vdda 0 {vdd}
ven en 0 {vdd}

* clocks with 2 ns edges through 50 ohm and a kit buffer, mid-low at time zero
vclk1 clk1_source 0 pulse(0 {vdd} {0.25/f1} 2n 2n {0.5/f1-2n} {1/f1})
rclk1 clk1_source clk1 50
xbuf1 clk1 0 0 vdda vdda clkc1 sky130_fd_sc_hd__clkbuf_4
vclk2 clk2_source 0 pulse(0 {vdd} {0.25/f2} 2n 2n {0.5/f2-2n} {1/f2})
rclk2 clk2_source clk2 50
xbuf2 clk2 0 0 vdda vdda clkc2 sky130_fd_sc_hd__clkbuf_4

* triangle block as in ttune_core, DAC at code 128, twice
.subckt block vdda vss en clkc vtri sum vrefm vhalf
xbias vdda vss en isnk1 isnk2 isrc1 isrc2 isrc3 bias
xtri vdda vss clkc sum vtri en tri
xopamp vdda vss vhalf sum vtri isrc1 en opamp
xservo vdda vss vtri vrefm sum isrc2 en en servo
xclkloss vdda vss clkc en loss isrc3 clkloss
xdac vdda vss en vrefm vhalf vtunep vtunen
+ vss vss vss vss vss vss vss vdda vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdda
+ vss vss vss vss vss vss vss vdda vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdda nc0 pc0 dac
xcore vdda vss vtri vtunep vtunen vrefm nc0 pc0 winn winp isnk1 isnk2 en slicecore
cwinn winn vss 20f
cwinp winp vss 20f
.ends block

x1 vdda 0 en clkc1 vtri1 sum1 vrefm1 vhalf1 block
x2 vdda 0 en clkc2 vtri2 sum2 vrefm2 vhalf2 block

* start near the settled state, as the whole-circuit decks will
.ic v(vtri1)={0.2*vdd} v(sum1)={0.5*vdd} v(x1.xservo.filter)={0.2*vdd}
.ic v(vtri2)={0.2*vdd} v(sum2)={0.5*vdd} v(x2.xservo.filter)={0.2*vdd}

* state at mid-low of the last clock cycle, and its drift over the 12 cycles before
.meas tran vtri_123 find v(vtri1) at={cycles1/f1}
.meas tran sum_123 find v(sum1) at={cycles1/f1}
.meas tran filter_123 find v(x1.xservo.filter) at={cycles1/f1}
.meas tran integrator_123 find v(x1.xservo.integrator) at={cycles1/f1}
.meas tran hold_123 find v(x1.xservo.hold) at={cycles1/f1}
.meas tran first_123 find v(x1.xservo.amplifier_first) at={cycles1/f1}
.meas tran ramp_123 find v(x1.xclkloss.ramp_a) at={cycles1/f1}
.meas tran hold_early_123 find v(x1.xservo.hold) at={(cycles1-12)/f1}
.meas tran hold_drift_123_mv param='(hold_123-hold_early_123)*1e3'
.meas tran mean_123 avg v(vtri1) from={(cycles1-1.25)/f1} to={(cycles1-0.25)/f1}
.meas tran vrefm_123 avg v(vrefm1) from={(cycles1-1.25)/f1} to={(cycles1-0.25)/f1}
.meas tran mean_error_123_mv param='(mean_123-vrefm_123)*1e3'

.meas tran vtri_125 find v(vtri2) at={cycles2/f2}
.meas tran sum_125 find v(sum2) at={cycles2/f2}
.meas tran filter_125 find v(x2.xservo.filter) at={cycles2/f2}
.meas tran integrator_125 find v(x2.xservo.integrator) at={cycles2/f2}
.meas tran hold_125 find v(x2.xservo.hold) at={cycles2/f2}
.meas tran first_125 find v(x2.xservo.amplifier_first) at={cycles2/f2}
.meas tran ramp_125 find v(x2.xclkloss.ramp_a) at={cycles2/f2}
.meas tran hold_early_125 find v(x2.xservo.hold) at={(cycles2-12)/f2}
.meas tran hold_drift_125_mv param='(hold_125-hold_early_125)*1e3'
.meas tran mean_125 avg v(vtri2) from={(cycles2-1.25)/f2} to={(cycles2-0.25)/f2}
.meas tran vrefm_125 avg v(vrefm2) from={(cycles2-1.25)/f2} to={(cycles2-0.25)/f2}
.meas tran mean_error_125_mv param='(mean_125-vrefm_125)*1e3'

.control
set num_threads=1
save v(vtri1) v(sum1) v(vrefm1) v(x1.xservo.filter) v(x1.xservo.integrator) v(x1.xservo.hold) v(x1.xservo.amplifier_first) v(x1.xclkloss.ramp_a)
save v(vtri2) v(sum2) v(vrefm2) v(x2.xservo.filter) v(x2.xservo.integrator) v(x2.xservo.hold) v(x2.xservo.amplifier_first) v(x2.xclkloss.ramp_a)
tran 10n 801u
rusage all
quit
.endc

.end
