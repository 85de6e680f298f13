Lavbiq two-tone intermodulation, low range
* ----------------------------------------------------------------------
* twotone_lo.sp  IM3 at 47.5 and 50 kHz, low range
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

* ----------------------------------------------------------------------
* Driver, two tones of 80 mV peak differential each
* ----------------------------------------------------------------------
ecm   cm 0 vcm 0 1
vinp1 sp1 cm sin(0 40m 47.5k)
vinp2 sp  sp1 sin(0 40m 50k)
vinn1 sn1 cm sin(0 -40m 47.5k)
vinn2 sn  sn1 sin(0 -40m 50k)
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

xdut  vdd vss inp inn outp outn vdd vcm clk_ref rst_n tune done trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp  outp vss 2p
cldn  outn vss 2p

.control
set num_threads=1
* The filter settles within 80 us of the tones starting; the window then
* holds whole periods of the 2.5 kHz tone spacing.
tran 40n 480u 0 40n
let vout = v(outp)-v(outn)
wrdata twotone.txt vout

* trim gates against their rails over the run
let rail = 0 * v(outp)
foreach bit 0 1 2 3 4 5 6
  let gate = v(xdut.xtuned.trimb{$bit})
  let low = abs(gate)
  let high = abs(v(vdd) - gate)
  let off = (low + high - abs(low - high)) / 2
  let rail = (rail + off + abs(rail - off)) / 2
end
meas tran trim_rail max rail from=80u to=480u
let trim_rail_mv = trim_rail * 1e3
print trim_rail_mv
.endc
.end
