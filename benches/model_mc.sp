Lavbiq biquad B Monte Carlo, one bias group of two biquads, both ranges
* ----------------------------------------------------------------------
* model_mc.sp  Biquad B samples for the yield model, both ranges
* ----------------------------------------------------------------------

* benches/model.py writes header.spice (mismatch sections, the deck's own
* seed), netlist.spice (the cells, biquad B as signoff hands it) and
* nodeset.spice (the nominal operating point of the group, the range
* banks' switch drive left out). lo is altered between the ranges, which
* keeps the run's mismatch, so both ranges belong to the same two parts.
.include header.spice
.include netlist.spice
.include model_group.spice
.include nodeset.spice

vdd vdd 0 {vdd}
vss vss 0 0
vlo lo  0 dc 0

x0 vdd vss lo lavbiq_group

.save v(x0.outpa) v(x0.outna) v(x0.outpb) v(x0.outnb)

.control
set num_threads=1
option klu
* the AC operating point is kept as a plot, so no separate op is needed
option keepopinfo
* At fast_hot the last Newton steps left B's nodes moving by about 2 uV,
* inside the voltage test, while the 70 kohm rppd segments' currents still
* moved by more than the 1 pA current test, and 12 of 100 decks fell back
* to gmin stepping or the transient. 10 pA fits the voltages reached and
* moved no offset by 1 nV.
option abstol=1e-11

* ----------------------------------------------------------------------
* High range and offsets
* ----------------------------------------------------------------------
* 20 points a decade up to where every corner has fallen 10 dB, the band
* of the section fit
ac dec 20 10k 1meg
set plot_ac = $curplot
setplot op1
let vos_a = v(x0.outpa) - v(x0.outna)
let vos_b = v(x0.outpb) - v(x0.outnb)
print vos_a vos_b
setplot $plot_ac
wrdata ac_hi.txt v(x0.outpa,x0.outna) v(x0.outpb,x0.outnb)

* ----------------------------------------------------------------------
* Low range
* ----------------------------------------------------------------------
let supply = @vdd[dc]
alter vlo dc = $&supply
ac dec 20 5k 500k
wrdata ac_lo.txt v(x0.outpa,x0.outna) v(x0.outpb,x0.outnb)
.endc
.end
