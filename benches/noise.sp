Lavbiq output noise, high range
* ----------------------------------------------------------------------
* noise.sp  Integrated output noise, 1 kHz to 200 kHz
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

ecm   cm 0 vcm 0 1
vinp  sp cm dc 0 ac 0.5
vinn  sn cm dc 0 ac 0.5 180
rinp  sp inp 500
rinn  sn inn 500

* Trim bus at the reset code 64, the default mode
xdut  vdd vss inp inn outp outn vss vcm vdd vdd vdd vdd vdd vdd vss lavbiq
cldp  outp vss 2p
cldn  outn vss 2p

.control
set num_threads=1
* KLU gives wrong noise, so the default solver stays
noise v(outp,outn) vinp dec 50 1k 200k
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
