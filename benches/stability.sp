Lavbiq common-mode loop stability in both ranges
* ----------------------------------------------------------------------
* stability.sp  Phase margin of the four CMFB loops, both ranges
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/lavbiq_bias.spice
.include ../cells/lavbiq_gm.spice
.include ../cells/lavbiq_cmfb.spice
.include ../cells/lavbiq_capbank.spice
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* High range
* ----------------------------------------------------------------------
ecmhi  cmhi 0 vcmhi 0 1
rinphi cmhi inphi 500
rinnhi cmhi innhi 500
* Trim bus at the reset code 64, the default mode
xhi    vdd vss inphi innhi outphi outnhi vss vcmhi vdd vdd vdd vdd vdd vdd vss nbiashi pbiashi pcashi ncashi lavbiq_probed
cldphi outphi vss 2p
cldnhi outnhi vss 2p

* ----------------------------------------------------------------------
* Low range
* ----------------------------------------------------------------------
ecmlo  cmlo 0 vcmlo 0 1
rinplo cmlo inplo 500
rinnlo cmlo innlo 500
xlo    vdd vss inplo innlo outplo outnlo vdd vcmlo vdd vdd vdd vdd vdd vdd vss nbiaslo pbiaslo pcaslo ncaslo lavbiq_probed
cldplo outplo vss 2p
cldnlo outnlo vss 2p

.control
set num_threads=1

* Middlebrook's double injection in each CMFB line: a voltage run gives
* Tv = -v(amp side) / v(load side), a current run gives Ti = -i(return) /
* i(forward), and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). Both
* ranges are probed in the same runs, since each has its own filter.

* ---- xa.cmfb1 ----
alterparam probe_v_a1 = 1
reset
ac dec 40 1k 100meg
let tv_hi = -v(xhi.xa.cmfb1_amp) / v(xhi.xa.cmfb1)
let tv_lo = -v(xlo.xa.cmfb1_amp) / v(xlo.xa.cmfb1)
alterparam probe_v_a1 = 0
alterparam probe_i_a1 = 1
reset
ac dec 40 1k 100meg
let iy_hi = v.xhi.xa.vprobe_a1#branch
let ti_hi = iy_hi / (1 - iy_hi)
let t_hi = (ac1.tv_hi * ti_hi - 1) / (ac1.tv_hi + ti_hi + 2)
let gain_hi = mag(t_hi)
let phase_hi = 180 + 180 / pi * cph(t_hi)
meas ac fc_a1_hi when gain_hi=1 fall=1
meas ac pm_a1_hi_deg find phase_hi at=fc_a1_hi
let iy_lo = v.xlo.xa.vprobe_a1#branch
let ti_lo = iy_lo / (1 - iy_lo)
let t_lo = (ac1.tv_lo * ti_lo - 1) / (ac1.tv_lo + ti_lo + 2)
let gain_lo = mag(t_lo)
let phase_lo = 180 + 180 / pi * cph(t_lo)
meas ac fc_a1_lo when gain_lo=1 fall=1
meas ac pm_a1_lo_deg find phase_lo at=fc_a1_lo
alterparam probe_i_a1 = 0

* ---- xa.cmfb2 ----
alterparam probe_v_a2 = 1
reset
ac dec 40 1k 100meg
let tv_hi = -v(xhi.xa.cmfb2_amp) / v(xhi.xa.cmfb2)
let tv_lo = -v(xlo.xa.cmfb2_amp) / v(xlo.xa.cmfb2)
alterparam probe_v_a2 = 0
alterparam probe_i_a2 = 1
reset
ac dec 40 1k 100meg
let iy_hi = v.xhi.xa.vprobe_a2#branch
let ti_hi = iy_hi / (1 - iy_hi)
let t_hi = (ac3.tv_hi * ti_hi - 1) / (ac3.tv_hi + ti_hi + 2)
let gain_hi = mag(t_hi)
let phase_hi = 180 + 180 / pi * cph(t_hi)
meas ac fc_a2_hi when gain_hi=1 fall=1
meas ac pm_a2_hi_deg find phase_hi at=fc_a2_hi
let iy_lo = v.xlo.xa.vprobe_a2#branch
let ti_lo = iy_lo / (1 - iy_lo)
let t_lo = (ac3.tv_lo * ti_lo - 1) / (ac3.tv_lo + ti_lo + 2)
let gain_lo = mag(t_lo)
let phase_lo = 180 + 180 / pi * cph(t_lo)
meas ac fc_a2_lo when gain_lo=1 fall=1
meas ac pm_a2_lo_deg find phase_lo at=fc_a2_lo
alterparam probe_i_a2 = 0

