* Sampler bench body

* supplies; the sampler cells have their own so that their current is seen
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vgate vgate 0 {vgate}
vdda_sampler vdda_sampler 0 {vdd}
vgate_sampler vgate_sampler 0 {vgate}
ven en_src 0 {vdd}
ren en_src en 1k

* mid rail with its external 1 uF
vmid_src vmid_src 0 {vgate/2}
rmid vmid_src vmid 1k
cmid vmid 0 1u
.ic v(vmid)={vgate/2}

* windows every 8 us, N centred at 4 us and P at 8 us, then one short window of each
.param period=8u
.param half_window=1u
.param cycles=29
.param short_window=4n
vwinn winn_src winn_short pulse(0 {vdd} {0.5*period-half_window} 1n 1n {2*half_window-1n} {period} {cycles})
vwinp winp_src winp_short pulse(0 {vdd} {period-half_window} 1n 1n {2*half_window-1n} {period} {cycles})
vwinn_short winn_short 0 pulse(0 {vdd} {(cycles+0.5)*period} 0.5n 0.5n {short_window-0.5n} 1)
vwinp_short winp_short 0 pulse(0 {vdd} {(cycles+1)*period} 0.5n 0.5n {short_window-0.5n} 1)
rwinn winn_src winn 1k
rwinp winp_src winp 1k
cwinn winn 0 10f
cwinp winp 0 10f

* Tank-like current into T, with the amplitude of the locked tank. Its zero sits late on the
* N window centre by an offset that grows by the slide every cycle and early on the P window
* centre by the same amount about the centre offset, so the N reading sweeps up through zero
* while the P reading sweeps down, and SIGN toggles from window to window.
.param ipeak='0.6366*vdrv/131'
.param centre=8.6n
.param slide=0.25n
.param first_offset='centre-0.5*(cycles-1)*slide'
bshift shift 0 v='centre+(first_offset+slide*(time-0.5*period)/period-centre)*(-cos(2*pi*time/period))'
btank 0 t i='-ipeak*sin(2*pi*(time-0.5*period-v(shift))/period)'
cn t swn 6n
cp t swp 6n
rt t vmid 100meg
.ic v(t)={vgate/2}

* switch paths
xlsn vdda vgate 0 winn en lsn_out lsn_outb lsgate
xlsp vdda vgate 0 winp en lsp_out lsp_outb lsgate
xgdn vgate 0 lsn_outb gate_n stage1_n gatedrv
xgdp vgate 0 lsp_out gate_p stage1_p gatedrv
xswn swn vmid gate_n 0 swn
xswp swp vmid gate_p vgate swp

* sampler as in the core
xdivider vdda_sampler 0 en swn swp rst track hn hp divider
xsample vdda_sampler vgate_sampler 0 en reln relp stage1_n stage1_p gate_n gate_p rst track openn openp heldn heldp sample
xstrongarm vdda_sampler 0 hp hn strobe en sign done strongarm

* a second sampler in power-down: EN and the releases low, both switches closed
vdda_off vdda_off 0 {vdd}
vgate_off vgate_off 0 {vgate}
xdivider_off vdda_off 0 0 vmid_src vmid_src rst_off track_off hn_off hp_off divider
xsample_off vdda_off vgate_off 0 0 0 0 0 vgate_off vgate_off 0 rst_off track_off openn_off openp_off heldn_off heldp_off sample
xstrongarm_off vdda_off 0 hp_off hn_off 0 0 sign_off done_off strongarm

* logic: bridges at VDDA/2, 0.1 ns gates
abridge_in [winn winp openn openp heldn heldp done sign] [winn_d winp_d openn_d openp_d heldn_d heldp_d done_d sign_d] adc_core
.model adc_core adc_bridge in_low='vdd/2' in_high='vdd/2' rise_delay=1e-10 fall_delay=1e-10
.model gate d_and rise_delay=1e-10 fall_delay=1e-10
.model either d_or rise_delay=1e-10 fall_delay=1e-10
.model invert d_inverter rise_delay=1e-10 fall_delay=1e-10
.model flop d_dff clk_delay=1e-10 set_delay=1e-10 reset_delay=1e-10 rise_delay=1e-10 fall_delay=1e-10 ic=0
.model high d_pullup
ahigh one high

