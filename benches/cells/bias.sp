Lavbiq bias generator short bench
* ----------------------------------------------------------------------
* bias.sp  Bias start-up, lines and current
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.2
.param tramp=1u
.include ../../cells/lavbiq_bias.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
vdd      vdd   0  dc {vdd} pwl(0 0 {tramp} {vdd})
xbias    vdd 0 nbias pbias pcas ncas vcm  lavbiq_bias

* ---------------------------------------------------------------------------
* Gate loads of the filter
* ---------------------------------------------------------------------------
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

.save v(vcm) v(nbias) v(pbias) v(pcas) v(ncas) v(xbias.tdrain) i(vdd)
.save @n.xbias.xgm1.nsg13_lv_nmos[ids]
.save @n.xbias.xsu_kick.nsg13_lv_nmos[ids] @n.xbias.xsu_up4.nsg13_lv_pmos[ids]

.control
set num_threads=1

* ---- operating point and fast ramp ----
op
let i_core_op = @n.xbias.xgm1.nsg13_lv_nmos[ids]
tran 20n 100u uic
let core = @n.xbias.xgm1.nsg13_lv_nmos[ids]
let leg = abs(@n.xbias.xsu_up4.nsg13_lv_pmos[ids]) + abs(@n.xbias.xsu_kick.nsg13_lv_nmos[ids])
let last = length(core) - 1
meas tran core_up_fast when core=1.2u rise=last
let i_core_ua = core[last] * 1e6
let op_error_pct = 100 * abs(core[last] - op1.i_core_op) / op1.i_core_op
let vcm_v = v(vcm)[last]
let nbias_v = v(nbias)[last]
let pbias_v = v(pbias)[last]
let pcas_v = v(pcas)[last]
let ncas_v = v(ncas)[last]
let tdrain_v = v(xbias.tdrain)[last]
let idd_bias_ua = -i(vdd)[last] * 1e6
let leg_pct = 100 * leg[last] / core[last]
let settle_fast_us = 1e6 * ((core_up_fast - 1u) + abs(core_up_fast - 1u)) / 2
print i_core_ua op_error_pct vcm_v nbias_v pbias_v pcas_v ncas_v tdrain_v idd_bias_ua leg_pct settle_fast_us

* ---- slow ramp ----
alterparam tramp=1m
reset
tran 1u 1.2m uic
let core = @n.xbias.xgm1.nsg13_lv_nmos[ids]
meas tran core_up_slow when core=1.2u rise=last
let settle_slow_us = 1e6 * ((core_up_slow - 1m) + abs(core_up_slow - 1m)) / 2
print settle_slow_us
.endc

.end
