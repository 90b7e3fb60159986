Bias reference start-up
* The reference current is the one delivered: ISRC1 into the op-amp's diode and
* ISNK1 out of a slice diode. Its final value comes from a second, identical
* copy that is enabled from the start, so a copy that stopped in another state
* never gets within 5% and the measure fails.

* supply, references and enable
vdd vdd 0 {vdd}
vhalf vhalf 0 {vdd/2}
vrefm vrefm 0 {0.2*vdd}
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
ven_on en_on 0 {vdd}

* bias under test and the always-on copy, each with its consumers
vdd_test vdd vdda_test 0
xbias_test vdda_test 0 en test_isnk1 test_isnk2 test_isrc1_out test_isrc2 test_isrc3 bias
vsource_test test_isrc1_out test_isrc1 0
vsink_test test_isnk1 test_isnk1_in 0
xop_test vdd 0 vhalf test_out test_out test_isrc1 en opamp
xservo_test vdd 0 vrefm vrefm vhalf test_isrc2 en 0 servo
xclkloss_test vdd 0 0 en test_loss test_isrc3 clkloss
xdiode_n_test test_isnk1_in test_isnk1_in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p_test test_isnk2 test_isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vdd_final vdd vdda_final 0
xbias_final vdda_final 0 en_on final_isnk1 final_isnk2 final_isrc1_out final_isrc2 final_isrc3 bias
vsource_final final_isrc1_out final_isrc1 0
vsink_final final_isnk1 final_isnk1_in 0
xop_final vdd 0 vhalf final_out final_out final_isrc1 en_on opamp
xservo_final vdd 0 vrefm vrefm vhalf final_isrc2 en_on 0 servo
xclkloss_final vdd 0 0 en_on final_loss final_isrc3 clkloss
xdiode_n_final final_isnk1_in final_isnk1_in vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p_final final_isnk2 final_isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* deviation from the final value
bdeviation_source deviation_source 0 v='abs(i(vsource_test)/i(vsource_final) - 1)'
bdeviation_sink deviation_sink 0 v='abs(i(vsink_test)/i(vsink_final) - 1)'

* Trapezoidal integration rings point to point in the currents read through the sensing sources,
* by up to 8% at ss, 1.98 V, which the start-up measure would take for a late settling.
.option method=gear
.tran 5n 20u

* start-up: last entry into 5%, and within 5% at the end
.meas tran last_source when v(deviation_source)=0.05 cross=last
.meas tran last_sink when v(deviation_sink)=0.05 cross=last
.meas tran final_source find v(deviation_source) at=19.9u
.meas tran final_sink find v(deviation_sink) at=19.9u
.meas tran startup_us param='final_source < 0.05 && final_sink < 0.05 ? (max(last_source, last_sink) - 1u)*1e6 : 1000'

* currents
.meas tran source_current find i(vsource_test) at=19.9u
.meas tran sink_current find i(vsink_test) at=19.9u
.meas tran supply_current avg i(vdd_test) from=15u to=20u
.meas tran power_down_current avg i(vdd_test) from=0.5u to=0.95u
.meas tran isrc1_ua param='source_current*1e6'
.meas tran isnk1_ua param='-sink_current*1e6'
.meas tran supply_ua param='supply_current*1e6'
.meas tran power_down_na param='power_down_current*1e9'

.control
set num_threads=1
.endc
.end
