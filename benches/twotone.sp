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
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* Driver, two tones of 80 mV peak differential each
* ----------------------------------------------------------------------
ecm   cm 0 vcm 0 1
vinp1 sp1 cm sin(0 40m 95k)
vinp2 sp  sp1 sin(0 40m 100k)
vinn1 sn1 cm sin(0 -40m 95k)
vinn2 sn  sn1 sin(0 -40m 100k)
rinp  sp inp 500
rinn  sn inn 500

xdut  vdd vss inp inn outp outn vss vcm lavbiq
cldp  outp vss 2p
cldn  outn vss 2p

.control
set num_threads=1
set cells = ( xa.xgm1 xa.xgm2 xa.xgm3 xa.xgm4 xb.xgm1 xb.xgm2 xb.xgm3 xb.xgm4 )
set tails = ( xm_tailp xm_tailn )
set loads = ( xm_loadp1 xm_loadp4 xm_loadn1 xm_loadn4 )
save v(outp) v(outn)
foreach cell $cells
  foreach device $tails
    save @n.xdut.{$cell}.{$device}.nsg13_lv_nmos[vds] @n.xdut.{$cell}.{$device}.nsg13_lv_nmos[vdss]
  end
  foreach device $loads
    save @n.xdut.{$cell}.{$device}.nsg13_lv_pmos[vds] @n.xdut.{$cell}.{$device}.nsg13_lv_pmos[vdss]
  end
end

* The filter settles within 50 us of the tones starting; the window then
* holds whole periods of the 5 kHz tone spacing.
tran 20n 250u 0 20n
let vout = v(outp) - v(outn)
wrdata twotone.txt vout

* Headroom, as the running minimum over every tail and load (the model
* gives Vds and Vdsat of a PMOS as magnitudes)
let tail = 10
let load = 10
foreach cell $cells
  foreach device $tails
    let margin = @n.xdut.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.xdut.{$cell}.{$device}.nsg13_lv_nmos[vdss]
    let tail = (tail + margin - abs(tail - margin)) / 2
  end
  foreach device $loads
    let margin = @n.xdut.{$cell}.{$device}.nsg13_lv_pmos[vds] - @n.xdut.{$cell}.{$device}.nsg13_lv_pmos[vdss]
    let load = (load + margin - abs(load - margin)) / 2
  end
end
meas tran tail_margin min tail from=50u to=250u
meas tran load_margin min load from=50u to=250u
let tail_margin_mv = tail_margin * 1e3
let load_margin_mv = load_margin * 1e3
print tail_margin_mv load_margin_mv
.endc
.end
