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
* two 2 pF sampling loads, as in the filter.

* ----------------------------------------------------------------------
* High range
* ----------------------------------------------------------------------
ecmhi  cmhi 0 vcmhi 0 1
vinphi sphi cmhi dc 0 ac 0.5
vinnhi snhi cmhi dc 0 ac 0.5 180
rinphi sphi inphi 500
rinnhi snhi innhi 500
xhi    vdd vss inphi innhi outphi outnhi vss vcmhi lavbiq
cldphi outphi vss 2p
cldnhi outnhi vss 2p

* ----------------------------------------------------------------------
* Low range
* ----------------------------------------------------------------------
ecmlo  cmlo 0 vcmlo 0 1
vinplo splo cmlo dc 0 ac 0.5
vinnlo snlo cmlo dc 0 ac 0.5 180
rinplo splo inplo 500
rinnlo snlo innlo 500
xlo    vdd vss inplo innlo outplo outnlo vdd vcmlo lavbiq
cldplo outplo vss 2p
cldnlo outnlo vss 2p

.control
set num_threads=1
ac dec 50 1k 10meg
let mid_hi = v(xhi.midp) - v(xhi.midn)
let out_hi = v(outphi) - v(outnhi)
let mid_lo = v(xlo.midp) - v(xlo.midn)
let out_lo = v(outplo) - v(outnlo)
wrdata sections.txt mid_hi out_hi mid_lo out_lo
.endc
.end