* release at the window's rise until its decision, or until the other window if none came
aclearn [done_d winp_d] clearn either
aclearp [done_d winn_d] clearp either
areln one winn_d NULL clearn reln_d reln_b_d flop
arelp one winp_d NULL clearp relp_d relp_b_d flop

* count a window only if its real gate opened
aseenn one openn_d NULL reln_b_d seenn_d seenn_b_d flop
aseenp one openp_d NULL relp_b_d seenp_d seenp_b_d flop

* strobe once the window has ended and the replica holds
ainvn winn_d winn_b_d invert
ainvp winp_d winp_b_d invert
astroben [reln_d winn_b_d heldn_d seenn_d] strobe_n_d gate
astrobep [relp_d winp_b_d heldp_d seenp_d] strobe_p_d gate
astrobe [strobe_n_d strobe_p_d] strobe_d either

* capture each decision at DONE
acapturen [done_d reln_d] capture_n_d gate
acapturep [done_d relp_d] capture_p_d gate
asignn sign_d capture_n_d NULL NULL sign_n_d sign_n_b_d flop
asignp sign_d capture_p_d NULL NULL sign_p_d sign_p_b_d flop

* logic out through kit buffers, as in the top level
abridge_out [reln_d relp_d strobe_d] [reln_b relp_b strobe_b] dac_core
.model dac_core dac_bridge out_low=0 out_high='vdd' t_rise=1e-9 t_fall=1e-9
xbuf_reln reln_b 0 0 vddd vddd reln sky130_fd_sc_hd__buf_2
xbuf_relp relp_b 0 0 vddd vddd relp sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_b 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
creln reln 0 20f
crelp relp 0 20f
cstrobe strobe 0 20f

* measurement only: conduction probes, one finger of each switch at 100 nA x W/L
xprobe_n probe_dn gate_n vmid 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=1
+ ad='15*0.29' as='15*0.29' pd='2*(15+0.29)' ps='2*(15+0.29)' nrd=0 nrs=0
xprobe_p probe_dp gate_p vmid vgate sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad='5*0.29' as='5*0.29' pd='2*(5+0.29)' ps='2*(5+0.29)' nrd=0 nrs=0
vprobe_n probe_dn vmid 50m
vprobe_p vmid probe_dp 50m
bconduct_n conduct_n 0 v='-i(vprobe_n)/3u'
bconduct_p conduct_p 0 v='-i(vprobe_p)/1u'
bdiff diff 0 v='v(swn)-v(swp)'

* parameters for the control block
.csparam vdd_c={vdd}
.csparam vgate_c={vgate}
.csparam period_c={period}
.csparam half_window_c={half_window}
.csparam cycles_c={cycles}
.csparam stop_c={(cycles+1.5)*period}

.control
set num_threads=1
save v(winn) v(winp) v(gate_n) v(gate_p) v(rst) v(track) v(strobe) v(done) v(sign) v(openn) v(openp)
+ v(reln) v(relp) v(conduct_n) v(conduct_p) v(diff) v(hn) v(hp) v(xdivider.ref)
+ i(vdda_sampler) i(vgate_sampler) i(vdda_off) i(vgate_off) v(openn_off) v(openp_off) v(heldn_off)
+ v(heldp_off) v(sign_off) v(done_off) v(rst_off) v(track_off)
tran 0.1n $&stop_c 0 $max_step
rusage time

let vdd_half = vdd_c/2
let vgate_half = vgate_c/2
let settled = 0.9*vdd_c
let cleared = 0.1*vdd_c
let failed = 0
let sign_margin = 1
let sign_moves = 0
let done_after_strobe = 1

