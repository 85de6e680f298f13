Lavbiq whole filter, both ranges, for the model's cutoff and ratio errors
* ----------------------------------------------------------------------
* model_filter.sp  Transistor filter response at the corner
* ----------------------------------------------------------------------

* benches/model.py writes netlist.spice with the top from the netlist that
* signoff hands over when it holds one, and from the schematics otherwise.
.include header.spice
.include netlist.spice

vdd vdd 0 {vdd}
vss vss 0 0

* One part in both ranges, so that under mismatch the ratio compares the
* two ranges of the same devices
vlo   lo 0 dc 0
ecm   cm 0 vcm 0 1
vinp  sp cm dc 0 ac 0.5
vinn  sn cm dc 0 ac 0.5 180
rinp  sp inp 500
rinn  sn inn 500
* Trim bus at the reset code 64, the default mode
xdut  vdd vss inp inn outp outn lo vcm vdd vdd vdd vdd vdd vdd vss nbias pbias pcas ncas lavbiq
cldp  outp vss 2p
cldn  outn vss 2p

.control
set num_threads=1
option klu
* the 10 pA current test of model_mc.sp
option abstol=1e-11

* 200 points a decade, because the cutoff is interpolated linearly in dB
* and 50 points read it 0.1 % low
ac dec 200 1k 1meg
set plot_hi = $curplot
let hi = v(outp,outn)

let supply = @vdd[dc]
alter vlo dc = $&supply
ac dec 200 1k 1meg
let lo = v(outp,outn)

wrdata filter.txt {$plot_hi}.hi lo
.endc
.end
