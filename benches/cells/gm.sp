Lavbiq transconductor and CMFB amplifier at one integrating node
* ----------------------------------------------------------------------
* gm.sp  Transconductor and CMFB amplifier on the real bias
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.2
.include ../../cells/lavbiq_bias.spice
.include ../../cells/lavbiq_gm.spice
.include ../../cells/lavbiq_cmfb.spice

* ---- supply and bias ------------------------------------------------------------
vdd         vdd     0       {vdd}
vicell      vdd     vddcell 0
vicmfb      vdd     vddcmfb 0
xbias       vdd 0 nbias pbias pcas ncas vcm lavbiq_bias
* Buffered, so that the held outputs below do not load vcm.
evcm        vcmb    0       vcm     0   1

* ---- drivers --------------------------------------------------------------------
* Two tones of 95 mV peak differential each, the swing at n1 of biquad B
vt1         t1      0       dc 0 sin(0 0.095 95k)
vt2         t2      t1      dc 0 sin(0 0.095 100k)
etp         tp      vcmb    t2      0   0.5
etn         tn      vcmb    t2      0   -0.5
vac         vac     0       dc 0 ac 0
eacp        acp     vcmb    vac     0   0.5
eacn        acn     vcmb    vac     0   -0.5
* 190 mV peak differential in and 95 mV a side out, in phase, for headroom
vsi         si      0       dc 0 sin(0 0.19 100k)
esip        sip     vcmb    si      0   0.5
esin        sin     vcmb    si      0   -0.5
vso         so      0       dc 0 sin(0 0.095 100k)
esop        sop     vcmb    so      0   1
eson        son     vcmb    so      0   -1

* ---- Gm and output conductance, outputs held ---------------------------------
* Trim bus at the reset code 64, the default mode
xheld       vdd 0 acp acn hp hn pbias nbias pbias pcas ncas vdd vdd vdd vdd vdd vdd 0 lavbiq_gm
vheldp      hp      vcmb    dc 0 ac 0
vheldn      hn      vcmb    dc 0 ac 0

* ---- two-tone output current, outputs held ------------------------------------
xtones      vdd 0 tp tn qp qn pbias nbias pbias pcas ncas vdd vdd vdd vdd vdd vdd 0 lavbiq_gm
vtonep      qp      vcmb    0
vtonen      qn      vcmb    0

* ---- headroom, outputs driven with the swing ----------------------------------
* The first cell sees its output rise with its input, the second the reverse.
xswa        vdd 0 sip sin sop son pbias nbias pbias pcas ncas vdd vdd vdd vdd vdd vdd 0 lavbiq_gm
xswb        vdd 0 sin sip sop son pbias nbias pbias pcas ncas vdd vdd vdd vdd vdd vdd 0 lavbiq_gm

* ---- light node, Gm1 and Gm2 with CMFB -----------------------------------------
* 1.0 pF of cap_cmim a side, and 50 fF for the next cell and wiring
xgm1l       vddcell 0 vcmb vcmb lp ln cmfbl nbias pbias pcas ncas vdd vdd vdd vdd vdd vdd 0 lavbiq_gm
xgm2l       vdd     0 vcmb vcmb lp ln cmfbl nbias pbias pcas ncas vdd vdd vdd vdd vdd vdd 0 lavbiq_gm
xcmfbl      vddcmfb 0 lp ln vcm cmfbdl nbias pcas lavbiq_cmfb
xcaddp      lp      0       cap_cmim w=25.8u l=25.8u
xcaddn      ln      0       cap_cmim w=25.8u l=25.8u
cnextp      lp      0       50f
cnextn      ln      0       50f
vinjl       cmfbl   cmfbdl  dc 0 ac 0
iinjl       0       cmfbl   dc 0 ac 0

* ---- heavy node, with the ADC sampling capacitors ---------------------------
xgm1h       vdd 0 vcmb vcmb hvp hvn cmfbh nbias pbias pcas ncas vdd vdd vdd vdd vdd vdd 0 lavbiq_gm
xgm2h       vdd 0 vcmb vcmb hvp hvn cmfbh nbias pbias pcas ncas vdd vdd vdd vdd vdd vdd 0 lavbiq_gm
xcmfbh      vdd 0 hvp hvn vcm cmfbdh nbias pcas lavbiq_cmfb
cadcp       hvp     0       2p
cadcn       hvn     0       2p
cnexthp     hvp     0       50f
cnexthn     hvn     0       50f
vinjh       cmfbh   cmfbdh  dc 0 ac 0
iinjh       0       cmfbh   dc 0 ac 0

.control
set num_threads=1

* Each figure is echoed in the plot that made it, because plot numbers run
* on across analyses and cannot be named ahead.

* ---- operating point ----
op
let vcm_v        = v(vcm)
let vcm_error_mv = 1e3 * ((v(lp) + v(ln)) / 2 - v(vcm))
let idd_cell_ua  = 1e6 * i(vicell)
let idd_cmfb_ua  = 1e6 * i(vicmfb)
echo "vcm_v             = $&vcm_v"
echo "vcm_error_mv      = $&vcm_error_mv"
echo "idd_cell_ua       = $&idd_cell_ua"
echo "idd_cmfb_ua       = $&idd_cmfb_ua"

