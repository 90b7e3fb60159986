* ttune_top: tapcoiltune with its logic

.subckt ttune_top CLK EN RST_N GAIN2 GAIN1 GAIN0 LOAD CODE_IN7 CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ DR SWN SWP VMID VDDA VDDD VDRV VGATE VSS

* clock to the analog blocks
xclkbuf CLK VSS VSS VDDA VDDA clkc sky130_fd_sc_hd__clkbuf_4

* pins and comparator outputs into the logic
abridge_in [CLK EN RST_N GAIN2 GAIN1 GAIN0 LOAD CODE_IN7 CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0] [clk_d en_d rst_n_d gain2_d gain1_d gain0_d load_d code_in7_d code_in6_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d] ttune_adc
* SIGN comes ahead of DONE in the logic's inputs, so a decision that crosses in the same time step as DONE is applied first
abridge_core [WINN WINP SIGN LOSS OPENN OPENP HELDN HELDP DONE] [winn_d winp_d sign_d loss_d openn_d openp_d heldn_d heldp_d done_d] ttune_adc
.model ttune_adc adc_bridge in_low='vdd/2' in_high='vdd/2' rise_delay=1e-10 fall_delay=1e-10

* logic, compiled by make and named by the bench's ttune_logic model
alogic [clk_d en_d rst_n_d gain2_d gain1_d gain0_d load_d code_in7_d code_in6_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d winn_d winp_d sign_d loss_d
+ openn_d openp_d heldn_d heldp_d done_d]
+ [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d bias_en_n_d int_en_n_d run_n_d chg_d
+ prow15_d prow14_d prow13_d prow12_d prow11_d prow10_d prow9_d prow8_d prow7_d prow6_d prow5_d prow4_d prow3_d prow2_d prow1_d prow0_d pcol15_d pcol14_d pcol13_d pcol12_d pcol11_d pcol10_d pcol9_d pcol8_d pcol7_d pcol6_d pcol5_d pcol4_d pcol3_d pcol2_d pcol1_d pcol0_d nrow15_d nrow14_d nrow13_d nrow12_d nrow11_d nrow10_d nrow9_d nrow8_d nrow7_d nrow6_d nrow5_d nrow4_d nrow3_d nrow2_d nrow1_d nrow0_d ncol15_d ncol14_d ncol13_d ncol12_d ncol11_d ncol10_d ncol9_d ncol8_d ncol7_d ncol6_d ncol5_d ncol4_d ncol3_d ncol2_d ncol1_d ncol0_d
+ reln_d relp_d strobe_d] ttune_logic

* logic out to the pins and the analog blocks
abridge_out [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d bias_en_n_d int_en_n_d run_n_d chg_d]
+ [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 bias_en_n_b int_en_n_b run_n_b chg_b] ttune_dac
.model ttune_dac dac_bridge out_low=0 out_high='vdd' t_rise=1e-9 t_fall=1e-9

