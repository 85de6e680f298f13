Lavbiq biquad IM3 grid, three rows of Q and two tone pairs
* ----------------------------------------------------------------------
* model_twotone.sp  Two-tone products of nominal biquads A and B
* ----------------------------------------------------------------------

.include header.spice
.include netlist.spice

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* Grid points
* ----------------------------------------------------------------------
* Each point carries its own bias, because one bias for every biquad of
* the deck started dead at fast through ngspice's transient fallback. Two
* tones of 80 mV peak differential each, cosine at t = 0, around vcm; the
* ac values serve the fit of each biquad's Q and pole.

* Row 0, biquad A (Q 0.54)
.subckt lavbiq_point_a vdd vss inp inn outp outn f1=95k f2=100k
xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias
ecm   cm  0   vcm 0 1
vp1   inp tp  dc 0 ac 0.5     sin(0 40m {f1} 0 0 90)
vp2   tp  cm  dc 0            sin(0 40m {f2} 0 0 90)
vn1   inn tn  dc 0 ac 0.5 180 sin(0 40m {f1} 0 0 270)
vn2   tn  cm  dc 0            sin(0 40m {f2} 0 0 270)
* Trim bus at the reset code 64, the default mode
xq    vdd vss inp inn outp outn vss nbias pbias pcas ncas vcm vdd vdd vdd vdd vdd vdd vss lavbiq_biquad_a
.ends lavbiq_point_a

* Row 1, biquad B (Q 1.31) with the sampling loads
.subckt lavbiq_point_b vdd vss inp inn outp outn f1=95k f2=100k
xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias
ecm   cm  0   vcm 0 1
vp1   inp tp  dc 0 ac 0.5     sin(0 40m {f1} 0 0 90)
vp2   tp  cm  dc 0            sin(0 40m {f2} 0 0 90)
vn1   inn tn  dc 0 ac 0.5 180 sin(0 40m {f1} 0 0 270)
vn2   tn  cm  dc 0            sin(0 40m {f2} 0 0 270)
xq    vdd vss inp inn outp outn vss nbias pbias pcas ncas vcm vdd vdd vdd vdd vdd vdd vss lavbiq_biquad_b
clp   outp vss 2p
cln   outn vss 2p
.ends lavbiq_point_b

* Row 2, biquad B with 1.3 pF more across its output (Q about 1.37). It lies
* above every sample of B, so no sample falls off the grid.
.subckt lavbiq_point_heavy vdd vss inp inn outp outn f1=95k f2=100k
xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias
ecm   cm  0   vcm 0 1
vp1   inp tp  dc 0 ac 0.5     sin(0 40m {f1} 0 0 90)
vp2   tp  cm  dc 0            sin(0 40m {f2} 0 0 90)
vn1   inn tn  dc 0 ac 0.5 180 sin(0 40m {f1} 0 0 270)
vn2   tn  cm  dc 0            sin(0 40m {f2} 0 0 270)
xq    vdd vss inp inn outp outn vss nbias pbias pcas ncas vcm vdd vdd vdd vdd vdd vdd vss lavbiq_biquad_b
xcp   outp outn cap_cmim w=21u l=21u
xcn   outn outp cap_cmim w=21u l=21u
clp   outp vss 2p
cln   outn vss 2p
.ends lavbiq_point_heavy

* The pairs bracket the im3 row's 95 and 100 kHz, which the model
* interpolates between. The heavy row's pole lies about 5 % lower, so its
* pairs lie 5 kHz lower too. With pairs 10 kHz apart the middle point lay
* within 0.08 dB and 1 deg of the line through its neighbours (tt).
xa00 vdd vss ia00p ia00n oa00p oa00n lavbiq_point_a     f1=90k  f2=95k
xa01 vdd vss ia01p ia01n oa01p oa01n lavbiq_point_a     f1=100k f2=105k
xb10 vdd vss ib10p ib10n ob10p ob10n lavbiq_point_b     f1=90k  f2=95k
xb11 vdd vss ib11p ib11n ob11p ob11n lavbiq_point_b     f1=100k f2=105k
xh20 vdd vss ib20p ib20n ob20p ob20n lavbiq_point_heavy f1=85k  f2=90k
xh21 vdd vss ib21p ib21n ob21p ob21n lavbiq_point_heavy f1=95k  f2=100k

.save v(ia00p) v(ia00n) v(oa00p) v(oa00n) v(ia01p) v(ia01n) v(oa01p) v(oa01n)
.save v(ib10p) v(ib10n) v(ob10p) v(ob10n) v(ib11p) v(ib11n) v(ob11p) v(ob11n)
.save v(ib20p) v(ib20n) v(ob20p) v(ob20n) v(ib21p) v(ib21n) v(ob21p) v(ob21n)

.control
set num_threads=1
option klu
* the 10 pA current test of model_mc.sp
option abstol=1e-11

* Row fits, with the sweep of the Monte Carlo decks
ac dec 20 10k 1meg
wrdata grid_ac.txt v(oa00p,oa00n) v(ob10p,ob10n) v(ob20p,ob20n)

* 30 us to settle, then 200 us, a whole number of periods of every tone
* and product (all multiples of 5 kHz). The slowest row rings down with
* 2.3 us, and a window from 30 us gave the coefficients of one from 50 us
* to 0.001 dB and 0.01 deg (tt).
tran 100n 230u 0 100n
wrdata grid_tran.txt v(ia00p,ia00n) v(oa00p,oa00n) v(ia01p,ia01n) v(oa01p,oa01n) v(ib10p,ib10n) v(ob10p,ob10n) v(ib11p,ib11n) v(ob11p,ob11n) v(ib20p,ib20n) v(ob20p,ob20n) v(ib21p,ib21n) v(ob21p,ob21n)
.endc
.end
