Lavbiq output offset after start-up
* ----------------------------------------------------------------------
* offset.sp  Differential output offset, inputs at vcm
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

* The supply ramps from zero, so the offset is that of a filter that started
* itself and not of an operating point that ngspice chose.
vdd  vdd 0 pwl(0 0 1u {vdd})
vss  vss 0 0

ecm  cm 0 vcm 0 1
rinp cm inp 500
rinn cm inn 500

* ----------------------------------------------------------------------
* Default mode
* ----------------------------------------------------------------------
* rst_n low holds the logic's reset word, so the trim keeps the reset code
* and the master is off, with no clock running.
.model lavbiq_tune_logic d_cosim simulation="$ROOT/build/logic/lavbiq_tune_cosim.so"
vclock clk_ref 0 0
vreset rst_n   0 0
vtune  tune    0 0

xdut vdd vss inp inn outp outn vss vcm clk_ref rst_n tune done trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp outp vss 2p
cldn outn vss 2p

.control
set num_threads=1
tran 0.1u 150u uic
let vout = v(outp) - v(outn)
meas tran vos avg vout from=130u to=150u
let vos_mv = vos * 1e3
print vos_mv

* trim gates against their rails over the run
let rail = 0 * v(outp)
foreach bit 0 1 2 3 4 5 6
  let gate = v(xdut.xtuned.trimb{$bit})
  let low = abs(gate)
  let high = abs(v(vdd) - gate)
  let off = (low + high - abs(low - high)) / 2
  let rail = (rail + off + abs(rail - off)) / 2
end
meas tran trim_rail max rail from=5u to=150u
let trim_rail_mv = trim_rail * 1e3
print trim_rail_mv
.endc
.end
