* ttune_top: tapcoiltune with its logic

.subckt ttune_top CLK EN RST_N GAIN2 GAIN1 GAIN0 LOAD CODE_IN7 CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DR SWN SWP VMID VDDA VDDD VDRV VGATE VSS

* clock to the analog blocks
xclkbuf CLK VSS VSS VDDA VDDA clkc sky130_fd_sc_hd__clkbuf_4

* pins and comparator outputs into the logic
abridge_in [CLK EN RST_N GAIN2 GAIN1 GAIN0 LOAD CODE_IN7 CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0] [clk_d en_d rst_n_d gain2_d gain1_d gain0_d load_d code_in7_d code_in6_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d] ttune_adc
abridge_core [WINN WINP SIGN LOSS] [winn_d winp_d sign_d loss_d] ttune_adc
.model ttune_adc adc_bridge in_low='vdd/2' in_high='vdd/2' rise_delay=1e-10 fall_delay=1e-10

* logic, compiled by make and named by the bench's ttune_logic model
alogic [clk_d en_d rst_n_d gain2_d gain1_d gain0_d load_d code_in7_d code_in6_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d winn_d winp_d sign_d loss_d]
+ [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d bias_en_d int_en_d run_d chg_d
+ prow15_n_d prow14_n_d prow13_n_d prow12_n_d prow11_n_d prow10_n_d prow9_n_d prow8_n_d prow7_n_d prow6_n_d prow5_n_d prow4_n_d prow3_n_d prow2_n_d prow1_n_d prow0_n_d pcol15_n_d pcol14_n_d pcol13_n_d pcol12_n_d pcol11_n_d pcol10_n_d pcol9_n_d pcol8_n_d pcol7_n_d pcol6_n_d pcol5_n_d pcol4_n_d pcol3_n_d pcol2_n_d pcol1_n_d pcol0_n_d nrow15_n_d nrow14_n_d nrow13_n_d nrow12_n_d nrow11_n_d nrow10_n_d nrow9_n_d nrow8_n_d nrow7_n_d nrow6_n_d nrow5_n_d nrow4_n_d nrow3_n_d nrow2_n_d nrow1_n_d nrow0_n_d ncol15_n_d ncol14_n_d ncol13_n_d ncol12_n_d ncol11_n_d ncol10_n_d ncol9_n_d ncol8_n_d ncol7_n_d ncol6_n_d ncol5_n_d ncol4_n_d ncol3_n_d ncol2_n_d ncol1_n_d ncol0_n_d] ttune_logic

* logic out to the pins and the analog blocks
abridge_out [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d bias_en_d int_en_d run_d chg_d
+ prow15_n_d prow14_n_d prow13_n_d prow12_n_d prow11_n_d prow10_n_d prow9_n_d prow8_n_d prow7_n_d prow6_n_d prow5_n_d prow4_n_d prow3_n_d prow2_n_d prow1_n_d prow0_n_d pcol15_n_d pcol14_n_d pcol13_n_d pcol12_n_d pcol11_n_d pcol10_n_d pcol9_n_d pcol8_n_d pcol7_n_d pcol6_n_d pcol5_n_d pcol4_n_d pcol3_n_d pcol2_n_d pcol1_n_d pcol0_n_d nrow15_n_d nrow14_n_d nrow13_n_d nrow12_n_d nrow11_n_d nrow10_n_d nrow9_n_d nrow8_n_d nrow7_n_d nrow6_n_d nrow5_n_d nrow4_n_d nrow3_n_d nrow2_n_d nrow1_n_d nrow0_n_d ncol15_n_d ncol14_n_d ncol13_n_d ncol12_n_d ncol11_n_d ncol10_n_d ncol9_n_d ncol8_n_d ncol7_n_d ncol6_n_d ncol5_n_d ncol4_n_d ncol3_n_d ncol2_n_d ncol1_n_d ncol0_n_d]
+ [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 bias_en_b int_en_b run_b chg_b
+ prow15_n_b prow14_n_b prow13_n_b prow12_n_b prow11_n_b prow10_n_b prow9_n_b prow8_n_b prow7_n_b prow6_n_b prow5_n_b prow4_n_b prow3_n_b prow2_n_b prow1_n_b prow0_n_b pcol15_n_b pcol14_n_b pcol13_n_b pcol12_n_b pcol11_n_b pcol10_n_b pcol9_n_b pcol8_n_b pcol7_n_b pcol6_n_b pcol5_n_b pcol4_n_b pcol3_n_b pcol2_n_b pcol1_n_b pcol0_n_b nrow15_n_b nrow14_n_b nrow13_n_b nrow12_n_b nrow11_n_b nrow10_n_b nrow9_n_b nrow8_n_b nrow7_n_b nrow6_n_b nrow5_n_b nrow4_n_b nrow3_n_b nrow2_n_b nrow1_n_b nrow0_n_b ncol15_n_b ncol14_n_b ncol13_n_b ncol12_n_b ncol11_n_b ncol10_n_b ncol9_n_b ncol8_n_b ncol7_n_b ncol6_n_b ncol5_n_b ncol4_n_b ncol3_n_b ncol2_n_b ncol1_n_b ncol0_n_b] ttune_dac
.model ttune_dac dac_bridge out_low=0 out_high='vdd' t_rise=1e-9 t_fall=1e-9

