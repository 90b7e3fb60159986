Triangle servo loop gain and cold start
.option method=gear

* supply and controls
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vint_en int_en 0 pwl(0 0 25.001u 0 25.003u {vdd})
ven_on en_on 0 {vdd}

* 125 kHz clock through 50 ohm, 2 ns edges, rising edges at 1 us + k 8 us
vclk clk_source 0 pulse(0 {vdd} 0.999u 2n 2n 3.998u 8u)
rclk clk_source clk 50

* Cold start from EN: copy a with the hold capacitor discharged, so HOLD starts
* at the integrator node level, copy b with it charged to the rail (HOLD at 0 V,
* integrator node at VDDA). Integrator and ripple filter capacitors start empty.
xbias_a vdd 0 en a_isnk1 a_isnk2 a_isrc1 a_isrc2 a_isrc3 bias
xop_a vdd 0 a_vhalf a_sum a_vtri a_isrc1 en opamp
xtri_a vdd 0 clk a_sum a_vtri int_en tri
xservo_a vdd 0 a_vtri a_vrefm a_sum a_isrc2 en int_en servo
xclkloss_a vdd 0 clk en a_loss a_isrc3 clkloss
vhalf_a a_half_source 0 {vdd/2}
rhalf_a a_half_source a_vhalf 45k
chalf_a a_vhalf 0 5p
vrefm_a a_refm_source 0 {0.2*vdd}
rrefm_a a_refm_source a_vrefm 30k
* slice input gates (W/L 100/1.5 as in the slice core), estimated VTRI wiring, slice bias diodes
xslice_n_a 0 a_vtri a_tail_n vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
xslice_p_a 0 a_vtri a_tail_p vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
itail_n_a vdd a_tail_n 20u
itail_p_a vdd a_tail_p 20u
cwire_a a_vtri 0 100f
xdiode_n_a a_isnk1 a_isnk1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p_a a_isnk2 a_isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbias_b vdd 0 en b_isnk1 b_isnk2 b_isrc1 b_isrc2 b_isrc3 bias
xop_b vdd 0 b_vhalf b_sum b_vtri b_isrc1 en opamp
xtri_b vdd 0 clk b_sum b_vtri int_en tri
xservo_b vdd 0 b_vtri b_vrefm b_sum b_isrc2 en int_en servo
xclkloss_b vdd 0 clk en b_loss b_isrc3 clkloss
vhalf_b b_half_source 0 {vdd/2}
rhalf_b b_half_source b_vhalf 45k
chalf_b b_vhalf 0 5p
vrefm_b b_refm_source 0 {0.2*vdd}
rrefm_b b_refm_source b_vrefm 30k
* slice input gates (W/L 100/1.5 as in the slice core), estimated VTRI wiring, slice bias diodes
xslice_n_b 0 b_vtri b_tail_n vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
xslice_p_b 0 b_vtri b_tail_p vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
itail_n_b vdd b_tail_n 20u
itail_p_b vdd b_tail_p 20u
cwire_b b_vtri 0 100f
xdiode_n_b b_isnk1 b_isnk1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p_b b_isnk2 b_isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

.ic v(a_sum)=0 v(a_vtri)=0 v(xservo_a.integrator)=0 v(xservo_a.filter)=0
.ic v(b_sum)=0 v(b_vtri)=0 v(xservo_b.integrator)={vdd} v(xservo_b.filter)=0

* triangle mean over one clock period, less VREFM
bintegral_a 0 a_integral i='time > 0.5u ? (v(a_vtri) - v(a_vrefm))/8u : 0'
cintegral_a a_integral 0 1
rintegral_a a_integral 0 1e12
edelay_a a_delay_in 0 a_integral 0 1
tdelay_a a_delay_in 0 a_delay_out 0 z0=50 td=8u
rdelay_a a_delay_out 0 50
eerror_a a_error 0 vol='abs(v(a_integral) - v(a_delay_out))'
bintegral_b 0 b_integral i='time > 0.5u ? (v(b_vtri) - v(b_vrefm))/8u : 0'
cintegral_b b_integral 0 1
rintegral_b b_integral 0 1e12
edelay_b b_delay_in 0 b_integral 0 1
tdelay_b b_delay_in 0 b_delay_out 0 z0=50 td=8u
rdelay_b b_delay_out 0 50
eerror_b b_error 0 vol='abs(v(b_integral) - v(b_delay_out))'