* tap selects, delivered inverted to the kit inverters that drive the string's switches
abridge_select [prow15_d prow14_d prow13_d prow12_d prow11_d prow10_d prow9_d prow8_d prow7_d prow6_d prow5_d prow4_d prow3_d prow2_d prow1_d prow0_d pcol15_d pcol14_d pcol13_d pcol12_d pcol11_d pcol10_d pcol9_d pcol8_d pcol7_d pcol6_d pcol5_d pcol4_d pcol3_d pcol2_d pcol1_d pcol0_d nrow15_d nrow14_d nrow13_d nrow12_d nrow11_d nrow10_d nrow9_d nrow8_d nrow7_d nrow6_d nrow5_d nrow4_d nrow3_d nrow2_d nrow1_d nrow0_d ncol15_d ncol14_d ncol13_d ncol12_d ncol11_d ncol10_d ncol9_d ncol8_d ncol7_d ncol6_d ncol5_d ncol4_d ncol3_d ncol2_d ncol1_d ncol0_d]
+ [prow15_b prow14_b prow13_b prow12_b prow11_b prow10_b prow9_b prow8_b prow7_b prow6_b prow5_b prow4_b prow3_b prow2_b prow1_b prow0_b pcol15_b pcol14_b pcol13_b pcol12_b pcol11_b pcol10_b pcol9_b pcol8_b pcol7_b pcol6_b pcol5_b pcol4_b pcol3_b pcol2_b pcol1_b pcol0_b nrow15_b nrow14_b nrow13_b nrow12_b nrow11_b nrow10_b nrow9_b nrow8_b nrow7_b nrow6_b nrow5_b nrow4_b nrow3_b nrow2_b nrow1_b nrow0_b ncol15_b ncol14_b ncol13_b ncol12_b ncol11_b ncol10_b ncol9_b ncol8_b ncol7_b ncol6_b ncol5_b ncol4_b ncol3_b ncol2_b ncol1_b ncol0_b] ttune_dac_inverted
.model ttune_dac_inverted dac_bridge out_low='vdd' out_high=0 t_rise=1e-9 t_fall=1e-9
abridge_rel [reln_d relp_d] [reln_b relp_b] ttune_dac

* StrongARM strobe with short edges. The bridge posts each edge as a breakpoint, so the simulator
* resolves the latch's regeneration at any maximum step.
abridge_strobe [strobe_d] [strobe_b] ttune_dac_strobe
.model ttune_dac_strobe dac_bridge out_low=0 out_high='vdd' t_rise=0.5e-9 t_fall=0.5e-9

