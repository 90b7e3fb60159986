Tuning DAC linearity, settling and string current

.param tr = 1n

* supplies, the DAC on its own
vddac vddac 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 dc {vdd} pwl(0 {vdd} 95u {vdd} '95u+tr' 0 155u 0 '155u+tr' {vdd})

* code for the DC sweep of both sides, held below zero in the transient
vcode code 0 -1

* one select line: the swept code or its own step waveform, whichever is high
.subckt rowline line code drive sel=0
bline line 0 v = max(v(drive), {vdd}*(v(code) > -0.5)*(abs(floor((v(code)+0.5)/16) - {sel}) < 0.5))
.ends
.subckt colline line code drive sel=0
bline line 0 v = max(v(drive), {vdd}*(v(code) > -0.5)*(abs(floor(v(code)+0.5) - 16*floor((v(code)+0.5)/16) - {sel}) < 0.5))
.ends

* P steps, 1 ns edges: 120, 136 at 5 us, 120 at 10 us, 127 at 15 us, 128 at 20 us,
* 127 at 25 us, 0 at 30 us, 255 at 35 us, 0 at 40 us
vsprow7 sprow7 0 dc 0 pwl(0 {vdd} 5u {vdd} '5u+tr' 0 10u 0 '10u+tr' {vdd} 20u {vdd} '20u+tr' 0 25u 0 '25u+tr' {vdd} 30u {vdd} '30u+tr' 0)
vsprow8 sprow8 0 dc 0 pwl(0 0 5u 0 '5u+tr' {vdd} 10u {vdd} '10u+tr' 0 20u 0 '20u+tr' {vdd} 25u {vdd} '25u+tr' 0)
vsprow0 sprow0 0 dc 0 pwl(0 0 30u 0 '30u+tr' {vdd} 35u {vdd} '35u+tr' 0 40u 0 '40u+tr' {vdd})
vsprow15 sprow15 0 dc 0 pwl(0 0 35u 0 '35u+tr' {vdd} 40u {vdd} '40u+tr' 0)
vspcol8 spcol8 0 dc 0 pwl(0 {vdd} 15u {vdd} '15u+tr' 0)
vspcol15 spcol15 0 dc 0 pwl(0 0 15u 0 '15u+tr' {vdd} 20u {vdd} '20u+tr' 0 25u 0 '25u+tr' {vdd} 30u {vdd} '30u+tr' 0 35u 0 '35u+tr' {vdd} 40u {vdd} '40u+tr' 0)
vspcol0 spcol0 0 dc 0 pwl(0 0 20u 0 '20u+tr' {vdd} 25u {vdd} '25u+tr' 0 30u 0 '30u+tr' {vdd} 35u {vdd} '35u+tr' 0 40u 0 '40u+tr' {vdd})

* N steps, the same 45 us later, code 120 before them
vsnrow7 snrow7 0 dc 0 pwl(0 {vdd} 50u {vdd} '50u+tr' 0 55u 0 '55u+tr' {vdd} 65u {vdd} '65u+tr' 0 70u 0 '70u+tr' {vdd} 75u {vdd} '75u+tr' 0)
vsnrow8 snrow8 0 dc 0 pwl(0 0 50u 0 '50u+tr' {vdd} 55u {vdd} '55u+tr' 0 65u 0 '65u+tr' {vdd} 70u {vdd} '70u+tr' 0)
vsnrow0 snrow0 0 dc 0 pwl(0 0 75u 0 '75u+tr' {vdd} 80u {vdd} '80u+tr' 0 85u 0 '85u+tr' {vdd})
vsnrow15 snrow15 0 dc 0 pwl(0 0 80u 0 '80u+tr' {vdd} 85u {vdd} '85u+tr' 0)
vsncol8 sncol8 0 dc 0 pwl(0 {vdd} 60u {vdd} '60u+tr' 0)
vsncol15 sncol15 0 dc 0 pwl(0 0 60u 0 '60u+tr' {vdd} 65u {vdd} '65u+tr' 0 70u 0 '70u+tr' {vdd} 75u {vdd} '75u+tr' 0 80u 0 '80u+tr' {vdd} 85u {vdd} '85u+tr' 0)
vsncol0 sncol0 0 dc 0 pwl(0 0 65u 0 '65u+tr' {vdd} 70u {vdd} '70u+tr' 0 75u 0 '75u+tr' {vdd} 80u {vdd} '80u+tr' 0 85u 0 '85u+tr' {vdd})