* every window of each switch in turn; meas keeps only seven digits of an absolute time, so
* every interval is taken as a difference (trig and targ) and every level where it crosses
let first_rise_n = 0.5*period_c - half_window_c
let first_rise_p = period_c - half_window_c
foreach side n p
  let first_rise = first_rise_{$side}
  let reading = vector(cycles_c)
  let decision = vector(cycles_c)
  let lead = vector(cycles_c)
  let decision_time = vector(cycles_c)
  let release_lead = vector(cycles_c)
  let k = 0
  while k lt cycles_c
    let window_rise = first_rise + k*period_c
    let window_fall = window_rise + 2*half_window_c

    * intervals of this window
    let lead_k = -1
    let decision_k = -1
    let release_k = -1
    let done_k = -1
    meas tran lead_k trig v(track) val=vgate_half fall=1 td=window_fall targ v(conduct_{$side}) val=1 rise=1 td=window_fall > /dev/null
    meas tran decision_k trig v(strobe) val=vdd_half rise=1 td=window_fall targ v(done) val=vdd_half rise=1 td=window_fall > /dev/null
    meas tran release_k trig v(rst) val=vgate_half fall=1 td=window_rise targ v(conduct_{$side}) val=1 fall=1 td=window_rise > /dev/null
    meas tran done_k trig v(strobe) val=vdd_half fall=1 td=window_fall targ v(done) val=vdd_half fall=1 td=window_fall > /dev/null
    if lead_k lt 0 or decision_k lt 0 or release_k lt 0
      echo "sampler: window $&k of $side lacks an event"
      let failed = failed + 1
    end

    * reading at the switch node, and SIGN as the logic captures it
    let diff_release = 0
    let diff_hold = 0
    let sign_strobe = 0
    let sign_done = 0
    meas tran diff_release find v(diff) when v(rst)=vgate_half fall=1 td=window_rise > /dev/null
    meas tran diff_hold find v(diff) when v(track)=vgate_half fall=1 td=window_fall > /dev/null
    meas tran sign_strobe find v(sign) when v(strobe)=vdd_half rise=1 td=window_fall > /dev/null
    meas tran sign_done find v(sign) when v(done)=vdd_half rise=1 td=window_fall > /dev/null
    let reading[k] = 1e3*(diff_hold - diff_release)
    let decision[k] = sign_done gt vdd_half
    let lead[k] = 1e9*lead_k
    let decision_time[k] = 1e9*decision_k
    let release_lead[k] = 1e9*release_k
    let done_after_strobe = min(done_after_strobe, done_k)

    * SIGN settled ahead of DONE where it moved
    if (sign_done gt vdd_half) and (sign_strobe lt vdd_half)
      let settle_k = -1
      meas tran settle_k trig v(sign) val=settled rise=1 td=window_fall targ v(done) val=vdd_half rise=1 td=window_fall > /dev/null
      let sign_margin = min(sign_margin, settle_k)
      let sign_moves = sign_moves + 1
    end
    if (sign_done lt vdd_half) and (sign_strobe gt vdd_half)
      let settle_k = -1
      meas tran settle_k trig v(sign) val=cleared fall=1 td=window_fall targ v(done) val=vdd_half rise=1 td=window_fall > /dev/null
      let sign_margin = min(sign_margin, settle_k)
      let sign_moves = sign_moves + 1
    end
    let k = k + 1
  end

  * reading at which the decision flips, and how often it did
  let flips = 0
  let flip = 0
  let k = 1
  while k lt cycles_c
    if decision[k] ne decision[k-1]
      let flips = flips + 1
      let flip = (reading[k] + reading[k-1])/2
    end
    let k = k + 1
  end

  * decision time of the window nearest a 1 mV reading
  let nearest = 0
  let k = 1
  while k lt cycles_c
    if abs(reading[k] - 1) lt abs(reading[nearest] - 1)
      let nearest = k
    end
    let k = k + 1
  end
  let reading_first = reading[0]
  let reading_last = reading[cycles_c - 1]
  let reading_nearest = reading[nearest]
  let time_nearest = decision_time[nearest]
  let lead_min = vecmin(lead)
  let lead_max = vecmax(lead)
  let release_min = vecmin(release_lead)
  let decision_max = vecmax(decision_time)
  echo "sweep_{$side}_first_mv = $&reading_first"
  echo "sweep_{$side}_last_mv = $&reading_last"
  echo "flips_{$side} = $&flips"
  if flips eq 1
    echo "flip_{$side}_mv = $&flip"
  else
    echo "sampler: the $side decision flipped $&flips times"
  end
  echo "lead_{$side}_min_ns = $&lead_min"
  echo "lead_{$side}_max_ns = $&lead_max"
  echo "decision_{$side}_1mv_ns = $&time_nearest"
  echo "decision_{$side}_1mv_reading_mv = $&reading_nearest"
  echo "decision_{$side}_max_ns = $&decision_max"
  echo "release_{$side}_lead_ns = $&release_min"
