Slice comparator trip points across the input range

.param slope = 1e5
.param span = 0.1
.param tup = '200n+2*span/slope'
.param tend = '400n+4*span/slope'

* supplies; power-down after the sweep
vdda vdda 0 {vdd}
ven en 0 pwl(0 {vdd} 'tend+100n' {vdd} 'tend+101n' 0)

* one core per level, the NMOS comparator's input ramps across the level and back at the triangle slope
.subckt level_probe vdda en out lev
xdut vdda 0 inp lev lev 0 0 0 out outp isnk isnkp en slicecore
rb isnk nb 100k
ib nb 0 pwl(0 5u 'tend+100n' 5u 'tend+101n' 0)
rbp isnkp nbp 100k
ibp nbp 0 pwl(0 5u 'tend+100n' 5u 'tend+101n' 0)
cp outp 0 20f
vin inp lev pwl(0 '-span' 200n '-span' tup 'span' '400n+2*span/slope' 'span' tend '-span')
cl out 0 20f
.ends

vl1 l1 0 0.1
x1 vdda en o1 l1 level_probe
vl2 l2 0 0.2
x2 vdda en o2 l2 level_probe
vl3 l3 0 0.3
x3 vdda en o3 l3 level_probe
vl4 l4 0 0.4
x4 vdda en o4 l4 level_probe
vl5 l5 0 0.5
x5 vdda en o5 l5 level_probe
vl6 l6 0 0.6
x6 vdda en o6 l6 level_probe
vl7 l7 0 0.7
x7 vdda en o7 l7 level_probe

.tran 0.5n 'tend+2u'
.save v(o1) v(l1) v(x1.inp) v(o2) v(l2) v(x2.inp) v(o3) v(l3) v(x3.inp) v(o4) v(l4) v(x4.inp) v(o5) v(l5) v(x5.inp) v(o6) v(l6) v(x6.inp) v(o7) v(l7) v(x7.inp) i(vdda)

* trip points, input less level at the output mid-swing, mean of both edges
.meas tran rise_100 find par('v(x1.inp)-v(l1)') when v(o1)='vdd/2' rise=1
.meas tran fall_100 find par('v(x1.inp)-v(l1)') when v(o1)='vdd/2' fall=1
.meas tran trip_100_mv param='(rise_100+fall_100)/2*1e3'
.meas tran rise_200 find par('v(x2.inp)-v(l2)') when v(o2)='vdd/2' rise=1
.meas tran fall_200 find par('v(x2.inp)-v(l2)') when v(o2)='vdd/2' fall=1
.meas tran trip_200_mv param='(rise_200+fall_200)/2*1e3'
.meas tran rise_300 find par('v(x3.inp)-v(l3)') when v(o3)='vdd/2' rise=1
.meas tran fall_300 find par('v(x3.inp)-v(l3)') when v(o3)='vdd/2' fall=1
.meas tran trip_300_mv param='(rise_300+fall_300)/2*1e3'
.meas tran rise_400 find par('v(x4.inp)-v(l4)') when v(o4)='vdd/2' rise=1
.meas tran fall_400 find par('v(x4.inp)-v(l4)') when v(o4)='vdd/2' fall=1
.meas tran trip_400_mv param='(rise_400+fall_400)/2*1e3'
.meas tran rise_500 find par('v(x5.inp)-v(l5)') when v(o5)='vdd/2' rise=1
.meas tran fall_500 find par('v(x5.inp)-v(l5)') when v(o5)='vdd/2' fall=1
.meas tran trip_500_mv param='(rise_500+fall_500)/2*1e3'
.meas tran rise_600 find par('v(x6.inp)-v(l6)') when v(o6)='vdd/2' rise=1
.meas tran fall_600 find par('v(x6.inp)-v(l6)') when v(o6)='vdd/2' fall=1
.meas tran trip_600_mv param='(rise_600+fall_600)/2*1e3'
.meas tran rise_700 find par('v(x7.inp)-v(l7)') when v(o7)='vdd/2' rise=1
.meas tran fall_700 find par('v(x7.inp)-v(l7)') when v(o7)='vdd/2' fall=1
.meas tran trip_700_mv param='(rise_700+fall_700)/2*1e3'

* delays at the triangle slope, from the input crossing the level
.meas tran delay_rise_100_ns param='rise_100/slope*1e9'
.meas tran delay_fall_100_ns param='-fall_100/slope*1e9'
.meas tran delay_rise_400_ns param='rise_400/slope*1e9'
.meas tran delay_fall_400_ns param='-fall_400/slope*1e9'
.meas tran delay_rise_700_ns param='rise_700/slope*1e9'
.meas tran delay_fall_700_ns param='-fall_700/slope*1e9'

* current per core (both comparators) with the NMOS output low and high, then in power-down
.meas tran ilow avg i(vdda) from=100n to=200n
.meas tran ihigh avg i(vdda) from='tup+100n' to='tup+200n'
.meas tran ipd avg i(vdda) from='tend+1.5u' to='tend+2u'
.meas tran core_low_ua param='-ilow/7*1e6'
.meas tran core_high_ua param='-ihigh/7*1e6'
.meas tran core_pd_na param='-ipd/7*1e9'
.meas tran out_pd_mv find par('max(v(o1),max(v(o4),v(o7)))*1e3') at='tend+2u'

.control
set num_threads=1
.endc
.end