* select lines
xprow0 prow0 code sprow0 rowline sel=0
xprow1 prow1 code 0 rowline sel=1
xprow2 prow2 code 0 rowline sel=2
xprow3 prow3 code 0 rowline sel=3
xprow4 prow4 code 0 rowline sel=4
xprow5 prow5 code 0 rowline sel=5
xprow6 prow6 code 0 rowline sel=6
xprow7 prow7 code sprow7 rowline sel=7
xprow8 prow8 code sprow8 rowline sel=8
xprow9 prow9 code 0 rowline sel=9
xprow10 prow10 code 0 rowline sel=10
xprow11 prow11 code 0 rowline sel=11
xprow12 prow12 code 0 rowline sel=12
xprow13 prow13 code 0 rowline sel=13
xprow14 prow14 code 0 rowline sel=14
xprow15 prow15 code sprow15 rowline sel=15
xpcol0 pcol0 code spcol0 colline sel=0
xpcol1 pcol1 code 0 colline sel=1
xpcol2 pcol2 code 0 colline sel=2
xpcol3 pcol3 code 0 colline sel=3
xpcol4 pcol4 code 0 colline sel=4
xpcol5 pcol5 code 0 colline sel=5
xpcol6 pcol6 code 0 colline sel=6
xpcol7 pcol7 code 0 colline sel=7
xpcol8 pcol8 code spcol8 colline sel=8
xpcol9 pcol9 code 0 colline sel=9
xpcol10 pcol10 code 0 colline sel=10
xpcol11 pcol11 code 0 colline sel=11
xpcol12 pcol12 code 0 colline sel=12
xpcol13 pcol13 code 0 colline sel=13
xpcol14 pcol14 code 0 colline sel=14
xpcol15 pcol15 code spcol15 colline sel=15
xnrow0 nrow0 code snrow0 rowline sel=0
xnrow1 nrow1 code 0 rowline sel=1
xnrow2 nrow2 code 0 rowline sel=2
xnrow3 nrow3 code 0 rowline sel=3
xnrow4 nrow4 code 0 rowline sel=4
xnrow5 nrow5 code 0 rowline sel=5
xnrow6 nrow6 code 0 rowline sel=6
xnrow7 nrow7 code snrow7 rowline sel=7
xnrow8 nrow8 code snrow8 rowline sel=8
xnrow9 nrow9 code 0 rowline sel=9
xnrow10 nrow10 code 0 rowline sel=10
xnrow11 nrow11 code 0 rowline sel=11
xnrow12 nrow12 code 0 rowline sel=12
xnrow13 nrow13 code 0 rowline sel=13
xnrow14 nrow14 code 0 rowline sel=14
xnrow15 nrow15 code snrow15 rowline sel=15
xncol0 ncol0 code sncol0 colline sel=0
xncol1 ncol1 code 0 colline sel=1
xncol2 ncol2 code 0 colline sel=2
xncol3 ncol3 code 0 colline sel=3
xncol4 ncol4 code 0 colline sel=4
xncol5 ncol5 code 0 colline sel=5
xncol6 ncol6 code 0 colline sel=6
xncol7 ncol7 code 0 colline sel=7
xncol8 ncol8 code sncol8 colline sel=8
xncol9 ncol9 code 0 colline sel=9
xncol10 ncol10 code 0 colline sel=10
xncol11 ncol11 code 0 colline sel=11
xncol12 ncol12 code 0 colline sel=12
xncol13 ncol13 code 0 colline sel=13
xncol14 ncol14 code 0 colline sel=14
xncol15 ncol15 code sncol15 colline sel=15

xdac vddac 0 en vrefm vhalf vtunep vtunen
+ prow15 prow14 prow13 prow12 prow11 prow10 prow9 prow8 prow7 prow6 prow5 prow4 prow3 prow2 prow1 prow0
+ pcol15 pcol14 pcol13 pcol12 pcol11 pcol10 pcol9 pcol8 pcol7 pcol6 pcol5 pcol4 pcol3 pcol2 pcol1 pcol0
+ nrow15 nrow14 nrow13 nrow12 nrow11 nrow10 nrow9 nrow8 nrow7 nrow6 nrow5 nrow4 nrow3 nrow2 nrow1 nrow0
+ ncol15 ncol14 ncol13 ncol12 ncol11 ncol10 ncol9 ncol8 ncol7 ncol6 ncol5 ncol4 ncol3 ncol2 ncol1 ncol0 nc0 pc0 dac

* slice comparators as the tap loads, triangle held at VREFM's nominal value
vtri src 0 '0.2*vdd'
rsrc src vtri 1k
xcore vdda 0 vtri vtunep vtunen vrefm nc0 pc0 winn winp isnk1 isnk2 en slicecore
cwinn winn 0 20f
cwinp winp 0 20f

* bias sink stand-ins
rb1 isnk1 nb1 100k
ib1 nb1 0 5u
rb2 isnk2 nb2 100k
ib2 nb2 0 5u

