tapcoiltune triangle block state droop in power-down

.param freq=125k
.param cycles=40
.param tdown='(cycles+0.25)/freq+2n'

* supplies
vdda vdda 0 {vdd}

* clock with 2 ns edges through 50 ohm and a kit buffer, mid-low at time zero
* The clock runs on through power-down, as in the wake bench: the triangle's input switch leaks
* from the clock side, towards ground while it is low and towards VDDA while it is high.
* clock_pulses=41, that is cycles+1, stops it low after the edge that enters power-down.
.param clock_pulses=0
vclk clk_source 0 pulse(0 {vdd} {0.25/freq} 2n 2n {0.5/freq-2n} {1/freq} {clock_pulses})
rclk clk_source clk 50
xbuf clk 0 0 vdda vdda clkc sky130_fd_sc_hd__clkbuf_4

* enable low 2 ns after a rising clock edge
* The sequencer clears bias_en and int_en on the same edge, so one net drives both here.
ven en 0 pwl(0 {vdd} {tdown} {vdd} {tdown+1n} 0)

* triangle block as in ttune_core, DAC at code 128
xbias vdda 0 en isnk1 isnk2 isrc1 isrc2 isrc3 bias
xtri vdda 0 clkc sum vtri en tri
xopamp vdda 0 vhalf sum vtri isrc1 en opamp
xservo vdda 0 vtri vrefm sum isrc2 en en servo
xclkloss vdda 0 clkc en loss isrc3 clkloss
xdac vdda 0 en vrefm vhalf vtunep vtunen
+ 0 0 0 0 0 0 0 vdda 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda
+ 0 0 0 0 0 0 0 vdda 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda nc0 pc0 dac
xcore vdda 0 vtri vtunep vtunen vrefm nc0 pc0 winn winp isnk1 isnk2 en slicecore
cwinn winn 0 20f
cwinp winp 0 20f

* settled start of the whole-circuit benches at 125 kHz
.include lib/start.spice
.ic v(vtri)={start_vtri_125} v(sum)={start_sum_125}
.ic v(xservo.filter)={start_filter_125} v(xservo.integrator)={start_integrator_125}
.ic v(xservo.hold)={start_hold_125} v(xservo.amplifier_first)={start_first_125}
.ic v(xclkloss.ramp_a)={start_ramp_125} v(xclkloss.ramp_b)={vdd}

* settled before entry
.meas tran hold_early find v(xservo.hold) at={(cycles-12)/freq}
.meas tran hold_late find v(xservo.hold) at={cycles/freq}
.meas tran hold_drift_mv param='(hold_late-hold_early)*1e3'
.meas tran mean_tri avg v(vtri) from={(cycles-1.25)/freq} to={(cycles-0.25)/freq}
.meas tran mean_vrefm avg v(vrefm) from={(cycles-1.25)/freq} to={(cycles-0.25)/freq}
.meas tran mean_error_mv param='(mean_tri-mean_vrefm)*1e3'

* triangle
.meas tran vtri_entry_v find v(vtri) at={tdown}
.meas tran vtri_1ms_v find v(vtri) at={tdown+1m}
.meas tran vtri_3ms_v find v(vtri) at={tdown+3m}
.meas tran vtri_10ms_v find v(vtri) at={tdown+10m}
.meas tran vtri_30ms_v find v(vtri) at={tdown+30m}
.meas tran sum_entry_v find v(sum) at={tdown}
.meas tran sum_1ms_v find v(sum) at={tdown+1m}
.meas tran sum_3ms_v find v(sum) at={tdown+3m}
.meas tran sum_10ms_v find v(sum) at={tdown+10m}
.meas tran sum_30ms_v find v(sum) at={tdown+30m}

