Lavbiq biquad B nominal operating points for the Monte Carlo decks
* ----------------------------------------------------------------------
* model_seed.sp  Operating points of one nominal group, both ranges
* ----------------------------------------------------------------------

* benches/model.py turns the two operating points into the nodesets of
* the Monte Carlo decks at the same corner.
.include header.spice
.include netlist.spice
.include model_group.spice

vdd vdd 0 {vdd}
vss vss 0 0
vlo lo  0 dc 0

x0 vdd vss lo lavbiq_group

.control
set num_threads=1
set filetype=ascii
option klu
* A transient from zero, because gmin stepping can leave the bias in its
* zero-current state.
optran 0 0 0 1u 40u 0

op
write seed_high.raw

let supply = @vdd[dc]
alter vlo dc = $&supply
op
write seed_low.raw
.endc
.end
