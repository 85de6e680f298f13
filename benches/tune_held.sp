Lavbiq tuned response with the found code held
* ----------------------------------------------------------------------
* tune_held.sp  Both ranges and the two-tone at the calibrated code
* ----------------------------------------------------------------------

* benches/tune.py writes header.spice and netlist.spice as for the
* calibration, so the same devices draw the same mismatch, and sets the
* word's levels and the analyses marked @...@.
.include header.spice
.include netlist.spice

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* Held word, master off
* ----------------------------------------------------------------------
* The found word is applied at the drivers' inputs, as the logic holds it
* once done has risen.
vtrim0 trim0 0 @trim0@
vtrim1 trim1 0 @trim1@
vtrim2 trim2 0 @trim2@
vtrim3 trim3 0 @trim3@
vtrim4 trim4 0 @trim4@
vtrim5 trim5 0 @trim5@
vtrim6 trim6 0 @trim6@
ven     en     0 0
vreset  reset  0 0
vchop   chop   0 0
vstrobe strobe 0 0

* ----------------------------------------------------------------------
* Driver
* ----------------------------------------------------------------------
* AC in both ranges, then the two tones of the twotone bench
.param tone=0.08
vlo   lo 0 dc 0
ecm   cm 0 vcm 0 1
vinp1 sp1 cm dc 0 ac 0.5 sin(0 {tone/2} 95k)
vinp2 sp  sp1 sin(0 {tone/2} 100k)
vinn1 sn1 cm dc 0 ac 0.5 180 sin(0 {-tone/2} 95k)
vinn2 sn  sn1 sin(0 {-tone/2} 100k)
rinp  sp inp 500
rinn  sn inn 500

xdut vdd vss inp inn outp outn lo vcm trim0 trim1 trim2 trim3 trim4 trim5 trim6
+    en reset chop strobe ready cmp lavbiq_tuned
cldp outp vss 2p
cldn outn vss 2p

.control
set num_threads=1

* ----------------------------------------------------------------------
* Both ranges on the one part
* ----------------------------------------------------------------------
ac dec 100 100 10meg
let hi = v(outp) - v(outn)
set plot_hi = $curplot
let supply = @vdd[dc]
alter vlo dc = $&supply
ac dec 100 100 10meg
let lo = v(outp) - v(outn)
wrdata ac_response.txt {$plot_hi}.hi lo

* ----------------------------------------------------------------------
* Two-tone, high range
* ----------------------------------------------------------------------
@twotone@
.endc
.end
