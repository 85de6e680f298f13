Lavbiq biquad B offsets after a start-up from a supply ramp
* ----------------------------------------------------------------------
* model_startup.sp  One bias group started from a supply ramp
* ----------------------------------------------------------------------

.include header.spice
.include netlist.spice
.include model_group.spice

* Drawn with the first Monte Carlo deck's seed and built as its first group,
* so its two biquads are that deck's first two samples.
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vlo lo  0 dc 0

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
