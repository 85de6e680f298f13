* ----------------------------------------------------------------------
* lavbiq.spice  Fourth-order Butterworth Gm-C filter, top level
* ----------------------------------------------------------------------

.subckt lavbiq vdd vss inp inn outp outn lo vcm

xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias
xa    vdd vss inp  inn  midp midn lo nbias pbias pcas ncas vcm lavbiq_biquad_a
xb    vdd vss midp midn outp outn lo nbias pbias pcas ncas vcm lavbiq_biquad_b

.ends lavbiq
