Sampler with the switches carrying tank current

* supplies
vdda vdda 0 {vdd}
vgate vgate 0 {vgate}
vhalf vhalf_src 0 {vdd/2}
rhalf vhalf_src vhalf 2k
vref vref 0 {vdd/2}

* tank and drive
* The drive period is 3 ns short of the window period, so the windows slide later against
* the current zeros, by about 1.7 ns a cycle.
.param period=8u
.param drive_period='period-3n'
.param half_window=1.29u
.param first_offset=-25n
vdrive drive 0 pulse(0 {vdrv} 0 2n 2n {drive_period/2-2n} {drive_period})
* Start near the locked state: the operating point holds V_C at its first trough through the
* coil, with no coil current, and the step back to zero leaves only 6 uA in the coil.
vkick drive kick pwl(0 '3.31*vdrv' 1n 0)
rdrive kick dr 7
lcoil dr coil 1m
rcoil coil vsense 118
vsense vsense vc 0
cfix vc t 2n
cn t swn 6n
cp t swp 6n
vmid_src vmid_src 0 {vgate/2}
rmid vmid_src vmid 10k
cmid vmid 0 1u
.ic v(t)='vgate/2-0.72*vdrv'

* windows, centred on the drive edges plus the sliding offset
vwinn winn_src 0 pulse(0 {vdd} {period-half_window+first_offset} 1n 1n {2*half_window} {period})
vwinp winp_src 0 pulse(0 {vdd} {1.5*period-half_window+first_offset} 1n 1n {2*half_window} {period})
rwinn winn_src winn 1k
rwinp winp_src winp 1k
cwinn winn 0 5f
cwinp winp 0 5f
ven en_src 0 {vdd}
ren en_src en 1k

* switch paths and sampler
xlsn vdda vgate 0 winn en lsn_out lsn_outb lsgate
xlsp vdda vgate 0 winp en lsp_out lsp_outb lsgate
xgdn vgate 0 lsn_outb gate_n gatedrv
xgdp vgate 0 lsp_out gate_p gatedrv
xswn swn vmid gate_n 0 swn
xswp swp vmid gate_p vgate swp
xdiv vdda 0 swn swp divn divp vhalf rst divider
xsa vdda 0 divp divn strobe q strongarm
xsam vdda vgate 0 winn winp en strobe rst sample
cq q 0 5f

* comparator offset on its own: a slow ramp on one input, clocked at 1 MHz
vcmpn compare_ref_src 0 {vdd/2}
rcmpn compare_ref_src compare_ref 2k
vcmpp compare_in_src 0 pwl(0 'vdd/2-10m' 50u 'vdd/2-10m' 200u 'vdd/2+10m')
rcmpp compare_in_src compare_in 2k
vcmpc compare_clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 0.3u 1u)
rcmpc compare_clk_src compare_clk 200
xcompare vdda 0 compare_in compare_ref compare_clk compare_q strongarm
ccmpq compare_q 0 5f

