* ----------------------------------------------------------------------
* model_group.spice  One bias group feeding two biquad B
* ----------------------------------------------------------------------

* Every kit device of every instance draws its own mismatch, so the two
* members share only the bias sample, as the two stages of a filter do.
* The inputs carry 1 V differential AC, so each output is its biquad's
* response.
.subckt lavbiq_group vdd vss lo
xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias

ecma  cma 0 vcm 0 1
vpa   spa cma dc 0 ac 0.5
vna   sna cma dc 0 ac 0.5 180
* Trim bus at the reset code 64, the default mode
xa    vdd vss spa sna outpa outna lo nbias pbias pcas ncas vcm vdd vdd vdd vdd vdd vdd vss lavbiq_biquad_b
clpa  outpa vss 2p
clna  outna vss 2p

ecmb  cmb 0 vcm 0 1
vpb   spb cmb dc 0 ac 0.5
vnb   snb cmb dc 0 ac 0.5 180
xb    vdd vss spb snb outpb outnb lo nbias pbias pcas ncas vcm vdd vdd vdd vdd vdd vdd vss lavbiq_biquad_b
clpb  outpb vss 2p
clnb  outnb vss 2p
.ends lavbiq_group
