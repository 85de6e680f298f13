Lavbiq start-up on a fast and a slow supply ramp
* ----------------------------------------------------------------------
* startup.sp  Settling after 1 us and 1 ms supply ramps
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
.param ramp=1u
.param cmstep=0

* The DC value serves the operating point, the ramp the transients.
vdd  vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss  vss 0 0

ecm  cmbase 0 vcm 0 1
vcm_step cm cmbase pwl(0 0 60u 0 60.1u {cmstep})
rinp cm inp 500
rinn cm inn 500

* rst_n low holds the logic's reset word, so the trim keeps the reset code
* and the master is off, with no clock running.
.model lavbiq_tune_logic d_cosim simulation="$ROOT/build/logic/lavbiq_tune_cosim.so"
vclock clk_ref 0 0
vreset rst_n   0 0
vtune  tune    0 0

xdut vdd vss inp inn outp outn vss vcm clk_ref rst_n tune done trim0 trim1 trim2 trim3 trim4 trim5 trim6 lavbiq_top
cldp outp vss 2p
cldn outn vss 2p

* The extracted bias's devices are renumbered, so the core device, the
* kick device and the last pull-up are copied, each driven at the node
* voltages of its original, and their currents are read from the copies.
ecore_g  core_g  0  xdut.xtuned.xfilter.xbias_ng   0  1
xcore    core_g  core_g  vss  vss  sg13_lv_nmos w=12u l=3u ng=2
ekick_d  kick_d  0  xdut.xtuned.xfilter.xbias_pg   0  1
ekick_g  kick_g  0  xdut.xtuned.xfilter.xbias_su   0  1
xkick    kick_d  kick_g  vss  vss  sg13_lv_nmos w=1u l=1u
eup_d    up_d    0  xdut.xtuned.xfilter.xbias_su   0  1
eup_g    up_g    0  xdut.xtuned.xfilter.xbias_run  0  1
eup_s    up_s    0  xdut.xtuned.xfilter.xbias_su3  0  1
xup      up_d    up_g    up_s vdd  sg13_lv_pmos w=0.3u l=50u

.save v(outp) v(outn) v(vcm) i(vdd) v(xdut.xtuned.xfilter.xa_n1p) v(xdut.xtuned.xfilter.xa_n1n)
.save @n.xcore.nsg13_lv_nmos[ids] @n.xkick.nsg13_lv_nmos[ids] @n.xup.nsg13_lv_pmos[ids]

.control
set num_threads=1

* Operating point, kept to compare with the state the filter starts into
op
let op_core = @n.xcore.nsg13_lv_nmos[ids]
let op_vcm = v(vcm)
let op_cm = (v(outp) + v(outn)) / 2

* settle_us runs from the end of the ramp until the core current has risen
* through half its 2.4 uA and the output common mode is within 10 mV of vcm.
* A bias that stays off crosses neither, so its measures fail and no figure
* is printed.
foreach ramp 1u 1m
  alterparam ramp = $ramp
  reset
  if $ramp = 1u
    tran 0.05u 100u uic
  else
    tran 1u 1.1m uic
  end
  let ramp_end = $ramp
  let core = @n.xcore.nsg13_lv_nmos[ids]
  let leg = @n.xkick.nsg13_lv_nmos[ids] + abs(@n.xup.nsg13_lv_pmos[ids])
  let cm_error = abs((v(outp) + v(outn)) / 2 - v(vcm))
  meas tran core_up when core=1.2u rise=last
  meas tran cm_in when cm_error=10m fall=last
  let later = (core_up + cm_in + abs(core_up - cm_in)) / 2
  let settle_us = 1e6 * ((later - ramp_end) + abs(later - ramp_end)) / 2
  let core_ua = core[length(core) - 1] * 1e6
  let startup_leg_ua = leg[length(leg) - 1] * 1e6
  let leg_pct = 100 * startup_leg_ua / core_ua
  let cm_error_mv = cm_error[length(cm_error) - 1] * 1e3
  print settle_us core_ua startup_leg_ua leg_pct cm_error_mv
  if $ramp = 1u
    let last = length(core) - 1
    let op_core_error_pct = 100 * abs(core[last] - op1.op_core) / op1.op_core
    let op_vcm_error_mv = 1e3 * abs(v(vcm)[last] - op1.op_vcm)
    let op_cm_error_mv = 1e3 * abs((v(outp)[last] + v(outn)[last]) / 2 - op1.op_cm)
    print op_core_error_pct op_vcm_error_mv op_cm_error_mv
  end
end

* A 50 mV step of the input common mode, 60 us after a fast ramp, disturbs
* n1 of biquad A through the first cell and its CMFB loop pulls it back.
alterparam ramp = 1u
alterparam cmstep = 50m
reset
tran 0.05u 100u uic
let n1_error = (v(xdut.xtuned.xfilter.xa_n1p) + v(xdut.xtuned.xfilter.xa_n1n)) / 2 - v(vcm)
meas tran before avg n1_error from=50u to=60u
meas tran after avg n1_error from=95u to=100u
meas tran lowest min n1_error from=60u to=100u
meas tran highest max n1_error from=60u to=100u
let swing = (highest - before) + abs(highest - before)
let drop = (before - lowest) + abs(before - lowest)
let cm_step_peak_mv = 1e3 * (swing + drop + abs(swing - drop)) / 4
let cm_step_shift_mv = 1e3 * (after - before)
print cm_step_peak_mv cm_step_shift_mv
.endc
.end