* measurement only: ideal track-and-hold of the tank charge and current at each switch edge
* The reference is the window of zero net charge through the open switch's capacitor, which is
* centred on the zero crossing of the current's fundamental. The 3rd harmonic of the square
* drive moves the actual zero crossing by tens of ns but integrates to almost nothing over a
* window, so the fundamental is the right reference.
* The track-and-hold conductance turns on smoothly, because a hard switch stalls the time step.
.subckt trackhold in out on off
bg 0 out i='(0.5+0.5*tanh(20*(v(on)-v(off))))*(v(in)-v(out))'
c1 out 0 1p
r1 out 0 1t
.ends
.param vth_switch=1.0
bcharge 0 charge i='i(vsense)'
ccharge charge 0 1n
rcharge charge 0 1g
bcurrent current 0 v='1e3*i(vsense)'
bthn threshold_n 0 v='v(vmid)+vth_switch'
bthp threshold_p 0 v='v(vmid)-vth_switch'
* charge (nC) and current (mA) when each switch opened
xqon charge open_charge_n gate_n threshold_n trackhold
xion current open_current_n gate_n threshold_n trackhold
xqop charge open_charge_p threshold_p gate_p trackhold
xiop current open_current_p threshold_p gate_p trackhold
* window centre offset (ns) = window charge / (closing current - opening current), held at
* closure; the denominators are smooth clamps away from zero, acting only just after opening
bdenn slope_n 0 v='(v(current)-v(open_current_n)+sqrt((v(current)-v(open_current_n))**2+0.25))/2'
bdenp slope_p 0 v='(v(current)-v(open_current_p)-sqrt((v(current)-v(open_current_p))**2+0.25))/2'
bofn centre_n 0 v='1e3*(v(charge)-v(open_charge_n))/v(slope_n)'
bofp centre_p 0 v='1e3*(v(charge)-v(open_charge_p))/v(slope_p)'
xoffn centre_n offset_n threshold_n gate_n trackhold
xoffp centre_p offset_p gate_p threshold_p trackhold
* the previous window's offset, for the midpoint at the flip
xpan offset_n pass_n winp vref trackhold
xprn pass_n previous_n winn vref trackhold
xpap offset_p pass_p winn vref trackhold
xprp pass_p previous_p winp vref trackhold
* decision of each window, read while the other window is open
xqn q q_n winp vref trackhold
xqp q q_p winn vref trackhold

* figures
.param settle=50u
.meas tran after_n find v(offset_n) when v(q_n)='vdd/2' cross=last
.meas tran before_n find v(previous_n) when v(q_n)='vdd/2' cross=last
.meas tran after_p find v(offset_p) when v(q_p)='vdd/2' cross=last
.meas tran before_p find v(previous_p) when v(q_p)='vdd/2' cross=last
.meas tran error_n_ns param='(after_n+before_n)/2'
.meas tran error_p_ns param='(after_p+before_p)/2'
.meas tran step_n_ns param='after_n-before_n'
.meas tran step_p_ns param='after_p-before_p'
* a clean sweep flips once after settling, so the first and last flips coincide
.meas tran last_flip_n when v(q_n)='vdd/2' cross=last
.meas tran last_flip_p when v(q_p)='vdd/2' cross=last
.meas tran first_flip_n when v(q_n)='vdd/2' cross=1 td=settle
.meas tran first_flip_p when v(q_p)='vdd/2' cross=1 td=settle
.meas tran extra_flips_n_us param='(last_flip_n-first_flip_n)*1e6'
.meas tran extra_flips_p_us param='(last_flip_p-first_flip_p)*1e6'
.meas tran error_n_deg param='error_n_ns*1e-9*125e3*360'
.meas tran error_p_deg param='error_p_ns*1e-9*125e3*360'
.meas tran strobe_n trig v(strobe) val='vdd/2' rise=1 td='12*period+0.5u' targ v(gate_n) val='vgate/2+vth_switch' rise=1 td='12*period+0.5u'
.meas tran strobe_p trig v(strobe) val='vdd/2' rise=1 td='12.5*period+0.5u' targ v(gate_p) val='vgate/2-vth_switch' fall=1 td='12.5*period+0.5u'
.meas tran strobe_to_closure_n_ns param='strobe_n*1e9'
.meas tran strobe_to_closure_p_ns param='strobe_p*1e9'
.meas tran current_peak max i(vsense) from=settle to='settle+period'
.meas tran current_peak_ma param='current_peak*1e3'
.meas tran swn_min_v min v(swn) from=settle to='settle+period'
.meas tran swp_max_v max v(swp) from=settle to='settle+period'
.meas tran divn_min_v min v(divn) from=settle to='settle+period'
.meas tran divp_max_v max v(divp) from=settle to='settle+period'
.meas tran compare_trip when v(compare_q)='vdd/2' rise=1 td=50u
.meas tran comparator_offset_mv param='((compare_trip-50u)/150u*20m-10m)*1e3'

* Tighter truncation-error control: with the default, a step of 0.2 ns can straddle the
* comparator clock edge and the regeneration then goes either way.
.option trtol=1
.tran 2n 200u
.control
set num_threads=1
.endc
.end