* buffers on the bridge outputs
* The logic's outputs rest at 0 with the analog blocks running and no tap selected, because the
* co-simulation holds every output at 0 until its first time step. The benches' operating point
* then finds the blocks biased, and a preloaded start begins settled.
xinv_bias_en bias_en_n_b VSS VSS VDDD VDDD bias_en sky130_fd_sc_hd__inv_2
xinv_int_en int_en_n_b VSS VSS VDDD VDDD int_en sky130_fd_sc_hd__inv_2
xinv_run run_n_b VSS VSS VDDD VDDD run sky130_fd_sc_hd__inv_2
xbuf_chg chg_b VSS VSS VDDD VDDD chg sky130_fd_sc_hd__buf_2
xbuf_reln reln_b VSS VSS VDDD VDDD reln sky130_fd_sc_hd__buf_2
xbuf_relp relp_b VSS VSS VDDD VDDD relp sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_b VSS VSS VDDD VDDD strobe sky130_fd_sc_hd__buf_4
xinv_prow15 prow15_b VSS VSS VDDD VDDD prow15 sky130_fd_sc_hd__inv_1
xinv_prow14 prow14_b VSS VSS VDDD VDDD prow14 sky130_fd_sc_hd__inv_1
xinv_prow13 prow13_b VSS VSS VDDD VDDD prow13 sky130_fd_sc_hd__inv_1
xinv_prow12 prow12_b VSS VSS VDDD VDDD prow12 sky130_fd_sc_hd__inv_1
xinv_prow11 prow11_b VSS VSS VDDD VDDD prow11 sky130_fd_sc_hd__inv_1
xinv_prow10 prow10_b VSS VSS VDDD VDDD prow10 sky130_fd_sc_hd__inv_1
xinv_prow9 prow9_b VSS VSS VDDD VDDD prow9 sky130_fd_sc_hd__inv_1
xinv_prow8 prow8_b VSS VSS VDDD VDDD prow8 sky130_fd_sc_hd__inv_1
xinv_prow7 prow7_b VSS VSS VDDD VDDD prow7 sky130_fd_sc_hd__inv_1
xinv_prow6 prow6_b VSS VSS VDDD VDDD prow6 sky130_fd_sc_hd__inv_1
xinv_prow5 prow5_b VSS VSS VDDD VDDD prow5 sky130_fd_sc_hd__inv_1
xinv_prow4 prow4_b VSS VSS VDDD VDDD prow4 sky130_fd_sc_hd__inv_1
xinv_prow3 prow3_b VSS VSS VDDD VDDD prow3 sky130_fd_sc_hd__inv_1
xinv_prow2 prow2_b VSS VSS VDDD VDDD prow2 sky130_fd_sc_hd__inv_1
xinv_prow1 prow1_b VSS VSS VDDD VDDD prow1 sky130_fd_sc_hd__inv_1
xinv_prow0 prow0_b VSS VSS VDDD VDDD prow0 sky130_fd_sc_hd__inv_1
xinv_pcol15 pcol15_b VSS VSS VDDD VDDD pcol15 sky130_fd_sc_hd__inv_1
xinv_pcol14 pcol14_b VSS VSS VDDD VDDD pcol14 sky130_fd_sc_hd__inv_1
xinv_pcol13 pcol13_b VSS VSS VDDD VDDD pcol13 sky130_fd_sc_hd__inv_1
xinv_pcol12 pcol12_b VSS VSS VDDD VDDD pcol12 sky130_fd_sc_hd__inv_1
xinv_pcol11 pcol11_b VSS VSS VDDD VDDD pcol11 sky130_fd_sc_hd__inv_1
xinv_pcol10 pcol10_b VSS VSS VDDD VDDD pcol10 sky130_fd_sc_hd__inv_1
xinv_pcol9 pcol9_b VSS VSS VDDD VDDD pcol9 sky130_fd_sc_hd__inv_1
xinv_pcol8 pcol8_b VSS VSS VDDD VDDD pcol8 sky130_fd_sc_hd__inv_1
xinv_pcol7 pcol7_b VSS VSS VDDD VDDD pcol7 sky130_fd_sc_hd__inv_1
xinv_pcol6 pcol6_b VSS VSS VDDD VDDD pcol6 sky130_fd_sc_hd__inv_1
xinv_pcol5 pcol5_b VSS VSS VDDD VDDD pcol5 sky130_fd_sc_hd__inv_1
xinv_pcol4 pcol4_b VSS VSS VDDD VDDD pcol4 sky130_fd_sc_hd__inv_1
xinv_pcol3 pcol3_b VSS VSS VDDD VDDD pcol3 sky130_fd_sc_hd__inv_1
xinv_pcol2 pcol2_b VSS VSS VDDD VDDD pcol2 sky130_fd_sc_hd__inv_1
xinv_pcol1 pcol1_b VSS VSS VDDD VDDD pcol1 sky130_fd_sc_hd__inv_1
xinv_pcol0 pcol0_b VSS VSS VDDD VDDD pcol0 sky130_fd_sc_hd__inv_1
xinv_nrow15 nrow15_b VSS VSS VDDD VDDD nrow15 sky130_fd_sc_hd__inv_1
xinv_nrow14 nrow14_b VSS VSS VDDD VDDD nrow14 sky130_fd_sc_hd__inv_1
xinv_nrow13 nrow13_b VSS VSS VDDD VDDD nrow13 sky130_fd_sc_hd__inv_1
xinv_nrow12 nrow12_b VSS VSS VDDD VDDD nrow12 sky130_fd_sc_hd__inv_1
xinv_nrow11 nrow11_b VSS VSS VDDD VDDD nrow11 sky130_fd_sc_hd__inv_1
xinv_nrow10 nrow10_b VSS VSS VDDD VDDD nrow10 sky130_fd_sc_hd__inv_1
xinv_nrow9 nrow9_b VSS VSS VDDD VDDD nrow9 sky130_fd_sc_hd__inv_1
xinv_nrow8 nrow8_b VSS VSS VDDD VDDD nrow8 sky130_fd_sc_hd__inv_1
xinv_nrow7 nrow7_b VSS VSS VDDD VDDD nrow7 sky130_fd_sc_hd__inv_1
xinv_nrow6 nrow6_b VSS VSS VDDD VDDD nrow6 sky130_fd_sc_hd__inv_1
xinv_nrow5 nrow5_b VSS VSS VDDD VDDD nrow5 sky130_fd_sc_hd__inv_1
xinv_nrow4 nrow4_b VSS VSS VDDD VDDD nrow4 sky130_fd_sc_hd__inv_1
xinv_nrow3 nrow3_b VSS VSS VDDD VDDD nrow3 sky130_fd_sc_hd__inv_1
xinv_nrow2 nrow2_b VSS VSS VDDD VDDD nrow2 sky130_fd_sc_hd__inv_1
xinv_nrow1 nrow1_b VSS VSS VDDD VDDD nrow1 sky130_fd_sc_hd__inv_1
xinv_nrow0 nrow0_b VSS VSS VDDD VDDD nrow0 sky130_fd_sc_hd__inv_1
xinv_ncol15 ncol15_b VSS VSS VDDD VDDD ncol15 sky130_fd_sc_hd__inv_1
xinv_ncol14 ncol14_b VSS VSS VDDD VDDD ncol14 sky130_fd_sc_hd__inv_1
xinv_ncol13 ncol13_b VSS VSS VDDD VDDD ncol13 sky130_fd_sc_hd__inv_1
xinv_ncol12 ncol12_b VSS VSS VDDD VDDD ncol12 sky130_fd_sc_hd__inv_1
xinv_ncol11 ncol11_b VSS VSS VDDD VDDD ncol11 sky130_fd_sc_hd__inv_1
xinv_ncol10 ncol10_b VSS VSS VDDD VDDD ncol10 sky130_fd_sc_hd__inv_1
xinv_ncol9 ncol9_b VSS VSS VDDD VDDD ncol9 sky130_fd_sc_hd__inv_1
xinv_ncol8 ncol8_b VSS VSS VDDD VDDD ncol8 sky130_fd_sc_hd__inv_1
xinv_ncol7 ncol7_b VSS VSS VDDD VDDD ncol7 sky130_fd_sc_hd__inv_1
xinv_ncol6 ncol6_b VSS VSS VDDD VDDD ncol6 sky130_fd_sc_hd__inv_1
xinv_ncol5 ncol5_b VSS VSS VDDD VDDD ncol5 sky130_fd_sc_hd__inv_1
xinv_ncol4 ncol4_b VSS VSS VDDD VDDD ncol4 sky130_fd_sc_hd__inv_1
xinv_ncol3 ncol3_b VSS VSS VDDD VDDD ncol3 sky130_fd_sc_hd__inv_1
xinv_ncol2 ncol2_b VSS VSS VDDD VDDD ncol2 sky130_fd_sc_hd__inv_1
xinv_ncol1 ncol1_b VSS VSS VDDD VDDD ncol1 sky130_fd_sc_hd__inv_1
xinv_ncol0 ncol0_b VSS VSS VDDD VDDD ncol0 sky130_fd_sc_hd__inv_1

xcore VDDA VSS VDRV VGATE clkc bias_en int_en run chg
+ prow15 prow14 prow13 prow12 prow11 prow10 prow9 prow8 prow7 prow6 prow5 prow4 prow3 prow2 prow1 prow0
+ pcol15 pcol14 pcol13 pcol12 pcol11 pcol10 pcol9 pcol8 pcol7 pcol6 pcol5 pcol4 pcol3 pcol2 pcol1 pcol0
+ nrow15 nrow14 nrow13 nrow12 nrow11 nrow10 nrow9 nrow8 nrow7 nrow6 nrow5 nrow4 nrow3 nrow2 nrow1 nrow0
+ ncol15 ncol14 ncol13 ncol12 ncol11 ncol10 ncol9 ncol8 ncol7 ncol6 ncol5 ncol4 ncol3 ncol2 ncol1 ncol0
+ winn winp sign loss DR SWN SWP VMID
+ reln relp strobe openn openp heldn heldp done ttune_core

.ends ttune_top
