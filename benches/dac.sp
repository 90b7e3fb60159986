Tuning DAC taps, settling and string current

.param lsb = 'vdd/3326'
.param tr = 1n

* supplies
vddac vddac 0 {vdd}
vdda vdda 0 {vdd}
ven en 0 pwl(0 {vdd} 30u {vdd} '30u+tr' 0 50u 0 '50u+tr' {vdd})
venr enr 0 {vdd}

* select lines, one-hot, 1 ns edges
* P code: 0, 255 at 5 us, 128 at 15 us, 144 at 25 us, 128 at 35 us; N code: 0, 255 at 10 us, 128 at 20 us
* power-down from 30 us to 50 us
vprow0 prow0 0 pwl(0 {vdd} 5u {vdd} '5u+tr' 0)
vprow15 prow15 0 pwl(0 0 5u 0 '5u+tr' {vdd} 15u {vdd} '15u+tr' 0)
vprow8 prow8 0 pwl(0 0 15u 0 '15u+tr' {vdd} 25u {vdd} '25u+tr' 0 35u 0 '35u+tr' {vdd})
vprow9 prow9 0 pwl(0 0 25u 0 '25u+tr' {vdd} 35u {vdd} '35u+tr' 0)
vpcol0 pcol0 0 pwl(0 {vdd} 5u {vdd} '5u+tr' 0 15u 0 '15u+tr' {vdd})
vpcol15 pcol15 0 pwl(0 0 5u 0 '5u+tr' {vdd} 15u {vdd} '15u+tr' 0)
vnrow0 nrow0 0 pwl(0 {vdd} 10u {vdd} '10u+tr' 0)
vnrow15 nrow15 0 pwl(0 0 10u 0 '10u+tr' {vdd} 20u {vdd} '20u+tr' 0)
vnrow8 nrow8 0 pwl(0 0 20u 0 '20u+tr' {vdd})
vncol0 ncol0 0 pwl(0 {vdd} 10u {vdd} '10u+tr' 0 20u 0 '20u+tr' {vdd})
vncol15 ncol15 0 pwl(0 0 10u 0 '10u+tr' {vdd} 20u {vdd} '20u+tr' 0)

xdac vddac 0 en vrefm vhalf vtunep vtunen
+ prow15 0 0 0 0 0 prow9 prow8 0 0 0 0 0 0 0 prow0
+ pcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pcol0
+ nrow15 0 0 0 0 0 0 nrow8 0 0 0 0 0 0 0 nrow0
+ ncol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ncol0 dac

* reference DAC: P code 255 then 128 from 10 us, N code 255 then 128 from 15 us
vqrow15 qrow15 0 pwl(0 {vdd} 10u {vdd} '10u+tr' 0)
vqrow8 qrow8 0 pwl(0 0 10u 0 '10u+tr' {vdd})
vqcol15 qcol15 0 pwl(0 {vdd} 10u {vdd} '10u+tr' 0)
vqcol0 qcol0 0 pwl(0 0 10u 0 '10u+tr' {vdd})
vmrow15 mrow15 0 pwl(0 {vdd} 15u {vdd} '15u+tr' 0)
vmrow8 mrow8 0 pwl(0 0 15u 0 '15u+tr' {vdd})
vmcol15 mcol15 0 pwl(0 {vdd} 15u {vdd} '15u+tr' 0)
vmcol0 mcol0 0 pwl(0 0 15u 0 '15u+tr' {vdd})
xref vddar 0 enr refm refh refp refn
+ qrow15 0 0 0 0 0 0 qrow8 0 0 0 0 0 0 0 0
+ qcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 qcol0
+ mrow15 0 0 0 0 0 0 mrow8 0 0 0 0 0 0 0 0
+ mcol15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mcol0 dac
vddar vddar 0 {vdd}

* half-LSB bounds around the reference taps
eplo refp_lo bplo refp 0 1
vplo bplo 0 '-0.5*lsb'
ephi refp_hi bphi refp 0 1
vphi bphi 0 '0.5*lsb'
enlo refn_lo bnlo refn 0 1
vnlo bnlo 0 '-0.5*lsb'
enhi refn_hi bnhi refn 0 1
vnhi bnhi 0 '0.5*lsb'
emhi refm_hi bmhi refm 0 1
vmhi bmhi 0 '0.5*lsb'
ehhi refh_hi bhhi refh 0 1
vhhi bhhi 0 '0.5*lsb'

* slice comparators as the tap loads, triangle held at its mean
vtri vtri 0 '0.2*vdd'
xwinn vdda 0 vtri vtunep winn isnk1 en slice
xwinp vdda 0 vtunen vtri winp isnk2 en slice
rb1 isnk1 nb1 100k
ib1 nb1 0 5u
rb2 isnk2 nb2 100k
ib2 nb2 0 5u

