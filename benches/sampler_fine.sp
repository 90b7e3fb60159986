Sampler decisions through zero reading at a 10 ps step

* The body runs at a 10 ns maximum step, as the whole-circuit decks do. Here an oscillator puts
* a time point every 10 ps from the end of each window that opened its switch until its
* release drops: through the gate-path ramp, the hold, the closing kick, the strobe and the
* decision. A 10 ps step over the whole 244 us would take about seven hours.
.control
set max_step = 10n
.endc
afine_gate_n [winn_b_d reln_d seenn_d] fine_n_d gate
afine_gate_p [winp_b_d relp_d seenp_d] fine_p_d gate
afine [fine_n_d fine_p_d] fine_d either
abridge_fine [fine_d] [fine] dac_fine
.model dac_fine dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10
afine_clock fine fine_tick_d fine_clock
.model fine_clock d_osc cntl_array=[0 0.4 0.6 1] freq_array=[1e3 1e3 25e9 25e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
abridge_tick [fine_tick_d] [fine_tick] dac_tick
.model dac_tick dac_bridge out_low=0 out_high=1 t_rise=1e-11 t_fall=1e-11
rfine_tick fine_tick 0 1meg

.include sampler_body.sp
.end
