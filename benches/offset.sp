Lavbiq output offset after start-up
* ----------------------------------------------------------------------
* offset.sp  Differential output offset, inputs at vcm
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

* The supply ramps from zero, so the offset is that of a filter that started
* itself and not of an operating point that ngspice chose.
vdd  vdd 0 pwl(0 0 1u {vdd})
vss  vss 0 0

ecm  cm 0 vcm 0 1
rinp cm inp 500
rinn cm inn 500

* Trim bus at the reset code 64, the default mode
xdut vdd vss inp inn outp outn vss vcm vdd vdd vdd vdd vdd vdd vss lavbiq
cldp outp vss 2p
cldn outn vss 2p

.control
set num_threads=1
tran 0.1u 150u uic
let vout = v(outp) - v(outn)
meas tran vos avg vout from=130u to=150u
let vos_mv = vos * 1e3
print vos_mv
.endc
.end