.tran 5n 60u
.save v(vrefm) v(vhalf) v(vtunep) v(vtunen) v(refp_lo) v(refp_hi) v(refn_lo) v(refn_hi) v(refm_hi) v(refh_hi) i(vddac)

* references
.meas tran vrefm_v find v(vrefm) at=4.9u
.meas tran vhalf_v find v(vhalf) at=4.9u
.meas tran vrefm_ratio param='vrefm_v/vdd'
.meas tran vhalf_ratio param='vhalf_v/vdd'

* taps in LSB from VREFM and in mV
.meas tran vp0 find v(vtunep) at=4.9u
.meas tran vn0 find v(vtunen) at=4.9u
.meas tran vp255 find v(vtunep) at=14.9u
.meas tran vn255 find v(vtunen) at=19.9u
.meas tran vp128 find v(vtunep) at=24.9u
.meas tran vn128 find v(vtunen) at=24.9u
.meas tran tap_p0_mv param='vp0*1e3'
.meas tran tap_n0_mv param='vn0*1e3'
.meas tran tap_p128_mv param='vp128*1e3'
.meas tran tap_n128_mv param='vn128*1e3'
.meas tran tap_p255_mv param='vp255*1e3'
.meas tran tap_n255_mv param='vn255*1e3'
.meas tran tap_p0_lsb param='(vp0-vrefm_v)/lsb'
.meas tran tap_n0_lsb param='(vrefm_v-vn0)/lsb'
.meas tran tap_p128_lsb param='(vp128-vrefm_v)/lsb'
.meas tran tap_n128_lsb param='(vrefm_v-vn128)/lsb'
.meas tran tap_p255_lsb param='(vp255-vrefm_v)/lsb'
.meas tran tap_n255_lsb param='(vrefm_v-vn255)/lsb'

* settling to half an LSB, against a second DAC that holds the final codes
.meas tran tp_up when v(vtunep)=v(refp_lo) rise=last from=5u to=10u
.meas tran tn_down when v(vtunen)=v(refn_hi) fall=last from=10u to=15u
.meas tran tp_down when v(vtunep)=v(refp_hi) fall=last from=15u to=20u
.meas tran tn_up when v(vtunen)=v(refn_lo) rise=last from=20u to=25u
.meas tran settle_p_up_us param='(tp_up-5u)*1e6'
.meas tran settle_n_down_us param='(tn_down-10u)*1e6'
.meas tran settle_p_down_us param='(tp_down-15u)*1e6'
.meas tran settle_n_up_us param='(tn_up-20u)*1e6'

* a 16 LSB step on P: its size after 2 us and what it does to VTUNEN and VREFM
.meas tran vp_before find v(vtunep) at=24.9u
.meas tran vp_2us find v(vtunep) at=27u
.meas tran vp_after find v(vtunep) at=29.9u
.meas tran step16_lsb param='(vp_after-vp_before)/lsb'
.meas tran step16_err_lsb param='(vp_2us-vp_after)/lsb'
.meas tran vn_before find v(vtunen) at=24.9u
.meas tran vn_max max v(vtunen) from=25u to=27u
.meas tran vn_min min v(vtunen) from=25u to=27u
.meas tran vm_before find v(vrefm) at=24.9u
.meas tran vm_max max v(vrefm) from=25u to=27u
.meas tran vm_min min v(vrefm) from=25u to=27u
.meas tran step16_vtunen_lsb param='max(vn_max-vn_before,vn_before-vn_min)/lsb'
.meas tran vn_05us find v(vtunen) at=25.5u
.meas tran vn_1us find v(vtunen) at=26u
.meas tran step16_vn_05us_lsb param='(vn_05us-vn_before)/lsb'
.meas tran step16_vn_1us_lsb param='(vn_1us-vn_before)/lsb'
.meas tran step16_vrefm_lsb param='max(vm_max-vm_before,vm_before-vm_min)/lsb'

* string current, active and in power-down
.meas tran string_ua avg i(vddac) from=4u to=4.9u
.meas tran string_current_ua param='-string_ua*1e6'
.meas tran pd_leak avg i(vddac) from=48u to=50u
.meas tran pd_current_na param='-pd_leak*1e9'

* wake: the string comes down from VDDA, time to half an LSB of the references
.meas tran twm when v(vrefm)=v(refm_hi) fall=last from=50u to=60u
.meas tran twh when v(vhalf)=v(refh_hi) fall=last from=50u to=60u
.meas tran twp when v(vtunep)=v(refp_hi) fall=last from=50u to=60u
.meas tran twn when v(vtunen)=v(refn_hi) fall=last from=50u to=60u
.meas tran wake_vrefm_us param='(twm-50u)*1e6'
.meas tran wake_vhalf_us param='(twh-50u)*1e6'
.meas tran wake_vtunep_us param='(twp-50u)*1e6'
.meas tran wake_vtunen_us param='(twn-50u)*1e6'

.control
set num_threads=1
.endc
.end
