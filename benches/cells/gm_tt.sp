Lavbiq transconductor and CMFB amplifier at one integrating node
* ----------------------------------------------------------------------
* gm_tt.sp  Transconductor and CMFB amplifier at one node
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option method=gear reltol=1e-4

.include ../../cells/lavbiq_gm.spice
.include ../../cells/lavbiq_cmfb.spice

* ---- supply ---------------------------------------------------------------------
vdd         vdd     0       1.2
vicell      vdd     vddcell 0
vicmfb      vdd     vddcmfb 0

* ---- stand-in bias ------------------------------------------------------------
* Buffered so that the copies below do not load each other.
itailref    0       ntref   5u
xtailref    ntref   ntref   0       0   sg13_lv_nmos w=24u l=12u
enbias      nbias   0       ntref   0   1
iloadref    npref   0       1.25u
xloadref    npref   npref   vdd     vdd sg13_lv_pmos w=10u l=6u
epbias      pbias   0       npref   0   1

* ---- vcm replica ----------------------------------------------------------------
* Pair device at 5 uA over a 0.30 V source, so vcm follows the corner.
vrepsrc     nrsrc   0       0.30
ireplica    0       nrgate  5u
xreplica    nrgate  nrgate  nrsrc   0   sg13_lv_nmos w=15u l=6u
evcm        vcm     0       nrgate  0   1

* ---- drivers --------------------------------------------------------------------
* 160 mV peak differential for HD3, 190 mV with 95 mV at the outputs for headroom
vin         vin     0       dc 0 ac 0 sin(0 0.16 100k)
eip         inp     vcm     vin     0   0.5
ein         inn     vcm     vin     0   -0.5
vswing      vswing  0       dc 0 sin(0 0.19 100k)
eswp        swp     vcm     vswing  0   0.5
eswn        swn     vcm     vswing  0   -0.5
vout        vout    0       dc 0 sin(0 0.095 100k 0 0 -90)
eoutp       outswp  vcm     vout    0   1
eoutn       outswn  vcm     vout    0   -1

* ---- Gm, output conductance and HD3, outputs held ---------------------------
xheld       vdd 0 inp inn hp hn pbias nbias pbias lavbiq_gm
vheldp      hp      vcm     dc 0 ac 0
vheldn      hn      vcm     dc 0 ac 0

* ---- headroom, outputs held at the swing ------------------------------------
xswing      vdd 0 swp swn outswp outswn pbias nbias pbias lavbiq_gm

* ---- light node, Gm1 and Gm2 with CMFB --------------------------------------
* 1.0 pF of cap_cmim a side, plus 50 fF for the next cell and wiring
xgm1l       vddcell 0 vcm vcm lp ln cmfbl nbias pbias lavbiq_gm
xgm2l       vdd     0 vcm vcm lp ln cmfbl nbias pbias lavbiq_gm
xcmfbl      vddcmfb 0 lp ln vcm cmfbdl nbias lavbiq_cmfb
xcaddp      lp      0       cap_cmim w=25.8u l=25.8u
xcaddn      ln      0       cap_cmim w=25.8u l=25.8u
cnextp      lp      0       50f
cnextn      ln      0       50f
vinjl       cmfbl   cmfbdl  dc 0 ac 0
iinjl       0       cmfbl   dc 0 ac 0

* ---- heavy node, with the ADC sampling capacitors ---------------------------
xgm1h       vdd 0 vcm vcm hvp hvn cmfbh nbias pbias lavbiq_gm
xgm2h       vdd 0 vcm vcm hvp hvn cmfbh nbias pbias lavbiq_gm
xcmfbh      vdd 0 hvp hvn vcm cmfbdh nbias lavbiq_cmfb
cadcp       hvp     0       2p
cadcn       hvn     0       2p
cnexthp     hvp     0       50f
cnexthn     hvn     0       50f
vinjh       cmfbh   cmfbdh  dc 0 ac 0
iinjh       0       cmfbh   dc 0 ac 0