* Loop gain with the loop closed, one copy per test tone. The servo output is a
* high-impedance current source, so with a test current i_t into SUM the loop
* gain is T = -i_s/(i_t + i_s), i_s being the servo output current. Tones are
* 125 kHz/n, so the two-period windows hold whole clock periods and the clock
* ripple drops out of the correlations. These copies start at the operating
* point with the clock held at its mean; the first clock phase is half long so
* that the triangle starts centred, and later edges fall on those of CLK.
vclk_tone tone_clk_source 0 pwl(0 {vdd/2} 2.999u {vdd/2} 3.001u 0 4.999u 0 5.001u {vdd} 8.999u {vdd} 9.001u 0 12.999u 0) r=4.999u
rclk_tone tone_clk_source tone_clk 50
xbias_t1 vdd 0 en_on t1_isnk1 t1_isnk2 t1_isrc1 t1_isrc2 t1_isrc3 bias
xop_t1 vdd 0 t1_vhalf t1_sum t1_vtri t1_isrc1 en_on opamp
xtri_t1 vdd 0 tone_clk t1_sum t1_vtri en_on tri
xservo_t1 vdd 0 t1_vtri t1_vrefm t1_servo_out t1_isrc2 en_on en_on servo
xclkloss_t1 vdd 0 tone_clk en_on t1_loss t1_isrc3 clkloss
vhalf_t1 t1_half_source 0 {vdd/2}
rhalf_t1 t1_half_source t1_vhalf 45k
chalf_t1 t1_vhalf 0 5p
vrefm_t1 t1_refm_source 0 {0.2*vdd}
rrefm_t1 t1_refm_source t1_vrefm 30k
* slice input gates (W/L 100/1.5 as in the slice core), estimated VTRI wiring, slice bias diodes
xslice_n_t1 0 t1_vtri t1_tail_n vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
xslice_p_t1 0 t1_vtri t1_tail_p vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
itail_n_t1 vdd t1_tail_n 20u
itail_p_t1 vdd t1_tail_p 20u
cwire_t1 t1_vtri 0 100f
xdiode_n_t1 t1_isnk1 t1_isnk1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p_t1 t1_isnk2 t1_isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vservo_t1 t1_servo_out t1_sum 0
itest_t1 0 t1_sum sin(0 10n {125k/20} 1u 0 0)
bsin_servo_t1 t1_sin_servo 0 v='i(vservo_t1)*sin(2*3.14159265*125k/20*(time - 1u))'
bcos_servo_t1 t1_cos_servo 0 v='i(vservo_t1)*cos(2*3.14159265*125k/20*(time - 1u))'
bsin_error_t1 t1_sin_error 0 v='(i(vservo_t1) + (time > 1u ? 10n*sin(2*3.14159265*125k/20*(time - 1u)) : 0))*sin(2*3.14159265*125k/20*(time - 1u))'
bcos_error_t1 t1_cos_error 0 v='(i(vservo_t1) + (time > 1u ? 10n*sin(2*3.14159265*125k/20*(time - 1u)) : 0))*cos(2*3.14159265*125k/20*(time - 1u))'
xbias_t2 vdd 0 en_on t2_isnk1 t2_isnk2 t2_isrc1 t2_isrc2 t2_isrc3 bias
xop_t2 vdd 0 t2_vhalf t2_sum t2_vtri t2_isrc1 en_on opamp
xtri_t2 vdd 0 tone_clk t2_sum t2_vtri en_on tri
xservo_t2 vdd 0 t2_vtri t2_vrefm t2_servo_out t2_isrc2 en_on en_on servo
xclkloss_t2 vdd 0 tone_clk en_on t2_loss t2_isrc3 clkloss
vhalf_t2 t2_half_source 0 {vdd/2}
rhalf_t2 t2_half_source t2_vhalf 45k
chalf_t2 t2_vhalf 0 5p
vrefm_t2 t2_refm_source 0 {0.2*vdd}
rrefm_t2 t2_refm_source t2_vrefm 30k
* slice input gates (W/L 100/1.5 as in the slice core), estimated VTRI wiring, slice bias diodes
xslice_n_t2 0 t2_vtri t2_tail_n vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
xslice_p_t2 0 t2_vtri t2_tail_p vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
itail_n_t2 vdd t2_tail_n 20u
itail_p_t2 vdd t2_tail_p 20u
cwire_t2 t2_vtri 0 100f
xdiode_n_t2 t2_isnk1 t2_isnk1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p_t2 t2_isnk2 t2_isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vservo_t2 t2_servo_out t2_sum 0
itest_t2 0 t2_sum sin(0 10n {125k/15} 1u 0 0)
bsin_servo_t2 t2_sin_servo 0 v='i(vservo_t2)*sin(2*3.14159265*125k/15*(time - 1u))'
bcos_servo_t2 t2_cos_servo 0 v='i(vservo_t2)*cos(2*3.14159265*125k/15*(time - 1u))'
bsin_error_t2 t2_sin_error 0 v='(i(vservo_t2) + (time > 1u ? 10n*sin(2*3.14159265*125k/15*(time - 1u)) : 0))*sin(2*3.14159265*125k/15*(time - 1u))'
bcos_error_t2 t2_cos_error 0 v='(i(vservo_t2) + (time > 1u ? 10n*sin(2*3.14159265*125k/15*(time - 1u)) : 0))*cos(2*3.14159265*125k/15*(time - 1u))'
xbias_t3 vdd 0 en_on t3_isnk1 t3_isnk2 t3_isrc1 t3_isrc2 t3_isrc3 bias
xop_t3 vdd 0 t3_vhalf t3_sum t3_vtri t3_isrc1 en_on opamp
xtri_t3 vdd 0 tone_clk t3_sum t3_vtri en_on tri
xservo_t3 vdd 0 t3_vtri t3_vrefm t3_servo_out t3_isrc2 en_on en_on servo
xclkloss_t3 vdd 0 tone_clk en_on t3_loss t3_isrc3 clkloss
vhalf_t3 t3_half_source 0 {vdd/2}
rhalf_t3 t3_half_source t3_vhalf 45k
chalf_t3 t3_vhalf 0 5p
vrefm_t3 t3_refm_source 0 {0.2*vdd}
rrefm_t3 t3_refm_source t3_vrefm 30k
* slice input gates (W/L 100/1.5 as in the slice core), estimated VTRI wiring, slice bias diodes
xslice_n_t3 0 t3_vtri t3_tail_n vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
xslice_p_t3 0 t3_vtri t3_tail_p vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
itail_n_t3 vdd t3_tail_n 20u
itail_p_t3 vdd t3_tail_p 20u
cwire_t3 t3_vtri 0 100f
xdiode_n_t3 t3_isnk1 t3_isnk1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p_t3 t3_isnk2 t3_isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vservo_t3 t3_servo_out t3_sum 0
itest_t3 0 t3_sum sin(0 10n {125k/11} 1u 0 0)
bsin_servo_t3 t3_sin_servo 0 v='i(vservo_t3)*sin(2*3.14159265*125k/11*(time - 1u))'
bcos_servo_t3 t3_cos_servo 0 v='i(vservo_t3)*cos(2*3.14159265*125k/11*(time - 1u))'
bsin_error_t3 t3_sin_error 0 v='(i(vservo_t3) + (time > 1u ? 10n*sin(2*3.14159265*125k/11*(time - 1u)) : 0))*sin(2*3.14159265*125k/11*(time - 1u))'
bcos_error_t3 t3_cos_error 0 v='(i(vservo_t3) + (time > 1u ? 10n*sin(2*3.14159265*125k/11*(time - 1u)) : 0))*cos(2*3.14159265*125k/11*(time - 1u))'
xbias_t4 vdd 0 en_on t4_isnk1 t4_isnk2 t4_isrc1 t4_isrc2 t4_isrc3 bias
xop_t4 vdd 0 t4_vhalf t4_sum t4_vtri t4_isrc1 en_on opamp
xtri_t4 vdd 0 tone_clk t4_sum t4_vtri en_on tri
xservo_t4 vdd 0 t4_vtri t4_vrefm t4_servo_out t4_isrc2 en_on en_on servo
xclkloss_t4 vdd 0 tone_clk en_on t4_loss t4_isrc3 clkloss
vhalf_t4 t4_half_source 0 {vdd/2}
rhalf_t4 t4_half_source t4_vhalf 45k
chalf_t4 t4_vhalf 0 5p
vrefm_t4 t4_refm_source 0 {0.2*vdd}
rrefm_t4 t4_refm_source t4_vrefm 30k
* slice input gates (W/L 100/1.5 as in the slice core), estimated VTRI wiring, slice bias diodes
xslice_n_t4 0 t4_vtri t4_tail_n vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
xslice_p_t4 0 t4_vtri t4_tail_p vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
itail_n_t4 vdd t4_tail_n 20u
itail_p_t4 vdd t4_tail_p 20u
cwire_t4 t4_vtri 0 100f
xdiode_n_t4 t4_isnk1 t4_isnk1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p_t4 t4_isnk2 t4_isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vservo_t4 t4_servo_out t4_sum 0
itest_t4 0 t4_sum sin(0 10n {125k/8} 1u 0 0)
bsin_servo_t4 t4_sin_servo 0 v='i(vservo_t4)*sin(2*3.14159265*125k/8*(time - 1u))'
bcos_servo_t4 t4_cos_servo 0 v='i(vservo_t4)*cos(2*3.14159265*125k/8*(time - 1u))'
bsin_error_t4 t4_sin_error 0 v='(i(vservo_t4) + (time > 1u ? 10n*sin(2*3.14159265*125k/8*(time - 1u)) : 0))*sin(2*3.14159265*125k/8*(time - 1u))'
bcos_error_t4 t4_cos_error 0 v='(i(vservo_t4) + (time > 1u ? 10n*sin(2*3.14159265*125k/8*(time - 1u)) : 0))*cos(2*3.14159265*125k/8*(time - 1u))'

