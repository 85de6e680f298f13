Lavbiq biquad B start-up state of one nominal group, high range
* ----------------------------------------------------------------------
* model_seed.sp  Start-up state of one nominal group
* ----------------------------------------------------------------------

* benches/model.py hands the state to model_nominal.sp, which finds the
* DC operating point from it.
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
* zero-current state. The state at 40 us is not yet DC: the start-up
* chain and the extraction's floating nets settle over milliseconds.
optran 0 0 0 1u 40u 0
op
write seed.raw
.endc
.end
