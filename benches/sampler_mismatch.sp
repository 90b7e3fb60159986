Sampler offset: divider, hold and StrongARM with mismatch

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vgate vgate 0 {vgate}
ven en 0 {vdd}

* One decision every 200 ns: reset on until 100 ns, the reading steps onto the switch nodes at
* 110 ns, hold at 150 ns, strobe from 155 to 175 ns. The reading rises 0.25 mV a cycle from
* -10 mV; the first cycle steps 40 mV to measure the divider ratio.
.param cycle=200n
.param cycles=82
.param first_reading=-10.25m
.param reading_step=0.25m
.param calibration=40m
.csparam cycle_c={cycle}
.csparam cycles_c={cycles}
.csparam first_reading_c={first_reading}
.csparam reading_step_c={reading_step}
.csparam calibration_c={calibration}
.csparam stop_c={(cycles+0.5)*cycle}

* switch nodes at the mid rail, 2 ohm as a closed switch, each carrying half the reading
vmid vmid 0 {vgate/2}
bstep step 0 v='min(max((time-floor(time/cycle)*cycle-110n)/2n,0),1)-min(max((time-floor(time/cycle)*cycle-185n)/2n,0),1)'
breading reading 0 v='time < cycle ? calibration : first_reading+(floor(time/cycle)-1)*reading_step'
bswn swn_src 0 v='v(vmid)+0.5*v(reading)*v(step)'
bswp swp_src 0 v='v(vmid)-0.5*v(reading)*v(step)'
rswn swn_src swn 2
rswp swp_src swp 2

* reset and hold at the gate rail, strobe through a kit buffer, with real edges
vrst rst_src 0 pulse({vgate} 0 100n 0.3n 0.3n {80n-0.3n} {cycle})
vtrack track_src 0 pulse({vgate} 0 150n 0.2n 0.2n {30n-0.2n} {cycle})
vstrobe strobe_src 0 pulse(0 {vdd} 155n 0.5n 0.5n {20n-0.5n} {cycle})
rrst rst_src rst 1k
rtrack track_src track 1k
rstrobe strobe_src strobe_in 1k
crst rst 0 20f
ctrack track 0 20f
xbuf_strobe strobe_in 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
cstrobe strobe 0 20f

* the sampler's analog path as in the core
xdivider vdda 0 en swn swp rst track hn hp divider
xstrongarm vdda 0 hp hn strobe en sign done strongarm

.control
set num_threads=1
save v(sign) v(done) v(hn) v(hp) v(swn) v(swp) v(track)
tran 0.1n $&stop_c 0 0.1n
rusage time

* divider ratio from the calibration step, at the hold
let vdd_half = vdd_c/2
let vgate_half = vgate_c/2
let held_n = 0
let held_p = 0
let base_n = 0
let base_p = 0
meas tran held_n find v(hn) when v(track)=vgate_half fall=1 > /dev/null
meas tran held_p find v(hp) when v(track)=vgate_half fall=1 > /dev/null
meas tran base_n find v(hn) at=100n > /dev/null
meas tran base_p find v(hp) at=100n > /dev/null
let ratio = ((held_n - held_p) - (base_n - base_p))/calibration_c

* decision of each cycle as the logic takes it, at DONE
let decision = vector(cycles_c)
let failed = 0
let k = 1
while k lt cycles_c
  let sign_done = -1
  let edge = k + 1
  meas tran sign_done find v(sign) when v(done)=vdd_half rise=edge > /dev/null
  if sign_done lt 0
    let failed = failed + 1
  end
  let decision[k] = sign_done gt vdd_half
  let k = k + 1
end

* reading at which the decision flips
let flips = 0
let flip = 0
let k = 2
while k lt cycles_c
  if decision[k] ne decision[k-1]
    let flips = flips + 1
    let flip = first_reading_c + (k - 1.5)*reading_step_c
  end
  let k = k + 1
end
let offset_switch_mv = 1e3*flip
let offset_input_mv = offset_switch_mv*ratio
echo "divider_ratio = $&ratio"
echo "flips = $&flips"
if flips eq 1
  echo "offset_switch_mv = $&offset_switch_mv"
  echo "offset_input_mv = $&offset_input_mv"
else
  echo "sampler_mismatch: the decision flipped $&flips times"
end
echo "failed_events = $&failed"
quit
.endc

.csparam vdd_c={vdd}
.csparam vgate_c={vgate}
.end