.tran 100n 600u

* settling: last entry into 5 mV, and settled at the end
.meas tran last_a when v(a_error)=5m cross=last
.meas tran last_b when v(b_error)=5m cross=last
.meas tran final_a find v(a_error) at=599.9u
.meas tran final_b find v(b_error) at=599.9u
.meas tran settle_a_us param='final_a < 5m ? (last_a - 1u)*1e6 : 1000'
.meas tran settle_b_us param='final_b < 5m ? (last_b - 1u)*1e6 : 1000'
.meas tran settle_us param='max(settle_a_us, settle_b_us)'

* triangle after settling
.meas tran tri_max max v(a_vtri) from=584u to=600u
.meas tran tri_min min v(a_vtri) from=584u to=600u
.meas tran tri_mean avg v(a_vtri) from=584u to=600u
.meas tran tri_amplitude_mv param='(tri_max - tri_min)*500'
.meas tran tri_mean_mv param='tri_mean*1e3'
.meas tran mean_error_mv param='final_a*1e3'

* lag: centre of the window cut 0.1 V below the peak (above the trough), from the clock edge
.meas tran clk_rise when v(clk)='vdd/2' rise=1 td=584u
.meas tran clk_fall when v(clk)='vdd/2' fall=1 td=588u
.meas tran peak_up when v(a_vtri)='0.2*vdd + 0.1' rise=1 td=581.5u
.meas tran peak_down when v(a_vtri)='0.2*vdd + 0.1' fall=1 td=585u
.meas tran trough_down when v(a_vtri)='0.2*vdd - 0.1' fall=1 td=585.5u
.meas tran trough_up when v(a_vtri)='0.2*vdd - 0.1' rise=1 td=589u
.meas tran lag_peak_ns param='((peak_up + peak_down)/2 - clk_rise)*1e9'
.meas tran lag_trough_ns param='((trough_down + trough_up)/2 - clk_fall)*1e9'

