Lavbiq output noise, high range
* ----------------------------------------------------------------------
* noise.sp  Integrated output noise, 1 kHz to 200 kHz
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

vdd vdd 0 {vdd}
vss vss 0 0

ecm   cm 0 vcm 0 1
vinp  sp cm dc 0 ac 0.5
vinn  sn cm dc 0 ac 0.5 180
rinp  sp inp 500
rinn  sn inn 500

* ----------------------------------------------------------------------
* Default mode
* ----------------------------------------------------------------------
* rst_n low holds the logic's reset word, so the trim keeps the reset code
* and the master is off, with no clock running.
.model lavbiq_tune_logic d_cosim simulation="$ROOT/build/logic/lavbiq_tune_cosim.so"
vclock clk_ref 0 0
vreset rst_n   0 0
vtune  tune    0 0

xdut  vdd vss inp inn outp outn vss vcm clk_ref rst_n tune done trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp  outp vss 2p
cldn  outn vss 2p

.control
set num_threads=1
* KLU gives wrong noise, so the default solver stays

* trim gates against their rails at the operating point
op
let supply = @vdd[dc]
let rail = 0
foreach bit 0 1 2 3 4 5 6
  let gate = v(xdut.xtuned.trimb{$bit})
  let low = abs(gate)
  let high = abs(supply - gate)
  let off = (low + high - abs(low - high)) / 2
  let rail = (rail + off + abs(rail - off)) / 2
end
let trim_rail_mv = rail * 1e3
print trim_rail_mv
noise v(outp,outn) vinp dec 50 1k 200k
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
