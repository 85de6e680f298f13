Lavbiq biquad A between its neighbours, both ranges
* ----------------------------------------------------------------------
* biquad_a.sp  Section response of biquad A for its Q fit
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

* The 1 kohm differential source drives biquad A, and A drives biquad B,
* as in the filter. The section runs from the filter's input pins, past the
* source resistors, to the middle nodes. One part serves both ranges.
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
let in_hi = v(inp) - v(inn)
let mid_hi = v(xdut.midp) - v(xdut.midn)
set plot_hi = $curplot

let supply = @vdd[dc]
alter vlo dc = $&supply
ac dec 50 1k 10meg
let in_lo = v(inp) - v(inn)
let mid_lo = v(xdut.midp) - v(xdut.midn)
wrdata sections.txt {$plot_hi}.in_hi {$plot_hi}.mid_hi in_lo mid_lo
.endc
.end
