Integrator op-amp loop gain
* The loop is broken at the op-amp output by a series 1 V source: the output
* keeps its real loads and the 10 pF feedback capacitor is driven from the far
* side. Near crossover the output impedance (about 1 kohm) is far below that of
* the feedback path, so T = -v(out_amp)/v(out_feedback). With
* v(out_feedback) = v(out_amp) + 1, |T| = 1 where Re v(out_amp) = -1/2, and
* there the phase margin is 180 - 2 atan(2 Im v(out_amp)).
.option method=gear

* supplies and references (string taps through their estimated impedance)
vdd vdd 0 {vdd}
vhalf_source half_source 0 {vdd/2}
rhalf half_source vhalf 45k
chalf vhalf 0 5p
vrefm_source refm_source 0 {0.2*vdd}
rrefm refm_source vrefm 30k
ven en 0 {vdd}

* clock held at its mean, through the source impedance
vclk clk_source 0 {vdd/2}
rclk clk_source clk 50

* triangle block, loop broken at the op-amp output; the clock-loss cell only
* loads ISRC3 here and sees a stopped clock
xbias vdd 0 en isnk1 isnk2 isrc1 isrc2 isrc3 bias
xop vdd 0 vhalf sum out_amp isrc1 en opamp
vinj out_feedback out_amp dc 0 ac 1
xtri vdd 0 clk sum out_feedback en tri
xservo vdd 0 out_amp vrefm sum isrc2 en en servo
xclkloss vdd 0 0 en loss isrc3 clkloss

* slice inputs: two pfet_01v8_lvt gates sized as in the slice core (W/L 100/1.5), and the wiring
xslice_n 0 out_amp tail_n vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
xslice_p 0 out_amp tail_p vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
itail_n vdd tail_n 20u
itail_p vdd tail_p 20u
cwire out_amp 0 100f
xdiode_n isnk1 isnk1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdiode_p isnk2 isnk2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* open-loop copy for the DC gain: output held at VREFM by a DC-only feedback
xbias_open vdd 0 en open_isnk1 open_isnk2 open_isrc1 open_isrc2 open_isrc3 bias
vin_open in_open vhalf dc 0 ac 1
xop_open vdd 0 in_open inn_open out_open open_isrc1 en opamp
efeedback feedback_open 0 vol='v(out_open) + v(vhalf) - v(vrefm)'
rfeedback feedback_open inn_open 1e9
cfeedback inn_open 0 1
xslice_open 0 out_open tail_open vdd sky130_fd_pr__pfet_01v8_lvt l=1.5 w=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0
itail_open vdd tail_open 5u
cwire_open out_open 0 200f

.save v(out_amp) v(out_feedback) v(out_open)
.ac dec 20 1 1e9

* loop gain crossing and phase margin
.meas ac unity_hz when vr(out_amp)=-0.5 cross=last
.meas ac imag_out find vi(out_amp) when vr(out_amp)=-0.5 cross=last
.meas ac phase_margin_deg param='180 - 2*atan(2*imag_out)*180/3.14159265'
.meas ac gbw_mhz param='unity_hz*1e-6'
.meas ac dc_gain_db find vdb(out_open) at=10

.control
set num_threads=1
.endc
.end