end

* order of SIGN, DONE and STROBE
let sign_margin_ns = 1e9*sign_margin
let done_after_strobe_ns = 1e9*done_after_strobe
echo "sign_moves = $&sign_moves"
echo "sign_before_done_ns = $&sign_margin_ns"
echo "done_after_strobe_ns = $&done_after_strobe_ns"

* short windows: no OPEN, no strobe
let short_from = (cycles_c + 0.5)*period_c - 10n
let short_to = stop_c
meas tran open_short_n max v(openn) from=short_from to=short_to > /dev/null
meas tran open_short_p max v(openp) from=short_from to=short_to > /dev/null
meas tran strobe_short max v(strobe) from=short_from to=short_to > /dev/null
echo "short_open_n_v = $&open_short_n"
echo "short_open_p_v = $&open_short_p"
echo "short_strobe_v = $&strobe_short"

* reset reference over the sweep after the first cycle
let ref_from = period_c
let ref_to = cycles_c*period_c
meas tran ref_max max v(xdivider.ref) from=ref_from to=ref_to > /dev/null
meas tran ref_min min v(xdivider.ref) from=ref_from to=ref_to > /dev/null
meas tran ref_mean avg v(xdivider.ref) from=ref_from to=ref_to > /dev/null
let ref_ripple_mv = 1e3*(ref_max - ref_min)
let ref_ratio = ref_mean/vdd_c
echo "ref_ripple_mv = $&ref_ripple_mv"
echo "ref_vdda_ratio = $&ref_ratio"
* sampler current over the third cycle, and the power-down copy at the end
let cycle_from = 2*period_c
let cycle_to = 3*period_c
let off_from = stop_c - 2u
meas tran core_charge integ i(vdda_sampler) from=cycle_from to=cycle_to > /dev/null
meas tran gate_charge integ i(vgate_sampler) from=cycle_from to=cycle_to > /dev/null
meas tran core_off avg i(vdda_off) from=off_from to=stop_c > /dev/null
meas tran gate_off avg i(vgate_off) from=off_from to=stop_c > /dev/null
let core_ua = -1e6*core_charge/period_c
let gate_ua = -1e6*gate_charge/period_c
let off_core_na = -1e9*core_off
let off_gate_na = -1e9*gate_off
echo "sampler_core_ua = $&core_ua"
echo "sampler_gate_ua = $&gate_ua"
echo "off_core_na = $&off_core_na"
echo "off_gate_na = $&off_gate_na"
let off_outputs = 0
foreach output openn_off openp_off heldn_off heldp_off sign_off done_off
  let level = 1
  meas tran level max v($output) from=off_from to=stop_c > /dev/null
  let off_outputs = max(off_outputs, level)
end
meas tran off_reset min v(rst_off) from=off_from to=stop_c > /dev/null
meas tran off_track min v(track_off) from=off_from to=stop_c > /dev/null
echo "off_outputs_max_v = $&off_outputs"
echo "off_reset_min_v = $&off_reset"
echo "off_track_min_v = $&off_track"
echo "failed_events = $&failed"
quit
.endc
