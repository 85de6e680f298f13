Lavbiq bias generator short bench
* ----------------------------------------------------------------------
* bias_tt.sp  Bias start-up and operating point
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

.param vsup=1.2 tramp=1u
.include ../../cells/lavbiq_bias.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The bias cell has its own source so that idd counts the cell alone.
vdd      vdd   0  pwl(0 0 {tramp} {vsup})
vaux     aux   0  pwl(0 0 {tramp} {vsup})

xbias    vdd 0 nbias pbias vcm  lavbiq_bias

* ---------------------------------------------------------------------------
* Filter gate loads
* ---------------------------------------------------------------------------
xtails   tdrain nbias 0   0    sg13_lv_nmos w=24u l=12u m=22
vtails   tdrain 0     0.3
xloads   ldrain pbias aux aux  sg13_lv_pmos w=10u l=6u  m=52
eloads   ldrain 0     vcm 0    1

* ---------------------------------------------------------------------------
* Probes
* ---------------------------------------------------------------------------
xtail    tprobe nbias 0   0    sg13_lv_nmos w=24u l=12u
vtail    tprobe 0     0.3
xload    lprobe pbias aux aux  sg13_lv_pmos w=10u l=6u
eload    lprobe 0     vcm 0    1

* Input pair device on its own tail with its drain at vcm, as in the filter
xpair    pdrain vcm   psrc 0   sg13_lv_nmos w=15u l=6u
xptail   psrc   nbias 0   0    sg13_lv_nmos w=24u l=12u
epair    pdrain 0     vcm 0    1

.save v(vcm) v(nbias) v(pbias) i(vdd) v(xbias.rb) v(xbias.pbt) v(psrc)
.save @n.xbias.xgm1.nsg13_lv_nmos[ids] @n.xbias.xgm2.nsg13_lv_nmos[ids]
.save @n.xbias.xsu_up4.nsg13_lv_pmos[ids] @n.xbias.xsu_kick.nsg13_lv_nmos[ids]
.save @n.xbias.xpb_t.nsg13_lv_nmos[vdss] @n.xtail.nsg13_lv_nmos[ids]
.save @n.xload.nsg13_lv_pmos[ids] @n.xpair.nsg13_lv_nmos[gm]

.control
set num_threads=1

* fast ramp, operating point taken at the end
tran 20n 150u
let icore  = @n.xbias.xgm1.nsg13_lv_nmos[ids]
let ircore = @n.xbias.xgm2.nsg13_lv_nmos[ids]
let ileg   = abs(@n.xbias.xsu_up4.nsg13_lv_pmos[ids]) + abs(@n.xbias.xsu_kick.nsg13_lv_nmos[ids])
let itail  = @n.xtail.nsg13_lv_nmos[ids]
let iload  = abs(@n.xload.nsg13_lv_pmos[ids])
let margin = v(xbias.pbt) - @n.xbias.xpb_t.nsg13_lv_nmos[vdss]
let gmr    = @n.xpair.nsg13_lv_nmos[gm] * v(xbias.rb) / ircore
let idd    = -i(vdd)
let last   = length(icore) - 1
* Settle reads 0 when the core passes half of 5 uA before the ramp ends.
meas tran tcross_fast when icore=2.5u rise=1
let settle_fast = max(tcross_fast - 1u, 0)

let i_core_ua = icore[last]*1e6
echo "i_core_ua = $&i_core_ua"
let i_tail_ua = itail[last]*1e6
echo "i_tail_ua = $&i_tail_ua"
let i_load_ua = iload[last]*1e6
echo "i_load_ua = $&i_load_ua"
let vcm_v = v(vcm)[last]
echo "vcm_v = $&vcm_v"
let nbias_v = v(nbias)[last]
echo "nbias_v = $&nbias_v"
let pbias_v = v(pbias)[last]
echo "pbias_v = $&pbias_v"
let tail_drain_v = v(xbias.pbt)[last]
echo "tail_drain_v = $&tail_drain_v"
let pair_source_v = v(psrc)[last]
echo "pair_source_v = $&pair_source_v"
let tail_margin_mv = margin[last]*1e3
echo "tail_margin_mv = $&tail_margin_mv"
let gm_r = gmr[last]
echo "gm_r = $&gm_r"
let idd_bias_ua = idd[last]*1e6
echo "idd_bias_ua = $&idd_bias_ua"
let i_startup_leg_ua = ileg[last]*1e6
echo "i_startup_leg_ua = $&i_startup_leg_ua"
let settle_us_ramp_1us = settle_fast*1e6
echo "settle_us_ramp_1us = $&settle_us_ramp_1us"

* slow ramp
alterparam tramp=1m
reset
tran 1u 1.2m
let icore = @n.xbias.xgm1.nsg13_lv_nmos[ids]
meas tran tcross_slow when icore=2.5u rise=1
let settle_slow = max(tcross_slow - 1m, 0)
let settle_us_ramp_1ms = settle_slow*1e6
echo "settle_us_ramp_1ms = $&settle_us_ramp_1ms"
.endc

.end