* ---- xb.cmfb1 ----
alterparam probe_v_b1 = 1
reset
ac dec 40 1k 100meg
let tv_hi = -v(xhi.xb.cmfb1_amp) / v(xhi.xb.cmfb1)
let tv_lo = -v(xlo.xb.cmfb1_amp) / v(xlo.xb.cmfb1)
alterparam probe_v_b1 = 0
alterparam probe_i_b1 = 1
reset
ac dec 40 1k 100meg
let iy_hi = v.xhi.xb.vprobe_b1#branch
let ti_hi = iy_hi / (1 - iy_hi)
let t_hi = (ac5.tv_hi * ti_hi - 1) / (ac5.tv_hi + ti_hi + 2)
let gain_hi = mag(t_hi)
let phase_hi = 180 + 180 / pi * cph(t_hi)
meas ac fc_b1_hi when gain_hi=1 fall=1
meas ac pm_b1_hi_deg find phase_hi at=fc_b1_hi
let iy_lo = v.xlo.xb.vprobe_b1#branch
let ti_lo = iy_lo / (1 - iy_lo)
let t_lo = (ac5.tv_lo * ti_lo - 1) / (ac5.tv_lo + ti_lo + 2)
let gain_lo = mag(t_lo)
let phase_lo = 180 + 180 / pi * cph(t_lo)
meas ac fc_b1_lo when gain_lo=1 fall=1
meas ac pm_b1_lo_deg find phase_lo at=fc_b1_lo
alterparam probe_i_b1 = 0

* ---- xb.cmfb2 ----
alterparam probe_v_b2 = 1
reset
ac dec 40 1k 100meg
let tv_hi = -v(xhi.xb.cmfb2_amp) / v(xhi.xb.cmfb2)
let tv_lo = -v(xlo.xb.cmfb2_amp) / v(xlo.xb.cmfb2)
alterparam probe_v_b2 = 0
alterparam probe_i_b2 = 1
reset
ac dec 40 1k 100meg
let iy_hi = v.xhi.xb.vprobe_b2#branch
let ti_hi = iy_hi / (1 - iy_hi)
let t_hi = (ac7.tv_hi * ti_hi - 1) / (ac7.tv_hi + ti_hi + 2)
let gain_hi = mag(t_hi)
let phase_hi = 180 + 180 / pi * cph(t_hi)
meas ac fc_b2_hi when gain_hi=1 fall=1
meas ac pm_b2_hi_deg find phase_hi at=fc_b2_hi
let iy_lo = v.xlo.xb.vprobe_b2#branch
let ti_lo = iy_lo / (1 - iy_lo)
let t_lo = (ac7.tv_lo * ti_lo - 1) / (ac7.tv_lo + ti_lo + 2)
let gain_lo = mag(t_lo)
let phase_lo = 180 + 180 / pi * cph(t_lo)
meas ac fc_b2_lo when gain_lo=1 fall=1
meas ac pm_b2_lo_deg find phase_lo at=fc_b2_lo
alterparam probe_i_b2 = 0

* ---- worst loop ----
let pm_deg = ac2.pm_a1_hi_deg
if ac2.pm_a1_lo_deg < pm_deg
  let pm_deg = ac2.pm_a1_lo_deg
end
if ac4.pm_a2_hi_deg < pm_deg
  let pm_deg = ac4.pm_a2_hi_deg
end
if ac4.pm_a2_lo_deg < pm_deg
  let pm_deg = ac4.pm_a2_lo_deg
end
if ac6.pm_b1_hi_deg < pm_deg
  let pm_deg = ac6.pm_b1_hi_deg
end
if ac6.pm_b1_lo_deg < pm_deg
  let pm_deg = ac6.pm_b1_lo_deg
end
if ac8.pm_b2_hi_deg < pm_deg
  let pm_deg = ac8.pm_b2_hi_deg
end
if ac8.pm_b2_lo_deg < pm_deg
  let pm_deg = ac8.pm_b2_lo_deg
end
print pm_deg
.endc
.end
