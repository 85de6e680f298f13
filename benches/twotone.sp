Lavbiq two-tone intermodulation, high range
* ----------------------------------------------------------------------
* twotone.sp  IM3, tone gain and headroom at 95 and 100 kHz
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/lavbiq_bias.spice
.include ../cells/lavbiq_gm.spice
.include ../cells/lavbiq_cmfb.spice
.include ../cells/lavbiq_capbank.spice
.include ../cells/lavbiq_biquad_a.spice
.include ../cells/lavbiq_biquad_b.spice
.include ../cells/lavbiq.spice
.include ../cells/lavbiq_tune_master.spice
.include ../cells/lavbiq_top.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* Driver, two tones of 80 mV peak differential each
* ----------------------------------------------------------------------
* tone is the peak differential level of each tone. The linearity sweep
* raises it with signoff sim --at tone=...
.param tone=0.08
ecm   cm 0 vcm 0 1
vinp1 sp1 cm sin(0 {tone/2} 95k)
vinp2 sp  sp1 sin(0 {tone/2} 100k)
vinn1 sn1 cm sin(0 {-tone/2} 95k)
vinn2 sn  sn1 sin(0 {-tone/2} 100k)
rinp  sp inp 500
rinn  sn inn 500

* ----------------------------------------------------------------------
* Default mode
* ----------------------------------------------------------------------
* rst_n low holds the logic's reset word, so the trim keeps the reset code
* and the master is off, with no clock running.
.model lavbiq_tune_logic d_cosim simulation="$ROOT/build/logic/lavbiq_tune_cosim.so"
vclock clk_ref 0 0
vreset rst_n   0 0
vtune  tune    0 0

xdut  vdd vss inp inn outp outn vss vcm clk_ref rst_n tune done trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp  outp vss 2p
cldn  outn vss 2p

* ----------------------------------------------------------------------
* Headroom replicas
* ----------------------------------------------------------------------
* Each device of each transconductor has a replica at its operating point,
* because the extracted top level cannot be asked for Vdsat by name.
.include twotone_headroom.inc

.control
set num_threads=1
set cells = ( xa_xgm1 xa_xgm2 xa_xgm3 xa_xgm4 xb_xgm1 xb_xgm2 xb_xgm3 xb_xgm4 )
save v(outp) v(outn) v(vdd)
save v(xdut.xtuned.trimb0) v(xdut.xtuned.trimb1) v(xdut.xtuned.trimb2) v(xdut.xtuned.trimb3)
save v(xdut.xtuned.trimb4) v(xdut.xtuned.trimb5) v(xdut.xtuned.trimb6)
foreach cell $cells
  foreach device tailp tailn inp inn ncasp ncasn sinkp sinkn
    save @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vds] @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vdss]
  end
  foreach device foldp foldn foldcp foldcn pcasp pcasn
    save @n.xr_{$cell}_{$device}.nsg13_lv_pmos[vds] @n.xr_{$cell}_{$device}.nsg13_lv_pmos[vdss]
  end
end

* The filter settles within 50 us of the tones starting; the window then
* holds whole periods of the 5 kHz tone spacing.
tran 40n 250u 0 40n
let vout = v(outp) - v(outn)
wrdata twotone.txt vout

* trim gates against their rails over the run
let rail = 0 * v(outp)
foreach net xdut.xtuned.trimb0 xdut.xtuned.trimb1 xdut.xtuned.trimb2 xdut.xtuned.trimb3 xdut.xtuned.trimb4 xdut.xtuned.trimb5 xdut.xtuned.trimb6
  let gate = v({$net})
  let low = abs(gate)
  let high = abs(v(vdd) - gate)
  let off = (low + high - abs(low - high)) / 2
  let rail = (rail + off + abs(rail - off)) / 2
end
meas tran trim_rail max rail from=50u to=250u
let trim_rail_mv = trim_rail * 1e3
print trim_rail_mv

* Headroom, as running minima of Vds - Vdsat over each group of devices
* (the model gives Vds and Vdsat of a PMOS as magnitudes)
let tail = 10
let pair = 10
let fold = 10
let cascode = 10
let sink = 10
foreach cell $cells
  foreach device tailp tailn
    let margin = @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vds] - @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vdss]
    let tail = (tail + margin - abs(tail - margin)) / 2
  end
  foreach device inp inn
    let margin = @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vds] - @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vdss]
    let pair = (pair + margin - abs(pair - margin)) / 2
  end
  foreach device foldp foldn foldcp foldcn
    let margin = @n.xr_{$cell}_{$device}.nsg13_lv_pmos[vds] - @n.xr_{$cell}_{$device}.nsg13_lv_pmos[vdss]
    let fold = (fold + margin - abs(fold - margin)) / 2
  end
  foreach device pcasp pcasn
    let margin = @n.xr_{$cell}_{$device}.nsg13_lv_pmos[vds] - @n.xr_{$cell}_{$device}.nsg13_lv_pmos[vdss]
    let cascode = (cascode + margin - abs(cascode - margin)) / 2
  end
  foreach device ncasp ncasn
    let margin = @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vds] - @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vdss]
    let cascode = (cascode + margin - abs(cascode - margin)) / 2
  end
  foreach device sinkp sinkn
    let margin = @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vds] - @n.xr_{$cell}_{$device}.nsg13_lv_nmos[vdss]
    let sink = (sink + margin - abs(sink - margin)) / 2
  end
end
meas tran tail_margin min tail from=50u to=250u
meas tran pair_margin min pair from=50u to=250u
meas tran fold_margin min fold from=50u to=250u
meas tran cascode_margin min cascode from=50u to=250u
meas tran sink_margin min sink from=50u to=250u
let tail_margin_mv = tail_margin * 1e3
let pair_margin_mv = pair_margin * 1e3
let fold_margin_mv = fold_margin * 1e3
let cascode_margin_mv = cascode_margin * 1e3
let sink_margin_mv = sink_margin * 1e3
print tail_margin_mv pair_margin_mv fold_margin_mv cascode_margin_mv sink_margin_mv
.endc
.end
