Lavbiq biquad B DC operating point of one nominal group, high range
* ----------------------------------------------------------------------
* model_nominal.sp  Newton operating point from the start-up state
* ----------------------------------------------------------------------

* benches/model.py writes nodeset.spice from the state of model_seed.sp
* and turns this operating point into the nodesets of the Monte Carlo
* decks at the same corner.
.include header.spice
.include netlist.spice
.include model_group.spice
.include nodeset.spice

vdd vdd 0 {vdd}
vss vss 0 0
vlo lo  0 dc 0

x0 vdd vss lo lavbiq_group

.control
set num_threads=1
set filetype=ascii
* Sparse, because KLU keeps the pivot order of its first factorisation,
* and from this start it did not converge at fast_hot while Sparse took
* 14 iterations.
option sparse
op
write nominal.raw
.endc
.end
