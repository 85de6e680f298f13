Lavbiq whole filter, both ranges, for the model's cutoff error
* ----------------------------------------------------------------------
* model_filter.sp  Transistor filter response at the corner
* ----------------------------------------------------------------------

.include header.spice
.include netlist.spice

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* High range
* ----------------------------------------------------------------------
ecmhi  cmhi 0 vcmhi 0 1
vinphi sphi cmhi dc 0 ac 0.5
vinnhi snhi cmhi dc 0 ac 0.5 180
rinphi sphi inphi 500
rinnhi snhi innhi 500
xhi    vdd vss inphi innhi outphi outnhi vss vcmhi lavbiq
cldphi outphi vss 2p
cldnhi outnhi vss 2p

* ----------------------------------------------------------------------
* Low range
* ----------------------------------------------------------------------
ecmlo  cmlo 0 vcmlo 0 1
vinplo splo cmlo dc 0 ac 0.5
vinnlo snlo cmlo dc 0 ac 0.5 180
rinplo splo inplo 500
rinnlo snlo innlo 500
xlo    vdd vss inplo innlo outplo outnlo vdd vcmlo lavbiq
cldplo outplo vss 2p
cldnlo outnlo vss 2p

.control
set num_threads=1
ac dec 50 1k 1meg
wrdata filter.txt v(outphi,outnhi) v(outplo,outnlo)
.endc
.end
