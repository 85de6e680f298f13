Lavbiq whole filter, high range, for the model's cutoff error
* ----------------------------------------------------------------------
* model_filter.sp  Transistor filter response at the corner
* ----------------------------------------------------------------------

.include header.spice
.include netlist.spice

vdd vdd 0 {vdd}
vss vss 0 0

ecm  cm 0 vcm 0 1
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac 0.5 180
rinp sp inp 500
rinn sn inn 500
xdut vdd vss inp inn outp outn vss vcm lavbiq
cldp outp vss 2p
cldn outn vss 2p

.control
set num_threads=1
ac dec 50 1k 1meg
wrdata filter.txt v(outp,outn)
.endc
.end
