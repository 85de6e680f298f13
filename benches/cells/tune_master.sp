Lavbiq tuning master short bench
* ----------------------------------------------------------------------
* tune_master.sp  Replica integration, decisions and hold loop
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.2
.include ../../cells/lavbiq_bias.spice
.include ../../cells/lavbiq_gm.spice
.include ../../cells/lavbiq_cmfb.spice
.include $ROOT/cells/lavbiq_tune_master.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
* The master has its own supply source, so that its current is read alone.
vdd      vdd    0  {vdd}
vddm     vddm   0  {vdd}
xbias    vdd 0 nbias pbias pcas ncas vcm  lavbiq_bias

* ---- gate loads of the filter on the bias lines ----
vnd      nd     0  0.3
xtails   nd nbias 0   0    sg13_lv_nmos w=60u l=15u ng=6 m=16
xsinks   nd nbias 0   0    sg13_lv_nmos w=40u l=15u ng=4 m=16
xctails  nd nbias 0   0    sg13_lv_nmos w=20u l=15u ng=2 m=8
vpd      pd     0  0.9
vaux     aux    0  {vdd}
xfolds   pd pbias aux aux  sg13_lv_pmos w=126u l=5u ng=9 m=16
xpcas    nd pcas  pd  aux  sg13_lv_pmos w=20u  l=1u ng=2 m=16
xncas    pd ncas  nd  0    sg13_lv_nmos w=30u  l=3u ng=2 m=16

* ---------------------------------------------------------------------------
* Controls, as the logic drives them
* ---------------------------------------------------------------------------
* en rises at 1 us and the first step starts 160 periods later. A step is
* 21 periods of 250 ns: reset for 4, chop low for 8, chop high for 8,
* strobe for 1. After the last step every control falls, as at done.
ven      ena    0  pulse(0 {vdd} 1u 2n 2n 118.75u 1)
vsteps   steps  0  pwl(0 1 119.75u 1 119.752u 0)
vreset   resetp 0  pulse(0 {vdd} 41u 2n 2n 998n 5.25u)
vchop    chopp  0  pulse(0 {vdd} 44u 2n 2n 1998n 5.25u)
vstrobe  strobep 0 pulse(0 {vdd} 46u 2n 2n 248n 5.25u)
breset   reseta  0 v = v(resetp) * v(steps)
bchop    chopa   0 v = v(chopp) * v(steps)
bstrobe  strobea 0 v = v(strobep) * v(steps)
xben     en     ena     vddm 0  sg13g2_buf_1
xbrst    reset  reseta  vddm 0  sg13g2_buf_1
xbchop   chop   chopa   vddm 0  sg13g2_buf_1
xbstb    strobe strobea vddm 0  sg13g2_buf_1

* ---- one code a step ----
* Each trimb line is high while its code bit is 0, as the kit inverters of
* the tuned top drive it.
* The first step is the one nearest its threshold, as at tt in the
* tuned filter, where the first step decides the MSB at code 64.
vcode    code   0  pwl(0 64 46.25u 64 46.252u 127 51.5u 127 51.502u 96 56.75u 96
+                  56.752u 80 62u 80 62.002u 72 67.25u 72 67.252u 68 72.5u 68 72.502u 66
+                  77.75u 66 77.752u 65 83u 65 83.002u 63 88.25u 63 88.252u 62 93.5u 62
+                  93.502u 61 98.75u 61 98.752u 60 104u 60 104.002u 48 109.25u 48
+                  109.252u 32 114.5u 32 114.502u 0)
bword0   word0  0  v = {vdd} * (1 - (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2)))
bword1   word1  0  v = {vdd} * (1 - (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4)))
bword2   word2  0  v = {vdd} * (1 - (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8)))
bword3   word3  0  v = {vdd} * (1 - (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16)))
bword4   word4  0  v = {vdd} * (1 - (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32)))
bword5   word5  0  v = {vdd} * (1 - (floor(floor(v(code) + 0.5) / 32) - 2 * floor(floor(v(code) + 0.5) / 64)))
bword6   word6  0  v = {vdd} * (1 - floor(floor(v(code) + 0.5) / 64))
xbt0     trimb0 word0   vddm 0  sg13g2_buf_1
xbt1     trimb1 word1   vddm 0  sg13g2_buf_1
xbt2     trimb2 word2   vddm 0  sg13g2_buf_1
xbt3     trimb3 word3   vddm 0  sg13g2_buf_1
xbt4     trimb4 word4   vddm 0  sg13g2_buf_1
xbt5     trimb5 word5   vddm 0  sg13g2_buf_1
xbt6     trimb6 word6   vddm 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Master
* ---------------------------------------------------------------------------
xm       vddm 0 nbias pbias pcas ncas vcm trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6
+        en reset chop strobe ready cmp lavbiq_tune_master

* Common-mode current step into the replica's outputs, used by the hold
* loop run only
istepp   0 xm.routp pulse(0 0 1 1n 1n 1 2)
istepn   0 xm.routn pulse(0 0 1 1n 1n 1 2)

.save v(xm.platep) v(xm.platen) v(xm.thp) v(xm.thn) v(xm.mid) v(xm.inrefp) v(xm.inrefn) v(xm.routp) v(xm.routn)
.save v(xm.cmfbr) v(cmp) v(ready) v(code) v(en) v(reset) v(strobe) i(vddm)

.control
set num_threads=1

* ---- power-down at the operating point ----
op
let idd_off_op_na = -i(vddm) * 1e9
print idd_off_op_na

