Lavbiq biquad B Monte Carlo, five bias groups of two biquads
* ----------------------------------------------------------------------
* model_mc.sp  Biquad B samples for the yield model
* ----------------------------------------------------------------------

* benches/model.py writes header.spice (mismatch sections, the deck's own
* seed) and netlist.spice (the cells, biquad B as signoff hands it).
.include header.spice
.include netlist.spice

vdd vdd 0 {vdd}
vss vss 0 0
vlo lo  0 dc 0

* ----------------------------------------------------------------------
* One bias instance and the two biquads it feeds
* ----------------------------------------------------------------------
* Every kit device of every instance draws its own mismatch, so the two
* members share only the bias sample, as the two stages of a filter do.
.subckt lavbiq_group vdd vss lo
xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias

ecma  cma 0 vcm 0 1
vpa   spa cma dc 0 ac 0.5
vna   sna cma dc 0 ac 0.5 180
xa    vdd vss spa sna outpa outna lo nbias pbias pcas ncas vcm lavbiq_biquad_b
clpa  outpa vss 2p
clna  outna vss 2p

ecmb  cmb 0 vcm 0 1
vpb   spb cmb dc 0 ac 0.5
vnb   snb cmb dc 0 ac 0.5 180
xb    vdd vss spb snb outpb outnb lo nbias pbias pcas ncas vcm lavbiq_biquad_b
clpb  outpb vss 2p
clnb  outnb vss 2p
.ends lavbiq_group

x0 vdd vss lo lavbiq_group
x1 vdd vss lo lavbiq_group
x2 vdd vss lo lavbiq_group
x3 vdd vss lo lavbiq_group
x4 vdd vss lo lavbiq_group

.save v(x0.outpa) v(x0.outna) v(x0.outpb) v(x0.outnb)
.save v(x1.outpa) v(x1.outna) v(x1.outpb) v(x1.outnb)
.save v(x2.outpa) v(x2.outna) v(x2.outpb) v(x2.outnb)
.save v(x3.outpa) v(x3.outna) v(x3.outpb) v(x3.outnb)
.save v(x4.outpa) v(x4.outna) v(x4.outpb) v(x4.outnb)

.control
set num_threads=1
option klu
* Every operating point is a 40 us transient from zero. gmin stepping left
* some bias groups in their zero-current state at fast, and plain Newton
* does not converge on this many instances.
optran 0 0 0 1u 40u 0

* ----------------------------------------------------------------------
* Offsets, high range
* ----------------------------------------------------------------------
op
let vos_0a = v(x0.outpa) - v(x0.outna)
let vos_0b = v(x0.outpb) - v(x0.outnb)
let vos_1a = v(x1.outpa) - v(x1.outna)
let vos_1b = v(x1.outpb) - v(x1.outnb)
let vos_2a = v(x2.outpa) - v(x2.outna)
let vos_2b = v(x2.outpb) - v(x2.outnb)
let vos_3a = v(x3.outpa) - v(x3.outna)
let vos_3b = v(x3.outpb) - v(x3.outnb)
let vos_4a = v(x4.outpa) - v(x4.outna)
let vos_4b = v(x4.outpb) - v(x4.outnb)
print vos_0a vos_0b vos_1a vos_1b vos_2a vos_2b vos_3a vos_3b vos_4a vos_4b

* ----------------------------------------------------------------------
* Responses, both ranges
* ----------------------------------------------------------------------
* The input is 1 V differential, so each output is its biquad's response.
ac dec 8 10k 2meg
wrdata ac_hi.txt v(x0.outpa,x0.outna) v(x0.outpb,x0.outnb) v(x1.outpa,x1.outna) v(x1.outpb,x1.outnb) v(x2.outpa,x2.outna) v(x2.outpb,x2.outnb) v(x3.outpa,x3.outna) v(x3.outpb,x3.outnb) v(x4.outpa,x4.outna) v(x4.outpb,x4.outnb)

let supply = @vdd[dc]
alter vlo dc = $&supply
ac dec 8 5k 1meg
wrdata ac_lo.txt v(x0.outpa,x0.outna) v(x0.outpb,x0.outnb) v(x1.outpa,x1.outna) v(x1.outpb,x1.outnb) v(x2.outpa,x2.outna) v(x2.outpb,x2.outnb) v(x3.outpa,x3.outna) v(x3.outpb,x3.outnb) v(x4.outpa,x4.outna) v(x4.outpb,x4.outnb)
.endc
.end