* ---- Gm and output conductance ----
alter vac acmag=1
ac lin 1 1k 1k
let gm_us = 1e6 * real(i(vheldp) - i(vheldn)) / 2
set gm_value = "$&gm_us"
echo "gm_us             = $&gm_us"
alter vac acmag=0
alter vheldp acmag=0.5
alter vheldn acmag=-0.5
ac lin 1 1k 1k
let gout_pct = -100 * real(i(vheldp) - i(vheldn)) / 2 / ($gm_value * 1e-6)
echo "gout_pct          = $&gout_pct"
alter vheldp acmag=0
alter vheldn acmag=0

* ---- Gm phase at 1 MHz ----
alter vac acmag=1
ac lin 1 1meg 1meg
let gm_phase_deg = 180 / pi * cph((i(vheldp) - i(vheldn)) / 2)
echo "gm_phase_deg      = $&gm_phase_deg"
alter vac acmag=0

* ---- CMFB loop gain, Middlebrook double injection ----
alter vinjl acmag=1
alter vinjh acmag=1
ac dec 40 1k 100meg
let tvl = -v(cmfbdl) / v(cmfbl)
let tvh = -v(cmfbdh) / v(cmfbh)
set voltage_run = $curplot
alter vinjl acmag=0
alter vinjh acmag=0
alter iinjl acmag=1
alter iinjh acmag=1
ac dec 40 1k 100meg
let til = i(vinjl) / (1 - i(vinjl))
let tih = i(vinjh) / (1 - i(vinjh))
let tl  = ({$voltage_run}.tvl * til - 1) / ({$voltage_run}.tvl + til + 2)
let th  = ({$voltage_run}.tvh * tih - 1) / ({$voltage_run}.tvh + tih + 2)
let magl = mag(tl)
let magh = mag(th)
let phl  = 180 + 180 / pi * cph(tl)
let phh  = 180 + 180 / pi * cph(th)
meas ac fc_light_hz  when magl=1 fall=1
meas ac fc_heavy_hz  when magh=1 fall=1
meas ac pm_light_deg find phl at=fc_light_hz
meas ac pm_heavy_deg find phh at=fc_heavy_hz
alter iinjl acmag=0
alter iinjh acmag=0

* ---- headroom over the swing ----
tran 50n 250u 50u 50n
let tail = 10
let pair = 10
let fold = 10
let cascode = 10
let sink = 10
foreach cell xswa xswb
  foreach device xm_tailp xm_tailn
    let low = vecmin(@n.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.{$cell}.{$device}.nsg13_lv_nmos[vdss])
    let tail = (tail + low - abs(tail - low)) / 2
  end
  foreach device xm_inp xm_inn
    let low = vecmin(@n.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.{$cell}.{$device}.nsg13_lv_nmos[vdss])
    let pair = (pair + low - abs(pair - low)) / 2
  end
  foreach device xm_foldp xm_foldn xm_foldcp xm_foldcn
    let low = vecmin(@n.{$cell}.{$device}.nsg13_lv_pmos[vds] - @n.{$cell}.{$device}.nsg13_lv_pmos[vdss])
    let fold = (fold + low - abs(fold - low)) / 2
  end
  foreach device xm_pcasp xm_pcasn
    let low = vecmin(@n.{$cell}.{$device}.nsg13_lv_pmos[vds] - @n.{$cell}.{$device}.nsg13_lv_pmos[vdss])
    let cascode = (cascode + low - abs(cascode - low)) / 2
  end
  foreach device xm_ncasp xm_ncasn
    let low = vecmin(@n.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.{$cell}.{$device}.nsg13_lv_nmos[vdss])
    let cascode = (cascode + low - abs(cascode - low)) / 2
  end
  foreach device xm_sinkp xm_sinkn
    let low = vecmin(@n.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.{$cell}.{$device}.nsg13_lv_nmos[vdss])
    let sink = (sink + low - abs(sink - low)) / 2
  end
end
let tail_margin_mv    = 1e3 * tail
let pair_margin_mv    = 1e3 * pair
let fold_margin_mv    = 1e3 * fold
let cascode_margin_mv = 1e3 * cascode
let sink_margin_mv    = 1e3 * sink
echo "tail_margin_mv    = $&tail_margin_mv"
echo "pair_margin_mv    = $&pair_margin_mv"
echo "fold_margin_mv    = $&fold_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "sink_margin_mv    = $&sink_margin_mv"

* ---- two-tone IM3 of the output current ----
* The record from 50 us to 250 us holds whole periods of the 5 kHz spacing.
let iout = i(vtonep) - i(vtonen)
linearize iout
let t  = time
let a1 = sqrt(mean(iout * cos(2 * pi * 95k * t))^2 + mean(iout * sin(2 * pi * 95k * t))^2)
let a2 = sqrt(mean(iout * cos(2 * pi * 100k * t))^2 + mean(iout * sin(2 * pi * 100k * t))^2)
let a3 = sqrt(mean(iout * cos(2 * pi * 90k * t))^2 + mean(iout * sin(2 * pi * 90k * t))^2)
let a4 = sqrt(mean(iout * cos(2 * pi * 105k * t))^2 + mean(iout * sin(2 * pi * 105k * t))^2)
let im3_cell_dbc = 20 * log10(max(a3, a4) / min(a1, a2))
echo "im3_cell_dbc      = $&im3_cell_dbc"
.endc

.end