* ---------------------------------------------------------------------------
* Fifteen steps at known codes
* ---------------------------------------------------------------------------
* A 10 ns step cap stopped the run on a time step too small at a latch
* decision, so the cap is 5 ns.
tran 5n 126u 0 5n
let vint = v(xm.platep) - v(xm.platen)
let vth = v(xm.thp) - v(xm.thn)
let vin = v(xm.inrefp) - v(xm.inrefn)
let plate_cm = (v(xm.platep) + v(xm.platen)) / 2 - v(xm.mid)
let output_cm = (v(xm.routp) + v(xm.routn)) / 2 - v(xm.mid)
let idd = -i(vddm)
let half = @vdd[dc] / 2

meas tran ready_at when v(ready)=$&half rise=1
let ready_us = (ready_at - 1u) * 1e6
meas tran idd_off_start avg idd from=0.2u to=0.9u
meas tran idd_on avg idd from=72.5u to=77.75u
meas tran idd_off_end avg idd from=124u to=126u
let idd_off_start_na = idd_off_start * 1e9
let idd_on_ua = idd_on * 1e6
let idd_off_end_na = idd_off_end * 1e9
print ready_us idd_off_start_na idd_on_ua idd_off_end_na

* Each window ends 5 us into its step, when strobe rises. The plates hold
* from then on, and still gain 0.4 mV (0.27 %) over the last 10 ns of the
* window, so they are read 100 ns later. The decision is read at the clock
* edge that ends the step, as the logic samples it.
compose codes values 64 127 96 80 72 68 66 65 63 62 61 60 48 32 0
let steps = length(codes)
let held = vector(15)
let above = vector(15)
let decided = vector(15)
let cm_worst = 0
let reset_cm_worst = 0
let wrong = 0
let flip = 128
let n = 0
while n < steps
  let t_window = 41e-6 + n * 5.25e-6 + 4.99e-6
  let t_held = 41e-6 + n * 5.25e-6 + 5.1e-6
  let t_reset = 41e-6 + n * 5.25e-6 + 0.99e-6
  let t_decision = 41e-6 + n * 5.25e-6 + 5.245e-6
  meas tran vint_end find vint at=$&t_held
  meas tran vth_end find vth at=$&t_window
  meas tran cm_end find plate_cm at=$&t_window
  meas tran cm_reset find output_cm at=$&t_reset
  meas tran cmp_end find v(cmp) at=$&t_decision
  let held[n] = vint_end
  let above[n] = vint_end - vth_end
  let decided[n] = cmp_end gt half
  if abs(cm_end) gt cm_worst
    let cm_worst = abs(cm_end)
  end
  if abs(cm_reset) gt reset_cm_worst
    let reset_cm_worst = abs(cm_reset)
  end
  if (above[n] gt 0) ne decided[n]
    let wrong = wrong + 1
  end
  if decided[n] eq 0
    if codes[n] lt flip
      let flip = codes[n]
    end
  end
  let code_now = codes[n]
  let vint_mv = vint_end * 1e3
  let above_mv = above[n] * 1e3
  let cmp_now = decided[n]
  echo "step $&n code $&code_now vint $&vint_mv mV over threshold $&above_mv mV cmp $&cmp_now"
  let n = n + 1
end

let vth_mv = vth_end * 1e3
meas tran vin_end find vin at=$&t_window
let vin_mv = vin_end * 1e3
let vint_code64_mv = held[0] * 1e3
let vint_code0_ratio = held[14] / held[0]
let vint_code127_ratio = held[1] / held[0]
let decisions_wrong = wrong
let flip_code = flip
let window_cm_mv = cm_worst * 1e3
let reset_cm_mv = reset_cm_worst * 1e3
print vth_mv vin_mv vint_code64_mv vint_code0_ratio vint_code127_ratio decisions_wrong flip_code
print window_cm_mv reset_cm_mv

* ---------------------------------------------------------------------------
* Hold loop in reset
* ---------------------------------------------------------------------------
* Master on and in reset from the operating point, then 20 nA more into
* each output at 1 us. A loop short of phase margin rings, and so dips
* below its final level after the first peak.
alter @ven[pulse] = [ 1.2 1.2 0 2e-9 2e-9 1 2 ]
alter @vreset[pulse] = [ 1.2 1.2 0 2e-9 2e-9 1 2 ]
alter @vstrobe[pulse] = [ 0 0 0 2e-9 2e-9 1 2 ]
alter @vchop[pulse] = [ 0 0 0 2e-9 2e-9 1 2 ]
alter @istepp[pulse] = [ 0 20e-9 1e-6 1e-9 1e-9 1 2 ]
alter @istepn[pulse] = [ 0 20e-9 1e-6 1e-9 1e-9 1 2 ]
tran 1n 4u 0 2n
let step_cm = (v(xm.routp) + v(xm.routn)) / 2 - v(xm.mid)
meas tran cm_before find step_cm at=0.99u
meas tran cm_peak max step_cm from=1u to=4u
let near_peak = cm_before + 0.99 * (cm_peak - cm_before)
meas tran cm_peak_at when step_cm=$&near_peak rise=1
meas tran cm_final find step_cm at=3.99u
meas tran cm_dip min step_cm from=$&cm_peak_at to=4u
let cm_step_mv = (cm_final - cm_before) * 1e3
let cm_peak_ratio = (cm_peak - cm_before) / (cm_final - cm_before)
let cm_undershoot_pct = 100 * (cm_final - cm_dip) / (cm_final - cm_before)
let cm_peak_ns = (cm_peak_at - 1u) * 1e9
let settle_band = cm_final + 0.05 * (cm_final - cm_before)
meas tran cm_settle when step_cm=$&settle_band cross=last
let cm_settle_ns = (cm_settle - 1u) * 1e9
print cm_step_mv cm_peak_ratio cm_peak_ns cm_undershoot_pct cm_settle_ns
.endc

.end