* servo
.meas tran filter_entry_v find v(xservo.filter) at={tdown}
.meas tran filter_1ms_v find v(xservo.filter) at={tdown+1m}
.meas tran filter_3ms_v find v(xservo.filter) at={tdown+3m}
.meas tran filter_10ms_v find v(xservo.filter) at={tdown+10m}
.meas tran filter_30ms_v find v(xservo.filter) at={tdown+30m}
.meas tran integrator_entry_v find v(xservo.integrator) at={tdown}
.meas tran integrator_1ms_v find v(xservo.integrator) at={tdown+1m}
.meas tran integrator_3ms_v find v(xservo.integrator) at={tdown+3m}
.meas tran integrator_10ms_v find v(xservo.integrator) at={tdown+10m}
.meas tran integrator_30ms_v find v(xservo.integrator) at={tdown+30m}
.meas tran hold_entry_v find v(xservo.hold) at={tdown}
.meas tran hold_1ms_v find v(xservo.hold) at={tdown+1m}
.meas tran hold_3ms_v find v(xservo.hold) at={tdown+3m}
.meas tran hold_10ms_v find v(xservo.hold) at={tdown+10m}
.meas tran hold_30ms_v find v(xservo.hold) at={tdown+30m}
.meas tran first_entry_v find v(xservo.amplifier_first) at={tdown}
.meas tran first_1ms_v find v(xservo.amplifier_first) at={tdown+1m}
.meas tran first_3ms_v find v(xservo.amplifier_first) at={tdown+3m}
.meas tran first_10ms_v find v(xservo.amplifier_first) at={tdown+10m}
.meas tran first_30ms_v find v(xservo.amplifier_first) at={tdown+30m}

* clock-loss ramp
.meas tran ramp_entry_v find v(xclkloss.ramp_a) at={tdown}
.meas tran ramp_1ms_v find v(xclkloss.ramp_a) at={tdown+1m}
.meas tran ramp_3ms_v find v(xclkloss.ramp_a) at={tdown+3m}
.meas tran ramp_10ms_v find v(xclkloss.ramp_a) at={tdown+10m}
.meas tran ramp_30ms_v find v(xclkloss.ramp_a) at={tdown+30m}

* state once the power-down clamps have acted
* The op-amp pulls VTRI and the servo pulls HOLD to ground and AMPLIFIER_FIRST to VDDA, so the
* charge kept is that of the triangle capacitor, SUM to VTRI, the filter, and the integrator
* capacitor, INTEGRATOR to HOLD; the droop rates start here to leave out the clamp steps.
.meas tran vtri_clamped_v find v(vtri) at={tdown+20u}
.meas tran sum_clamped_v find v(sum) at={tdown+20u}
.meas tran filter_clamped_v find v(xservo.filter) at={tdown+20u}
.meas tran integrator_clamped_v find v(xservo.integrator) at={tdown+20u}
.meas tran hold_clamped_v find v(xservo.hold) at={tdown+20u}
.meas tran first_clamped_v find v(xservo.amplifier_first) at={tdown+20u}
.meas tran ramp_clamped_v find v(xclkloss.ramp_a) at={tdown+20u}

* charge kept, as voltages across the triangle and integrator capacitors
.meas tran triangle_entry_v param='sum_entry_v-vtri_entry_v'
.meas tran triangle_clamped_v param='sum_clamped_v-vtri_clamped_v'
.meas tran triangle_1ms_v param='sum_1ms_v-vtri_1ms_v'
.meas tran triangle_3ms_v param='sum_3ms_v-vtri_3ms_v'
.meas tran triangle_10ms_v param='sum_10ms_v-vtri_10ms_v'
.meas tran triangle_30ms_v param='sum_30ms_v-vtri_30ms_v'
.meas tran integral_entry_v param='integrator_entry_v-hold_entry_v'
.meas tran integral_clamped_v param='integrator_clamped_v-hold_clamped_v'
.meas tran integral_1ms_v param='integrator_1ms_v-hold_1ms_v'
.meas tran integral_3ms_v param='integrator_3ms_v-hold_3ms_v'
.meas tran integral_10ms_v param='integrator_10ms_v-hold_10ms_v'
.meas tran integral_30ms_v param='integrator_30ms_v-hold_30ms_v'