.save v(vcm) v(lp) v(ln) v(hvp) v(hvn) i(vheldp) i(vheldn) v(outswp) v(outswn)
.save v(xswing.sp) v(xswing.sn) v(vdd)
.save @n.xswing.xm_tailp.nsg13_lv_nmos[vdss] @n.xswing.xm_tailn.nsg13_lv_nmos[vdss]
.save @n.xswing.xm_loadp1.nsg13_lv_pmos[vdss] @n.xswing.xm_loadn1.nsg13_lv_pmos[vdss]
.save v(cmfbl) v(cmfbdl) v(cmfbh) v(cmfbdh) i(vinjl) i(vinjh) i(vicell) i(vicmfb)

.control
set num_threads=1

* ---- operating point ----
op
let vcm_error_mv = 1000*((v(lp)+v(ln))/2 - v(vcm))
let idd_cell_ua  = 1e6*i(vicell)
let idd_cmfb_ua  = 1e6*i(vicmfb)

* ---- Gm and output conductance ----
alter vin acmag=1
ac lin 1 1k 1k
let gm_us = 1e6*real(i(vheldp)-i(vheldn))/2
alter vin acmag=0
alter vheldp acmag=0.5
alter vheldn acmag=-0.5
ac lin 1 1k 1k
let gout_us = -1e6*real(i(vheldp)-i(vheldn))/2
alter vheldp acmag=0
alter vheldn acmag=0

* ---- CMFB loop gain, Middlebrook double injection ----
* Voltage run first, then current run. The loop gain is positive at DC.
alter vinjl acmag=1
alter vinjh acmag=1
ac dec 40 1k 100meg
let tvl = -v(cmfbdl)/v(cmfbl)
let tvh = -v(cmfbdh)/v(cmfbh)
alter vinjl acmag=0
alter vinjh acmag=0
alter iinjl acmag=1
alter iinjh acmag=1
ac dec 40 1k 100meg
let til = i(vinjl)/(1-i(vinjl))
let tih = i(vinjh)/(1-i(vinjh))
let tl  = (ac3.tvl*til - 1)/(ac3.tvl + til + 2)
let th  = (ac3.tvh*tih - 1)/(ac3.tvh + tih + 2)
let magl = mag(tl)
let magh = mag(th)
let phl  = 180 + 180/pi*cph(tl)
let phh  = 180 + 180/pi*cph(th)
meas ac fc_light_hz  when magl=1 fall=1
meas ac fc_heavy_hz  when magh=1 fall=1
meas ac pm_light_deg find phl at=fc_light_hz
meas ac pm_heavy_deg find phh at=fc_heavy_hz

* ---- HD3 and headroom ----
* The DFT runs over the last whole period of the linearized record.
tran 20n 30u 10u
linearize
let n     = length(time)
let t1    = time[n/2,n-2]
let idiff = i(vheldp)[n/2,n-2] - i(vheldn)[n/2,n-2]
let w     = 2*pi*100k
let h1    = sqrt(mean(idiff*cos(w*t1))^2 + mean(idiff*sin(w*t1))^2)
let h3    = sqrt(mean(idiff*cos(3*w*t1))^2 + mean(idiff*sin(3*w*t1))^2)
let hd3_dbc = 20*log10(h3/h1)
let tailp = v(xswing.sp) - @n.xswing.xm_tailp.nsg13_lv_nmos[vdss]
let tailn = v(xswing.sn) - @n.xswing.xm_tailn.nsg13_lv_nmos[vdss]
let loadp = v(vdd) - v(outswp) - @n.xswing.xm_loadp1.nsg13_lv_pmos[vdss]
let loadn = v(vdd) - v(outswn) - @n.xswing.xm_loadn1.nsg13_lv_pmos[vdss]
let tail_margin_mv = 1000*min(vecmin(tailp), vecmin(tailn))
let load_margin_mv = 1000*min(vecmin(loadp), vecmin(loadn))

* ---- figures ----
let gout_pct = 100*ac2.gout_us/ac1.gm_us
echo "gm_us          = $&ac1.gm_us"
echo "gout_pct       = $&gout_pct"
echo "hd3_dbc        = $&hd3_dbc"
echo "tail_margin_mv = $&tail_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "vcm_error_mv   = $&op1.vcm_error_mv"
echo "idd_cell_ua    = $&op1.idd_cell_ua"
echo "idd_cmfb_ua    = $&op1.idd_cmfb_ua"
.endc

.end