* loop gain at the tones, crossing found by interpolation in log f
.meas tran ss_1 integ v(t1_sin_servo) from=273u to=593u
.meas tran cs_1 integ v(t1_cos_servo) from=273u to=593u
.meas tran se_1 integ v(t1_sin_error) from=273u to=593u
.meas tran ce_1 integ v(t1_cos_error) from=273u to=593u
.meas tran gain_1 param='sqrt((ss_1*ss_1 + cs_1*cs_1)/(se_1*se_1 + ce_1*ce_1))'
.meas tran angle_servo_1 param='ss_1 > 0 ? atan(cs_1/ss_1) : (cs_1 >= 0 ? atan(cs_1/ss_1) + 3.14159265 : atan(cs_1/ss_1) - 3.14159265)'
.meas tran angle_error_1 param='se_1 > 0 ? atan(ce_1/se_1) : (ce_1 >= 0 ? atan(ce_1/se_1) + 3.14159265 : atan(ce_1/se_1) - 3.14159265)'
.meas tran margin_raw_1 param='(angle_servo_1 - angle_error_1)*180/3.14159265'
.meas tran margin_1 param='margin_raw_1 > 180 ? margin_raw_1 - 360 : (margin_raw_1 <= -180 ? margin_raw_1 + 360 : margin_raw_1)'
.meas tran ss_2 integ v(t2_sin_servo) from=353u to=593u
.meas tran cs_2 integ v(t2_cos_servo) from=353u to=593u
.meas tran se_2 integ v(t2_sin_error) from=353u to=593u
.meas tran ce_2 integ v(t2_cos_error) from=353u to=593u
.meas tran gain_2 param='sqrt((ss_2*ss_2 + cs_2*cs_2)/(se_2*se_2 + ce_2*ce_2))'
.meas tran angle_servo_2 param='ss_2 > 0 ? atan(cs_2/ss_2) : (cs_2 >= 0 ? atan(cs_2/ss_2) + 3.14159265 : atan(cs_2/ss_2) - 3.14159265)'
.meas tran angle_error_2 param='se_2 > 0 ? atan(ce_2/se_2) : (ce_2 >= 0 ? atan(ce_2/se_2) + 3.14159265 : atan(ce_2/se_2) - 3.14159265)'
.meas tran margin_raw_2 param='(angle_servo_2 - angle_error_2)*180/3.14159265'
.meas tran margin_2 param='margin_raw_2 > 180 ? margin_raw_2 - 360 : (margin_raw_2 <= -180 ? margin_raw_2 + 360 : margin_raw_2)'
.meas tran ss_3 integ v(t3_sin_servo) from=417u to=593u
.meas tran cs_3 integ v(t3_cos_servo) from=417u to=593u
.meas tran se_3 integ v(t3_sin_error) from=417u to=593u
.meas tran ce_3 integ v(t3_cos_error) from=417u to=593u
.meas tran gain_3 param='sqrt((ss_3*ss_3 + cs_3*cs_3)/(se_3*se_3 + ce_3*ce_3))'
.meas tran angle_servo_3 param='ss_3 > 0 ? atan(cs_3/ss_3) : (cs_3 >= 0 ? atan(cs_3/ss_3) + 3.14159265 : atan(cs_3/ss_3) - 3.14159265)'
.meas tran angle_error_3 param='se_3 > 0 ? atan(ce_3/se_3) : (ce_3 >= 0 ? atan(ce_3/se_3) + 3.14159265 : atan(ce_3/se_3) - 3.14159265)'
.meas tran margin_raw_3 param='(angle_servo_3 - angle_error_3)*180/3.14159265'
.meas tran margin_3 param='margin_raw_3 > 180 ? margin_raw_3 - 360 : (margin_raw_3 <= -180 ? margin_raw_3 + 360 : margin_raw_3)'
.meas tran ss_4 integ v(t4_sin_servo) from=465u to=593u
.meas tran cs_4 integ v(t4_cos_servo) from=465u to=593u
.meas tran se_4 integ v(t4_sin_error) from=465u to=593u
.meas tran ce_4 integ v(t4_cos_error) from=465u to=593u
.meas tran gain_4 param='sqrt((ss_4*ss_4 + cs_4*cs_4)/(se_4*se_4 + ce_4*ce_4))'
.meas tran angle_servo_4 param='ss_4 > 0 ? atan(cs_4/ss_4) : (cs_4 >= 0 ? atan(cs_4/ss_4) + 3.14159265 : atan(cs_4/ss_4) - 3.14159265)'
.meas tran angle_error_4 param='se_4 > 0 ? atan(ce_4/se_4) : (ce_4 >= 0 ? atan(ce_4/se_4) + 3.14159265 : atan(ce_4/se_4) - 3.14159265)'
.meas tran margin_raw_4 param='(angle_servo_4 - angle_error_4)*180/3.14159265'
.meas tran margin_4 param='margin_raw_4 > 180 ? margin_raw_4 - 360 : (margin_raw_4 <= -180 ? margin_raw_4 + 360 : margin_raw_4)'
.meas tran x_12 param='log(gain_1)/(log(gain_1) - log(gain_2))'
.meas tran pm_12 param='margin_1 + x_12*(margin_2 - margin_1)'
.meas tran fu_12 param='exp(log(125e3/20) + x_12*(log(125e3/15) - log(125e3/20)))'
.meas tran x_23 param='log(gain_2)/(log(gain_2) - log(gain_3))'
.meas tran pm_23 param='margin_2 + x_23*(margin_3 - margin_2)'
.meas tran fu_23 param='exp(log(125e3/15) + x_23*(log(125e3/11) - log(125e3/15)))'
.meas tran x_34 param='log(gain_3)/(log(gain_3) - log(gain_4))'
.meas tran pm_34 param='margin_3 + x_34*(margin_4 - margin_3)'
.meas tran fu_34 param='exp(log(125e3/11) + x_34*(log(125e3/8) - log(125e3/11)))'
.meas tran phase_margin_deg param='gain_1 >= 1 && gain_2 < 1 ? pm_12 : (gain_2 >= 1 && gain_3 < 1 ? pm_23 : (gain_3 >= 1 && gain_4 < 1 ? pm_34 : -999))'
.meas tran unity_khz param='gain_1 >= 1 && gain_2 < 1 ? fu_12*1e-3 : (gain_2 >= 1 && gain_3 < 1 ? fu_23*1e-3 : (gain_3 >= 1 && gain_4 < 1 ? fu_34*1e-3 : -999))'

.control
set num_threads=1
.endc
.end
