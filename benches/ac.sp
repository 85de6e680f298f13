Lavbiq AC response in both ranges
* ----------------------------------------------------------------------
* ac.sp  Cutoff, range ratio and Butterworth fit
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
ac dec 100 100 10meg
let hi = v(outphi)-v(outnhi)
let lo = v(outplo)-v(outnlo)

meas ac gain_dc_db find vdb(hi) at=100
meas ac gain_dc_lo_db find vdb(lo) at=100
let level_hi = gain_dc_db - 3
let level_lo = gain_dc_lo_db - 3
meas ac f3db_hi when vdb(hi)=$&level_hi fall=1
meas ac f3db_lo when vdb(lo)=$&level_lo fall=1
let f3db_hi_khz = f3db_hi / 1e3
let f3db_lo_khz = f3db_lo / 1e3
let ratio = f3db_lo / f3db_hi
print f3db_hi_khz f3db_lo_khz ratio

wrdata ac_response.txt hi lo
.endc
.end
