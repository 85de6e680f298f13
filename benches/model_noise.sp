Lavbiq biquad B output noise
* ----------------------------------------------------------------------
* model_noise.sp  Noise density of one nominal biquad B
* ----------------------------------------------------------------------

.include header.spice
.include netlist.spice

vdd vdd 0 {vdd}
vss vss 0 0

xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias
ecm   cm 0 vcm 0 1
vin   inp cm dc 0 ac 1
rcm   inn cm 0.001
* Trim bus at the reset code 64, the default mode
xb    vdd vss inp inn outp outn vss nbias pbias pcas ncas vcm vdd vdd vdd vdd vdd vdd vss lavbiq_biquad_b
clp   outp vss 2p
cln   outn vss 2p

.control
set num_threads=1
* KLU gives wrong noise, so the default solver stays
* the 10 pA current test of model_mc.sp
option abstol=1e-11
noise v(outp,outn) vin dec 20 1k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