* buffers on the bridge outputs
xbuf_bias_en bias_en_b VSS VSS VDDD VDDD bias_en sky130_fd_sc_hd__buf_2
xbuf_int_en int_en_b VSS VSS VDDD VDDD int_en sky130_fd_sc_hd__buf_2
xbuf_run run_b VSS VSS VDDD VDDD run sky130_fd_sc_hd__buf_2
xbuf_chg chg_b VSS VSS VDDD VDDD chg sky130_fd_sc_hd__buf_2
xinv_prow15 prow15_n_b VSS VSS VDDD VDDD prow15 sky130_fd_sc_hd__inv_1
xinv_prow14 prow14_n_b VSS VSS VDDD VDDD prow14 sky130_fd_sc_hd__inv_1
xinv_prow13 prow13_n_b VSS VSS VDDD VDDD prow13 sky130_fd_sc_hd__inv_1
xinv_prow12 prow12_n_b VSS VSS VDDD VDDD prow12 sky130_fd_sc_hd__inv_1
xinv_prow11 prow11_n_b VSS VSS VDDD VDDD prow11 sky130_fd_sc_hd__inv_1
xinv_prow10 prow10_n_b VSS VSS VDDD VDDD prow10 sky130_fd_sc_hd__inv_1
xinv_prow9 prow9_n_b VSS VSS VDDD VDDD prow9 sky130_fd_sc_hd__inv_1
xinv_prow8 prow8_n_b VSS VSS VDDD VDDD prow8 sky130_fd_sc_hd__inv_1
xinv_prow7 prow7_n_b VSS VSS VDDD VDDD prow7 sky130_fd_sc_hd__inv_1
xinv_prow6 prow6_n_b VSS VSS VDDD VDDD prow6 sky130_fd_sc_hd__inv_1
xinv_prow5 prow5_n_b VSS VSS VDDD VDDD prow5 sky130_fd_sc_hd__inv_1
xinv_prow4 prow4_n_b VSS VSS VDDD VDDD prow4 sky130_fd_sc_hd__inv_1
xinv_prow3 prow3_n_b VSS VSS VDDD VDDD prow3 sky130_fd_sc_hd__inv_1
xinv_prow2 prow2_n_b VSS VSS VDDD VDDD prow2 sky130_fd_sc_hd__inv_1
xinv_prow1 prow1_n_b VSS VSS VDDD VDDD prow1 sky130_fd_sc_hd__inv_1
xinv_prow0 prow0_n_b VSS VSS VDDD VDDD prow0 sky130_fd_sc_hd__inv_1
xinv_pcol15 pcol15_n_b VSS VSS VDDD VDDD pcol15 sky130_fd_sc_hd__inv_1
xinv_pcol14 pcol14_n_b VSS VSS VDDD VDDD pcol14 sky130_fd_sc_hd__inv_1
xinv_pcol13 pcol13_n_b VSS VSS VDDD VDDD pcol13 sky130_fd_sc_hd__inv_1
xinv_pcol12 pcol12_n_b VSS VSS VDDD VDDD pcol12 sky130_fd_sc_hd__inv_1
xinv_pcol11 pcol11_n_b VSS VSS VDDD VDDD pcol11 sky130_fd_sc_hd__inv_1
xinv_pcol10 pcol10_n_b VSS VSS VDDD VDDD pcol10 sky130_fd_sc_hd__inv_1
xinv_pcol9 pcol9_n_b VSS VSS VDDD VDDD pcol9 sky130_fd_sc_hd__inv_1
xinv_pcol8 pcol8_n_b VSS VSS VDDD VDDD pcol8 sky130_fd_sc_hd__inv_1
xinv_pcol7 pcol7_n_b VSS VSS VDDD VDDD pcol7 sky130_fd_sc_hd__inv_1
xinv_pcol6 pcol6_n_b VSS VSS VDDD VDDD pcol6 sky130_fd_sc_hd__inv_1
xinv_pcol5 pcol5_n_b VSS VSS VDDD VDDD pcol5 sky130_fd_sc_hd__inv_1
xinv_pcol4 pcol4_n_b VSS VSS VDDD VDDD pcol4 sky130_fd_sc_hd__inv_1
xinv_pcol3 pcol3_n_b VSS VSS VDDD VDDD pcol3 sky130_fd_sc_hd__inv_1
xinv_pcol2 pcol2_n_b VSS VSS VDDD VDDD pcol2 sky130_fd_sc_hd__inv_1
xinv_pcol1 pcol1_n_b VSS VSS VDDD VDDD pcol1 sky130_fd_sc_hd__inv_1
xinv_pcol0 pcol0_n_b VSS VSS VDDD VDDD pcol0 sky130_fd_sc_hd__inv_1
xinv_nrow15 nrow15_n_b VSS VSS VDDD VDDD nrow15 sky130_fd_sc_hd__inv_1
xinv_nrow14 nrow14_n_b VSS VSS VDDD VDDD nrow14 sky130_fd_sc_hd__inv_1
xinv_nrow13 nrow13_n_b VSS VSS VDDD VDDD nrow13 sky130_fd_sc_hd__inv_1
xinv_nrow12 nrow12_n_b VSS VSS VDDD VDDD nrow12 sky130_fd_sc_hd__inv_1
xinv_nrow11 nrow11_n_b VSS VSS VDDD VDDD nrow11 sky130_fd_sc_hd__inv_1
xinv_nrow10 nrow10_n_b VSS VSS VDDD VDDD nrow10 sky130_fd_sc_hd__inv_1
xinv_nrow9 nrow9_n_b VSS VSS VDDD VDDD nrow9 sky130_fd_sc_hd__inv_1
xinv_nrow8 nrow8_n_b VSS VSS VDDD VDDD nrow8 sky130_fd_sc_hd__inv_1
xinv_nrow7 nrow7_n_b VSS VSS VDDD VDDD nrow7 sky130_fd_sc_hd__inv_1
xinv_nrow6 nrow6_n_b VSS VSS VDDD VDDD nrow6 sky130_fd_sc_hd__inv_1
xinv_nrow5 nrow5_n_b VSS VSS VDDD VDDD nrow5 sky130_fd_sc_hd__inv_1
xinv_nrow4 nrow4_n_b VSS VSS VDDD VDDD nrow4 sky130_fd_sc_hd__inv_1
xinv_nrow3 nrow3_n_b VSS VSS VDDD VDDD nrow3 sky130_fd_sc_hd__inv_1
xinv_nrow2 nrow2_n_b VSS VSS VDDD VDDD nrow2 sky130_fd_sc_hd__inv_1
xinv_nrow1 nrow1_n_b VSS VSS VDDD VDDD nrow1 sky130_fd_sc_hd__inv_1
xinv_nrow0 nrow0_n_b VSS VSS VDDD VDDD nrow0 sky130_fd_sc_hd__inv_1
xinv_ncol15 ncol15_n_b VSS VSS VDDD VDDD ncol15 sky130_fd_sc_hd__inv_1
xinv_ncol14 ncol14_n_b VSS VSS VDDD VDDD ncol14 sky130_fd_sc_hd__inv_1
xinv_ncol13 ncol13_n_b VSS VSS VDDD VDDD ncol13 sky130_fd_sc_hd__inv_1
xinv_ncol12 ncol12_n_b VSS VSS VDDD VDDD ncol12 sky130_fd_sc_hd__inv_1
xinv_ncol11 ncol11_n_b VSS VSS VDDD VDDD ncol11 sky130_fd_sc_hd__inv_1
xinv_ncol10 ncol10_n_b VSS VSS VDDD VDDD ncol10 sky130_fd_sc_hd__inv_1
xinv_ncol9 ncol9_n_b VSS VSS VDDD VDDD ncol9 sky130_fd_sc_hd__inv_1
xinv_ncol8 ncol8_n_b VSS VSS VDDD VDDD ncol8 sky130_fd_sc_hd__inv_1
xinv_ncol7 ncol7_n_b VSS VSS VDDD VDDD ncol7 sky130_fd_sc_hd__inv_1
xinv_ncol6 ncol6_n_b VSS VSS VDDD VDDD ncol6 sky130_fd_sc_hd__inv_1
xinv_ncol5 ncol5_n_b VSS VSS VDDD VDDD ncol5 sky130_fd_sc_hd__inv_1
xinv_ncol4 ncol4_n_b VSS VSS VDDD VDDD ncol4 sky130_fd_sc_hd__inv_1
xinv_ncol3 ncol3_n_b VSS VSS VDDD VDDD ncol3 sky130_fd_sc_hd__inv_1
xinv_ncol2 ncol2_n_b VSS VSS VDDD VDDD ncol2 sky130_fd_sc_hd__inv_1
xinv_ncol1 ncol1_n_b VSS VSS VDDD VDDD ncol1 sky130_fd_sc_hd__inv_1
xinv_ncol0 ncol0_n_b VSS VSS VDDD VDDD ncol0 sky130_fd_sc_hd__inv_1

xcore VDDA VSS VDRV VGATE clkc bias_en int_en run chg
+ prow15 prow14 prow13 prow12 prow11 prow10 prow9 prow8 prow7 prow6 prow5 prow4 prow3 prow2 prow1 prow0
+ pcol15 pcol14 pcol13 pcol12 pcol11 pcol10 pcol9 pcol8 pcol7 pcol6 pcol5 pcol4 pcol3 pcol2 pcol1 pcol0
+ nrow15 nrow14 nrow13 nrow12 nrow11 nrow10 nrow9 nrow8 nrow7 nrow6 nrow5 nrow4 nrow3 nrow2 nrow1 nrow0
+ ncol15 ncol14 ncol13 ncol12 ncol11 ncol10 ncol9 ncol8 ncol7 ncol6 ncol5 ncol4 ncol3 ncol2 ncol1 ncol0
+ winn winp sign loss DR SWN SWP VMID ttune_core

.ends ttune_top