.save v(vdda) v(vrefm) v(vhalf) v(vtunep) v(vtunen) i(vddac)

.control
set num_threads=1

* sweep every code, both sides together
echo "dac: sweeping 256 codes"
* tighten the tolerance for the sweep because the default reltol leaves errors of a few tenths of an LSB at the taps
option reltol=1e-6 vntol=1e-9
dc vcode 0 255 1
let supply = v(vdda)[0]
let ideal = supply/3326
let codes = vector(256)
let ptap = v(vtunep) - v(vrefm)
let ntap = v(vrefm) - v(vtunen)

* references and string current
let vrefm_ratio = v(vrefm)[0]/supply
let vhalf_ratio = v(vhalf)[0]/supply
let string_current_ua = -mean(i(vddac))*1e6
echo "vrefm_ratio = $&vrefm_ratio"
echo "vhalf_ratio = $&vhalf_ratio"
echo "string_current_ua = $&string_current_ua"

* P side against its end-point line
let lsb = (ptap[255] - ptap[0])/255
let steps = ptap[1,255] - ptap[0,254]
let dnl = steps/lsb - 1
let inl = (ptap - ptap[0])/lsb - codes
let lsb_p_mv = lsb*1e3
let lsb_p_ratio = lsb/ideal
let gap_p_lsb = ptap[0]/lsb
let inl_p_lsb = vecmax(abs(inl))
let dnl_p_lsb = vecmax(abs(dnl))
let dnl_p_min_lsb = vecmin(dnl)
let monotonic_p = vecmin(steps) gt 0
let boundary = vector(15)
let segment = 0
while segment lt 15
  let boundary[segment] = dnl[16*segment + 15]
  let segment = segment + 1
end
let boundary_dnl_p_lsb = mean(boundary)
echo "lsb_p_mv = $&lsb_p_mv"
echo "lsb_p_ratio = $&lsb_p_ratio"
echo "gap_p_lsb = $&gap_p_lsb"
echo "inl_p_lsb = $&inl_p_lsb"
echo "dnl_p_lsb = $&dnl_p_lsb"
echo "dnl_p_min_lsb = $&dnl_p_min_lsb"
echo "boundary_dnl_p_lsb = $&boundary_dnl_p_lsb"
echo "monotonic_p = $&monotonic_p"

* N side, counting down from VREFM
let lsb = (ntap[255] - ntap[0])/255
let steps = ntap[1,255] - ntap[0,254]
let dnl = steps/lsb - 1
let inl = (ntap - ntap[0])/lsb - codes
let lsb_n_mv = lsb*1e3
let lsb_n_ratio = lsb/ideal
let gap_n_lsb = ntap[0]/lsb
let inl_n_lsb = vecmax(abs(inl))
let dnl_n_lsb = vecmax(abs(dnl))
let dnl_n_min_lsb = vecmin(dnl)
let monotonic_n = vecmin(steps) gt 0
let segment = 0
while segment lt 15
  let boundary[segment] = dnl[16*segment + 15]
  let segment = segment + 1
end
let boundary_dnl_n_lsb = mean(boundary)
echo "lsb_n_mv = $&lsb_n_mv"
echo "lsb_n_ratio = $&lsb_n_ratio"
echo "gap_n_lsb = $&gap_n_lsb"
echo "inl_n_lsb = $&inl_n_lsb"
echo "dnl_n_lsb = $&dnl_n_lsb"
echo "dnl_n_min_lsb = $&dnl_n_min_lsb"
echo "boundary_dnl_n_lsb = $&boundary_dnl_n_lsb"
echo "monotonic_n = $&monotonic_n"

* steps, power-down and wake
echo "dac: steps, power-down and wake"
option reltol=1e-3 vntol=1e-6
tran 0.5n 165u 0 2n
let ideal = v(vdda)[0]/3326
let threshold = 0.25*ideal

* settling to a quarter LSB of the value 4.9 us after each step
let settle = vector(6)
let item = 0
foreach start 5 10 20 25 35 40
  let step_at = $start*1e-6
  let final_at = step_at + 4.9e-6
  unlet final settled
  meas tran final find v(vtunep) at=$&final_at
  let error = abs(v(vtunep) - final)
  meas tran settled when error=$&threshold fall=last from=$&step_at to=$&final_at
  let settle[item] = (settled - step_at)*1e6
  let item = item + 1
end
let settle_p_step16_us = vecmax(settle[0,1])
let settle_p_boundary_us = vecmax(settle[2,3])
let settle_p_full_us = vecmax(settle[4,5])
let item = 0
foreach start 50 55 65 70 80 85
  let step_at = $start*1e-6
  let final_at = step_at + 4.9e-6
  unlet final settled
  meas tran final find v(vtunen) at=$&final_at
  let error = abs(v(vtunen) - final)
  meas tran settled when error=$&threshold fall=last from=$&step_at to=$&final_at
  let settle[item] = (settled - step_at)*1e6
  let item = item + 1
