Lavbiq biquad B Monte Carlo, high range, five bias groups of two biquads
* ----------------------------------------------------------------------
* model_mc_high.sp  Biquad B samples for the yield model, high range
* ----------------------------------------------------------------------

* benches/model.py writes header.spice (mismatch sections, the deck's own
* seed), netlist.spice (the cells, biquad B as signoff hands it) and
* nodeset.spice (the nominal high range operating point of every group).
* The two range decks of one index share their header, and their netlists
* differ only in vlo, so they draw the same samples.
.include header.spice
.include netlist.spice
.include model_group.spice
.include nodeset.spice

vdd vdd 0 {vdd}
vss vss 0 0
vlo lo  0 dc 0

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
* Newton from the nodesets, then a 40 us transient where Newton fails
* (fast_hot). Plain Newton from zero does not converge on this many
* instances, and gmin stepping can leave a bias in its zero-current state.
optran 1 0 0 1u 40u 0

* ----------------------------------------------------------------------
* Offsets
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
* Response
* ----------------------------------------------------------------------
ac dec 8 10k 2meg
wrdata ac_hi.txt v(x0.outpa,x0.outna) v(x0.outpb,x0.outnb) v(x1.outpa,x1.outna) v(x1.outpb,x1.outnb) v(x2.outpa,x2.outna) v(x2.outpb,x2.outnb) v(x3.outpa,x3.outna) v(x3.outpb,x3.outnb) v(x4.outpa,x4.outna) v(x4.outpb,x4.outnb)
.endc
.end
