Lavbiq biquad B between its neighbours, both ranges
* ----------------------------------------------------------------------
* biquad_b.sp  Section response of biquad B for its Q fit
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

* Biquad A drives biquad B through its own output cells, and B drives the
* two 2 pF sampling loads, as in the filter. One part serves both ranges.
vlo   lo 0 dc 0
ecm   cm 0 vcm 0 1
vinp  sp cm dc 0 ac 0.5
vinn  sn cm dc 0 ac 0.5 180
rinp  sp inp 500
rinn  sn inn 500
* Trim bus at the reset code 64, the default mode
xdut  vdd vss inp inn outp outn lo vcm vdd vdd vdd vdd vdd vdd vss nbias pbias pcas ncas lavbiq
cldp  outp vss 2p
cldn  outn vss 2p

.control
set num_threads=1
ac dec 50 1k 10meg
let mid_hi = v(xdut.midp) - v(xdut.midn)
let out_hi = v(outp) - v(outn)
set plot_hi = $curplot

let supply = @vdd[dc]
alter vlo dc = $&supply
ac dec 50 1k 10meg
let mid_lo = v(xdut.midp) - v(xdut.midn)
let out_lo = v(outp) - v(outn)
wrdata sections.txt {$plot_hi}.mid_hi {$plot_hi}.out_hi mid_lo out_lo
.endc
.end
