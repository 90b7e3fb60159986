Output stage timing, resistance and power-down current

* supplies, one set per group so that each current is read on its own
vdda vdda 0 {vdd}
vgate vgate 0 {vgate}
vdrv vdrv 0 {vdrv}
vmid_src vmid 0 {vgate/2}
vdda_pd vdda_pd 0 {vdd}
vgate_pd vgate_pd 0 {vgate}
vdrv_pd vdrv_pd 0 {vdrv}
vdrv_cd vdrv_cd 0 {vdrv}
vgate_sw vgate_sw 0 {vgate}
vmid_sw vmid_sw 0 {vgate/2}
vdda_vm vdda_vm 0 {vdd}
vgate_vm vgate_vm 0 {vgate}

* gate paths: windows 2 us wide, NMOS at 2 us, PMOS at 6 us
vwinn winn_src 0 pulse(0 {vdd} 2u 1n 1n 2u 100m)
vwinp winp_src 0 pulse(0 {vdd} 6u 1n 1n 2u 100m)
rwinn winn_src winn 1k
rwinp winp_src winp 1k
ven en_src 0 {vdd}
ren en_src en 1k
xlsn vdda vgate 0 winn en lsn_out lsn_outb lsgate
xlsp vdda vgate 0 winp en lsp_out lsp_outb lsgate
xgdn vgate 0 lsn_outb gate_n stage1_n gatedrv
xgdp vgate 0 lsp_out gate_p stage1_p gatedrv
xswn swn vmid gate_n 0 swn
xswp swp vmid gate_p vgate swp
rswn swn vmid 1k
rswp swp vmid 1k

* drive path into a tank started near its steady state, three cycles, then held low
* The operating point holds V_C at its trough through the coil with no coil current.
vclk clk_src 0 pulse(0 {vdd} 1n 1n 1n {4u-1n} 8u 3)
rclk clk_src clk 1k
xlsd vdda vdrv 0 clk en drive_in lsdrv
xcd vdrv 0 drive_in dr classd
vkick dr kick pwl(0 '4.03*vdrv' 1n 0)
lcoil kick coil 1m
rcoil coil vc 118
ctank vc vmid 1.62n

* on-resistance at 9 mA: switches at Vgs = VGATE/2, class-D high and low sides
vgon gon 0 {vgate}
vgop gop 0 0
xrn ron_n vmid gon 0 swn
xrp ron_p vmid gop vgate swp
iron_n 0 ron_n 9m
iron_p ron_p 0 9m
vhi hi 0 {vdrv}
vlo lo 0 0
xcdh vdrv 0 hi dr_high classd
xcdl vdrv 0 lo dr_low classd
ird_h dr_high 0 9m
ird_l 0 dr_low 9m

* gate charge of each switch, one full swing in 200 ns
vqn qgate_n 0 pwl(0 0 40u 0 40.2u {vgate})
vqp qgate_p 0 pwl(0 {vgate} 40u {vgate} 40.2u 0)
xqn vmid_sw vmid_sw qgate_n 0 swn
xqp vmid_sw vmid_sw qgate_p vgate_sw swp

* power-down: every driver and shifter with RUN low
xlsn_pd vdda_pd vgate_pd 0 0 0 pd1 pd2 lsgate
xlsp_pd vdda_pd vgate_pd 0 0 0 pd3 pd4 lsgate
xgdn_pd vgate_pd 0 pd2 pd_gate_n pd_stage1_n gatedrv
xgdp_pd vgate_pd 0 pd3 pd_gate_p pd_stage1_p gatedrv
xlsd_pd vdda_pd vdrv_pd 0 0 0 pd_drive_in lsdrv
xcd_pd vdrv_cd 0 pd_drive_in pd_dr classd
xswn_pd swn_pd vmid_sw pd_gate_n 0 swn
xswp_pd swp_pd vmid_sw pd_gate_p vgate_sw swp
cswn_pd swn_pd 0 1p
cswp_pd swp_pd 0 1p

* mid-rail: charger on from 10 us to 65 ms into 1 uF from 0 V
vchg chg_src 0 pwl(0 0 10u 0 10.001u {vdd} 65m {vdd} 65.001m 0)
rchg chg_src chg 1k
xvm vdda_vm vgate_vm 0 mid chg vmid
cmid mid 0 1u
.ic v(mid)=0

* gate paths, window edge to the switch gate at VGATE/2
.meas tran open_n trig v(winn) val='vdd/2' rise=1 targ v(gate_n) val='vgate/2' fall=1
.meas tran close_n trig v(winn) val='vdd/2' fall=1 targ v(gate_n) val='vgate/2' rise=1
.meas tran open_p trig v(winp) val='vdd/2' rise=1 targ v(gate_p) val='vgate/2' rise=1
.meas tran close_p trig v(winp) val='vdd/2' fall=1 targ v(gate_p) val='vgate/2' fall=1
.meas tran gate_open_n_ns param='open_n*1e9'
.meas tran gate_close_n_ns param='close_n*1e9'
.meas tran gate_open_p_ns param='open_p*1e9'
.meas tran gate_close_p_ns param='close_p*1e9'
.meas tran window_shift_ns param='(open_n+close_n+open_p+close_p)/4*1e9'

