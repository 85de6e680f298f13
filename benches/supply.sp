Lavbiq supply current in both ranges
* ----------------------------------------------------------------------
* supply.sp  Settled supply current, high and low range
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

vddhi vddhi 0 pwl(0 0 1u {vdd})
vddlo vddlo 0 pwl(0 0 1u {vdd})
vss   vss 0 0

* ----------------------------------------------------------------------
* High range
* ----------------------------------------------------------------------
ecmhi  cmhi 0 vcmhi 0 1
rinphi cmhi inphi 500
rinnhi cmhi innhi 500
* Trim bus at the reset code 64, the default mode
xhi    vddhi vss inphi innhi outphi outnhi vss vcmhi vddhi vddhi vddhi vddhi vddhi vddhi vss lavbiq
cldphi outphi vss 2p
cldnhi outnhi vss 2p

* ----------------------------------------------------------------------
* Low range
* ----------------------------------------------------------------------
ecmlo  cmlo 0 vcmlo 0 1
rinplo cmlo inplo 500
rinnlo cmlo innlo 500
xlo    vddlo vss inplo innlo outplo outnlo vddlo vcmlo vddlo vddlo vddlo vddlo vddlo vddlo vss lavbiq
cldplo outplo vss 2p
cldnlo outnlo vss 2p

.control
set num_threads=1
tran 0.1u 100u uic
meas tran idd_hi avg i(vddhi) from=80u to=100u
meas tran idd_lo avg i(vddlo) from=80u to=100u
let idd_hi_ua = -idd_hi * 1e6
let idd_lo_ua = -idd_lo * 1e6
print idd_hi_ua idd_lo_ua
.endc
.end