* droop rates over each interval, in mV per ms
.meas tran sum_rate_1ms param='(sum_1ms_v-sum_clamped_v)*1e3/(1-0.02)'
.meas tran sum_rate_3ms param='(sum_3ms_v-sum_1ms_v)*1e3/2'
.meas tran sum_rate_10ms param='(sum_10ms_v-sum_3ms_v)*1e3/7'
.meas tran sum_rate_30ms param='(sum_30ms_v-sum_10ms_v)*1e3/20'
.meas tran vtri_rate_1ms param='(vtri_1ms_v-vtri_clamped_v)*1e3/(1-0.02)'
.meas tran vtri_rate_3ms param='(vtri_3ms_v-vtri_1ms_v)*1e3/2'
.meas tran vtri_rate_10ms param='(vtri_10ms_v-vtri_3ms_v)*1e3/7'
.meas tran vtri_rate_30ms param='(vtri_30ms_v-vtri_10ms_v)*1e3/20'
.meas tran filter_rate_1ms param='(filter_1ms_v-filter_clamped_v)*1e3/(1-0.02)'
.meas tran filter_rate_3ms param='(filter_3ms_v-filter_1ms_v)*1e3/2'
.meas tran filter_rate_10ms param='(filter_10ms_v-filter_3ms_v)*1e3/7'
.meas tran filter_rate_30ms param='(filter_30ms_v-filter_10ms_v)*1e3/20'
.meas tran integrator_rate_1ms param='(integrator_1ms_v-integrator_clamped_v)*1e3/(1-0.02)'
.meas tran integrator_rate_3ms param='(integrator_3ms_v-integrator_1ms_v)*1e3/2'
.meas tran integrator_rate_10ms param='(integrator_10ms_v-integrator_3ms_v)*1e3/7'
.meas tran integrator_rate_30ms param='(integrator_30ms_v-integrator_10ms_v)*1e3/20'
.meas tran hold_rate_1ms param='(hold_1ms_v-hold_clamped_v)*1e3/(1-0.02)'
.meas tran hold_rate_3ms param='(hold_3ms_v-hold_1ms_v)*1e3/2'
.meas tran hold_rate_10ms param='(hold_10ms_v-hold_3ms_v)*1e3/7'
.meas tran hold_rate_30ms param='(hold_30ms_v-hold_10ms_v)*1e3/20'
.meas tran first_rate_1ms param='(first_1ms_v-first_clamped_v)*1e3/(1-0.02)'
.meas tran first_rate_3ms param='(first_3ms_v-first_1ms_v)*1e3/2'
.meas tran first_rate_10ms param='(first_10ms_v-first_3ms_v)*1e3/7'
.meas tran first_rate_30ms param='(first_30ms_v-first_10ms_v)*1e3/20'
.meas tran ramp_rate_1ms param='(ramp_1ms_v-ramp_clamped_v)*1e3/(1-0.02)'
.meas tran ramp_rate_3ms param='(ramp_3ms_v-ramp_1ms_v)*1e3/2'
.meas tran ramp_rate_10ms param='(ramp_10ms_v-ramp_3ms_v)*1e3/7'
.meas tran ramp_rate_30ms param='(ramp_30ms_v-ramp_10ms_v)*1e3/20'

.control
set num_threads=1
save v(vtri) v(sum) v(vrefm) v(en) v(xservo.filter) v(xservo.integrator) v(xservo.hold)
save v(xservo.amplifier_first) v(xclkloss.ramp_a)
* The step is free up to 200 ns: the clock edges are breakpoints, and nothing else moves fast.
tran 10n 30.33m 0 200n
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(vtri) v(sum) v(xservo.filter) v(xservo.integrator) v(xservo.hold) v(xservo.amplifier_first) v(xclkloss.ramp_a)
rusage all
quit
.endc

.end