* gate levels: each switch gate before and inside its window
.meas tran gate_n_closed_v min v(gate_n) from=1.5u to=1.9u
.meas tran gate_n_open_v max v(gate_n) from=3u to=3.9u
.meas tran gate_p_closed_v max v(gate_p) from=5.5u to=5.9u
.meas tran gate_p_open_v min v(gate_p) from=7u to=7.9u
.meas tran gate_n_closed_less_rail_v param='gate_n_closed_v-vgate'
.meas tran dr_high_v max v(dr) from=1u to=9u
.meas tran dr_low_v min v(dr) from=1u to=9u

* drive path, CLK to DR
.meas tran lsdrv_rise trig v(clk) val='vdd/2' rise=2 targ v(drive_in) val='vdrv/2' rise=2
.meas tran lsdrv_fall trig v(clk) val='vdd/2' fall=2 targ v(drive_in) val='vdrv/2' fall=2
.meas tran classd_rise trig v(drive_in) val='vdrv/2' rise=2 targ v(dr) val='vdrv/2' rise=2
.meas tran classd_fall trig v(drive_in) val='vdrv/2' fall=2 targ v(dr) val='vdrv/2' fall=2
.meas tran lsdrv_rise_ns param='lsdrv_rise*1e9'
.meas tran lsdrv_fall_ns param='lsdrv_fall*1e9'
.meas tran classd_rise_ns param='classd_rise*1e9'
.meas tran classd_fall_ns param='classd_fall*1e9'
.meas tran drive_delay_ns param='(lsdrv_rise+lsdrv_fall+classd_rise+classd_fall)/2*1e9'
.meas tran drive_less_window_ns param='drive_delay_ns-window_shift_ns'
.meas tran coil_at_edge find i(lcoil) when v(dr)='vdrv/2' rise=2
.meas tran coil_at_edge_ma param='coil_at_edge*1e3'

* rail currents over one 8 us cycle: both windows, both CLK edges
.meas tran charge_core integ i(vdda) from=1u to=9u
.meas tran charge_gate integ i(vgate) from=1u to=9u
.meas tran charge_drive integ i(vdrv) from=1u to=9u
.meas tran core_active_ua param='-charge_core/8u*1e6'
.meas tran gate_active_ua param='-charge_gate/8u*1e6'
.meas tran drive_active_ma param='-charge_drive/8u*1e3'

* resistances
.meas tran vrn find v(ron_n) at=20u
.meas tran vrp find v(ron_p) at=20u
.meas tran vdh find v(dr_high) at=20u
.meas tran vdl find v(dr_low) at=20u
.meas tran swn_ron_ohm param='(vrn-vgate/2)/9m'
.meas tran swp_ron_ohm param='(vgate/2-vrp)/9m'
.meas tran classd_ron_p_ohm param='(vdrv-vdh)/9m'
.meas tran classd_ron_n_ohm param='vdl/9m'
.meas tran qn integ i(vqn) from=39.9u to=40.4u
.meas tran qp integ i(vqp) from=39.9u to=40.4u
.meas tran swn_gate_pf param='-qn/vgate*1e12'
.meas tran swp_gate_pf param='qp/vgate*1e12'

* power-down currents at the end of the run
.meas tran ipd_gate avg i(vgate_pd) from=68m to=70m
.meas tran ipd_core avg i(vdda_pd) from=68m to=70m
.meas tran ipd_drv avg i(vdrv_pd) from=68m to=70m
.meas tran ipd_classd avg i(vdrv_cd) from=68m to=70m
.meas tran ipd_switch avg i(vgate_sw) from=68m to=70m
.meas tran ivm_gate avg i(vgate_vm) from=68m to=70m
.meas tran ivm_core avg i(vdda_vm) from=68m to=70m
.meas tran pd_shifters_ua param='-(ipd_gate+ipd_core+ipd_drv)*1e6'
.meas tran pd_classd_ua param='-ipd_classd*1e6'
.meas tran pd_switches_ua param='-ipd_switch*1e6'
.meas tran vmid_divider_ua param='-ivm_gate*1e6'
.meas tran vmid_core_na param='-ivm_core*1e9'


* mid-rail charge
.meas tran vmid_reach when v(mid)='0.98*vgate/2' rise=1
.meas tran vmid_charge_ms param='(vmid_reach-10u)*1e3'
.meas tran vmid_final_v find v(mid) at=70m
.meas tran vmid_error_pct param='(vmid_final_v/(vgate/2)-1)*100'

* Bound the time step to 5 ns while the delays are measured: after a 9 ns step the SR latch
* of lsdrv was seen in its other state. The pulse train ends at 40 us and the charge run goes
* on with long steps.
vtick tick 0 pulse(0 1 0 1n 1n 3n 10n 4000)
rtick tick 0 1k
.option trtol=1
.tran 1u 70m
.control
set num_threads=1
.endc
.end
