* ----------------------------------------------------------------------
* lavbiq.spice  Fourth-order Butterworth Gm-C filter, top level
* ----------------------------------------------------------------------

.subckt lavbiq vdd vss inp inn outp outn lo vcm

xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias
xa    vdd vss inp  inn  midp midn lo nbias pbias pcas ncas vcm lavbiq_biquad_a
xb    vdd vss midp midn outp outn lo nbias pbias pcas ncas vcm lavbiq_biquad_b

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
* Bias lines run the length of both biquads.
cwire_nbias nbias vss 200f
cwire_pbias pbias vss 200f
cwire_pcas  pcas  vss 200f
cwire_ncas  ncas  vss 200f
cwire_vcm   vcm   vss 100f
cwire_midp  midp  vss 30f
cwire_midn  midn  vss 30f
cwire_outp  outp  vss 30f
cwire_outn  outn  vss 30f

.ends lavbiq
