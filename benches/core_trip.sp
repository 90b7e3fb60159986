Slice core trip error and delay against fixed taps

.param vmean = '0.2*vdd'
.param amp = 0.06
.param slope = 1e5
.param tramp = '2*amp/slope'

* supply and enable
vsup sup 0 {vdd}
rsup sup vdda 1
ven enr 0 {vdd}
ren enr en 1k

* taps held 20 mV either side of the triangle mean through 10 k
vtp tp 0 'vmean+0.02'
rtp tp vtunep 10k
vtn tn 0 'vmean-0.02'
rtn tn vtunen 10k

* string held at the reference, its ends pulled apart through 100 k
vrm rm 0 {vmean}
rrm rm vrefm 1k
rnc nc0 0 100k
rpc pc0 sup 100k

* one sweep up and down through both taps at the triangle's slope, 0.1 mV/ns, through 1 k
vsrc src 0 pwl(0 'vmean-amp' 1u 'vmean-amp' '1u+tramp' 'vmean+amp' '1u+2*tramp' 'vmean-amp')
rsrc src vtri 1k

xcore vdda 0 vtri vtunep vtunen vrefm nc0 pc0 winn winp isnkn isnkp en slicecore
cwinn winn 0 20f
cwinp winp 0 20f

* bias sinks as in the offset bench
rbn isnkn nbn 100k
ibn nbn 0 5u
rbp isnkp nbp 100k
ibp nbp 0 5u

.tran 1n '1u+2*tramp' 0 1n
.save v(vtri) v(vtunep) v(vtunen) v(winn) v(winp)

* trip errors against the own tap, mean of both edges
.meas tran en_rise find par('v(vtri)-v(vtunep)') when v(winn)='vdd/2' rise=1
.meas tran en_fall find par('v(vtri)-v(vtunep)') when v(winn)='vdd/2' fall=1
.meas tran ep_fall find par('v(vtunen)-v(vtri)') when v(winp)='vdd/2' fall=1
.meas tran ep_rise find par('v(vtunen)-v(vtri)') when v(winp)='vdd/2' rise=1 from='1u+tramp'
.meas tran trip_n_mv param='(en_rise+en_fall)/2*1e3'
.meas tran trip_p_mv param='(ep_rise+ep_fall)/2*1e3'
.meas tran trip_worst_mv param='max(abs(trip_n_mv),abs(trip_p_mv))'

* hysteresis and delay seen as the spread between the edges
.meas tran spread_n_mv param='(en_rise-en_fall)*1e3'
.meas tran spread_p_mv param='(ep_rise-ep_fall)*1e3'

* delay from the input crossing its tap to the output mid-swing
.meas tran xn_rise when v(vtri)=v(vtunep) rise=1
.meas tran xn_fall when v(vtri)=v(vtunep) fall=1
.meas tran xp_rise when v(vtri)=v(vtunen) rise=1
.meas tran xp_fall when v(vtri)=v(vtunen) fall=1
.meas tran wn_rise when v(winn)='vdd/2' rise=1
.meas tran wn_fall when v(winn)='vdd/2' fall=1
.meas tran wp_fall when v(winp)='vdd/2' fall=1
.meas tran wp_rise when v(winp)='vdd/2' rise=1 from='1u+tramp'
.meas tran delay_n_rise_ns param='(wn_rise-xn_rise)*1e9'
.meas tran delay_n_fall_ns param='(wn_fall-xn_fall)*1e9'
.meas tran delay_p_rise_ns param='(wp_fall-xp_rise)*1e9'
.meas tran delay_p_fall_ns param='(wp_rise-xp_fall)*1e9'
.meas tran delay_worst_ns param='max(max(delay_n_rise_ns,delay_n_fall_ns),max(delay_p_rise_ns,delay_p_fall_ns))'

.control
set num_threads=1
.endc
.end
