Lavbiq biquad B offsets after a start-up from a supply ramp
* ----------------------------------------------------------------------
* model_startup.sp  One bias group started from a supply ramp
* ----------------------------------------------------------------------

.include header.spice
.include netlist.spice

* Drawn with the first Monte Carlo deck's seed and built as its first group,
* so its two biquads are that deck's first two samples.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vlo lo  0 dc 0

.subckt lavbiq_group vdd vss lo
xbias vdd vss nbias pbias pcas ncas vcm lavbiq_bias

ecma  cma 0 vcm 0 1
vpa   spa cma dc 0
vna   sna cma dc 0
xa    vdd vss spa sna outpa outna lo nbias pbias pcas ncas vcm lavbiq_biquad_b
clpa  outpa vss 2p
clna  outna vss 2p

ecmb  cmb 0 vcm 0 1
vpb   spb cmb dc 0
vnb   snb cmb dc 0
xb    vdd vss spb snb outpb outnb lo nbias pbias pcas ncas vcm lavbiq_biquad_b
clpb  outpb vss 2p
clnb  outnb vss 2p
.ends lavbiq_group

x0 vdd vss lo lavbiq_group

.save v(x0.outpa) v(x0.outna) v(x0.outpb) v(x0.outnb)

.control
set num_threads=1
option klu

* The filter settles within 26 us of the ramp at every corner, so the
* last 10 us of 80 us are settled.
tran 0.5u 80u uic
let outa = v(x0.outpa) - v(x0.outna)
let outb = v(x0.outpb) - v(x0.outnb)
meas tran started_0a avg outa from=70u to=80u
meas tran started_0b avg outb from=70u to=80u
.endc
.end
