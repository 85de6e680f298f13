Lavbiq two-tone intermodulation, low range
* ----------------------------------------------------------------------
* twotone_lo.sp  IM3 at 47.5 and 50 kHz, low range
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
vinp1 sp1 cm sin(0 40m 47.5k)
vinp2 sp  sp1 sin(0 40m 50k)
vinn1 sn1 cm sin(0 -40m 47.5k)
vinn2 sn  sn1 sin(0 -40m 50k)
rinp  sp inp 500
rinn  sn inn 500

* Trim bus at the reset code 64, the default mode
xdut  vdd vss inp inn outp outn vdd vcm vdd vdd vdd vdd vdd vdd vss lavbiq
cldp  outp vss 2p
cldn  outn vss 2p

.control
set num_threads=1
* The filter settles within 80 us of the tones starting; the window then
* holds whole periods of the 2.5 kHz tone spacing.
tran 40n 480u 0 40n
let vout = v(outp)-v(outn)
wrdata twotone.txt vout
.endc
.end
