* ----------------------------------------------------------------------
* lavbiq.spice  Fourth-order Butterworth Gm-C filter, top level
* ----------------------------------------------------------------------

.subckt lavbiq vdd vss inp inn outp outn lo vcm trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6
+ nbias pbias pcas ncas

xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias
xa    vdd vss inp  inn  midp midn lo nbias pbias pcas ncas vcm trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 lavbiq_biquad_a
xb    vdd vss midp midn outp outn lo nbias pbias pcas ncas vcm trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 lavbiq_biquad_b

.ends lavbiq