end
let settle_n_step16_us = vecmax(settle[0,1])
let settle_n_boundary_us = vecmax(settle[2,3])
let settle_n_full_us = vecmax(settle[4,5])
echo "settle_p_step16_us = $&settle_p_step16_us"
echo "settle_p_boundary_us = $&settle_p_boundary_us"
echo "settle_p_full_us = $&settle_p_full_us"
echo "settle_n_step16_us = $&settle_n_step16_us"
echo "settle_n_boundary_us = $&settle_n_boundary_us"
echo "settle_n_full_us = $&settle_n_full_us"

* disturbance of the idle side and of VREFM while the other side takes 16 LSB and full-scale steps
meas tran n_idle find v(vtunen) at=4.9u
meas tran n_high16 max v(vtunen) from=5u to=14.9u
meas tran n_low16 min v(vtunen) from=5u to=14.9u
meas tran n_high_full max v(vtunen) from=35u to=44.9u
meas tran n_low_full min v(vtunen) from=35u to=44.9u
meas tran p_idle find v(vtunep) at=49.9u
meas tran p_high16 max v(vtunep) from=50u to=59.9u
meas tran p_low16 min v(vtunep) from=50u to=59.9u
meas tran p_high_full max v(vtunep) from=80u to=89.9u
meas tran p_low_full min v(vtunep) from=80u to=89.9u
meas tran m_idle find v(vrefm) at=4.9u
meas tran m_high16 max v(vrefm) from=5u to=14.9u
meas tran m_low16 min v(vrefm) from=5u to=14.9u
let crosstalk_n_step16_lsb = (n_high16 - n_low16 + abs(n_high16 + n_low16 - 2*n_idle))/(2*ideal)
let crosstalk_n_full_lsb = (n_high_full - n_low_full + abs(n_high_full + n_low_full - 2*n_idle))/(2*ideal)
let crosstalk_p_step16_lsb = (p_high16 - p_low16 + abs(p_high16 + p_low16 - 2*p_idle))/(2*ideal)
let crosstalk_p_full_lsb = (p_high_full - p_low_full + abs(p_high_full + p_low_full - 2*p_idle))/(2*ideal)
let vrefm_step16_lsb = (m_high16 - m_low16 + abs(m_high16 + m_low16 - 2*m_idle))/(2*ideal)
echo "crosstalk_n_step16_lsb = $&crosstalk_n_step16_lsb"
echo "crosstalk_n_full_lsb = $&crosstalk_n_full_lsb"
echo "crosstalk_p_step16_lsb = $&crosstalk_p_step16_lsb"
echo "crosstalk_p_full_lsb = $&crosstalk_p_full_lsb"
echo "vrefm_step16_lsb = $&vrefm_step16_lsb"

* power-down current once the string has floated up
meas tran down_current avg i(vddac) from=150u to=155u
let pd_current_na = -down_current*1e9
echo "pd_current_na = $&pd_current_na"

* wake to a quarter LSB of the value 9.9 us after EN rises
meas tran vtunep_final find v(vtunep) at=164.9u
let error = abs(v(vtunep) - vtunep_final)
meas tran vtunep_settled when error=$&threshold fall=last from=155u to=164.9u
let wake_vtunep_us = (vtunep_settled - 155e-6)*1e6
meas tran vtunen_final find v(vtunen) at=164.9u
let error = abs(v(vtunen) - vtunen_final)
meas tran vtunen_settled when error=$&threshold fall=last from=155u to=164.9u
let wake_vtunen_us = (vtunen_settled - 155e-6)*1e6
meas tran vrefm_final find v(vrefm) at=164.9u
let error = abs(v(vrefm) - vrefm_final)
meas tran vrefm_settled when error=$&threshold fall=last from=155u to=164.9u
let wake_vrefm_us = (vrefm_settled - 155e-6)*1e6
meas tran vhalf_final find v(vhalf) at=164.9u
let error = abs(v(vhalf) - vhalf_final)
meas tran vhalf_settled when error=$&threshold fall=last from=155u to=164.9u
let wake_vhalf_us = (vhalf_settled - 155e-6)*1e6
echo "wake_vtunep_us = $&wake_vtunep_us"
echo "wake_vtunen_us = $&wake_vtunen_us"
echo "wake_vrefm_us = $&wake_vrefm_us"
echo "wake_vhalf_us = $&wake_vhalf_us"
rusage all
.endc
.end
