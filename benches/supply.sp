Lavbiq supply current in both ranges
* ----------------------------------------------------------------------
* supply.sp  Settled supply current, high and low range
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/lavbiq_bias.spice
.include ../cells/lavbiq_gm.spice
.include ../cells/lavbiq_cmfb.spice
.include ../cells/lavbiq_capbank.spice
.include ../cells/lavbiq_biquad_a.spice
.include ../cells/lavbiq_biquad_b.spice
.include ../cells/lavbiq.spice
.include ../cells/lavbiq_tune_master.spice
.include ../cells/lavbiq_top.spice
.param vdd=1.2

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* ----------------------------------------------------------------------
* Default mode
* ----------------------------------------------------------------------
* rst_n low holds the logic's reset word, so the trim keeps the reset code
* and the master is off, with no clock running.
.model lavbiq_tune_logic d_cosim simulation="$ROOT/build/logic/lavbiq_tune_cosim.so"
vclock clk_ref 0 0
vreset rst_n   0 0
vtune  tune    0 0

* One part, the high range to 100 us and the low range after it, because
* the co-simulated logic can be placed only once in a deck
vlo  lo 0 pwl(0 0 100u 0 100.01u {vdd})
ecm  cm 0 vcm 0 1
rinp cm inp 500
rinn cm inn 500
xdut vdd vss inp inn outp outn lo vcm clk_ref rst_n tune done trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp outp vss 2p
cldn outn vss 2p

.control
set num_threads=1
tran 0.1u 200u uic
meas tran idd_hi avg i(vdd) from=80u to=100u
meas tran idd_lo avg i(vdd) from=180u to=200u
let idd_hi_ua = -idd_hi * 1e6
let idd_lo_ua = -idd_lo * 1e6
print idd_hi_ua idd_lo_ua

* trim gates against their rails over the run
let rail = 0 * v(outp)
foreach bit 0 1 2 3 4 5 6
  let gate = v(xdut.xtuned.trimb{$bit})
  let low = abs(gate)
  let high = abs(v(vdd) - gate)
  let off = (low + high - abs(low - high)) / 2
  let rail = (rail + off + abs(rail - off)) / 2
end
meas tran trim_rail max rail from=5u to=200u
let trim_rail_mv = trim_rail * 1e3
print trim_rail_mv
.endc
.end
