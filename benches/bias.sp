Lavbiq bias generator alone, started from a supply ramp
* ----------------------------------------------------------------------
* bias.sp  Settled core current and bias lines
* ----------------------------------------------------------------------

.param vdd=1.2

vdd   vdd 0 dc {vdd} pwl(0 0 1u {vdd})
xdut  vdd 0 nbias pbias pcas ncas vcm lavbiq_bias

* ----------------------------------------------------------------------
* Gate loads of the filter
* ----------------------------------------------------------------------
* Sixteen tails and sinks, eight CMFB tails, sixteen folding sources and
* cascodes a line. Drains sit on bench sources so that they draw no bias.
vnd      nd    0  0.3
xtails   nd nbias 0   0    sg13_lv_nmos w=60u l=15u ng=6 m=16
xsinks   nd nbias 0   0    sg13_lv_nmos w=40u l=15u ng=4 m=16
xctails  nd nbias 0   0    sg13_lv_nmos w=20u l=15u ng=2 m=8
vpd      pd    0  0.9
vaux     aux   0  {vdd}
xfolds   pd pbias aux aux  sg13_lv_pmos w=126u l=5u ng=9 m=16
xpcas    nd pcas  pd  aux  sg13_lv_pmos w=20u  l=1u ng=2 m=16
xncas    pd ncas  nd  0    sg13_lv_nmos w=30u  l=3u ng=2 m=16

* ----------------------------------------------------------------------
* Core current
* ----------------------------------------------------------------------
* The extracted block's devices are renumbered, so xgm1 cannot be asked for
* its current. A copy of it, gate and drain driven at its node, carries the
* same current and loads nothing.
eng   ng 0 xdut.ng 0 1
xcore ng ng 0 0 sg13_lv_nmos w=12u l=3u ng=2

.save v(vcm) v(nbias) v(pbias) v(pcas) v(ncas) i(vdd)
.save @n.xcore.nsg13_lv_nmos[ids]

.control
set num_threads=1
tran 20n 100u uic
let core = @n.xcore.nsg13_lv_nmos[ids]
let last = length(core) - 1
let core_ua = core[last] * 1e6
let vcm_v = v(vcm)[last]
let nbias_v = v(nbias)[last]
let pbias_v = v(pbias)[last]
let pcas_v = v(pcas)[last]
let ncas_v = v(ncas)[last]
let idd_ua = -i(vdd)[last] * 1e6
print core_ua vcm_v nbias_v pbias_v pcas_v ncas_v idd_ua
.endc

.end
