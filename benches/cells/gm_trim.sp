Lavbiq transconductor trim range
* ----------------------------------------------------------------------
* gm_trim.sp  Transconductor Gm against the trim code
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.param vdd=1.2
.include ../../cells/lavbiq_bias.spice
.include ../../cells/lavbiq_gm.spice

* ---- supply and bias ------------------------------------------------------------
vdd         vdd     0       {vdd}
xbias       vdd 0 nbias pbias pcas ncas vcm lavbiq_bias
* Buffered, so that the held outputs below do not load vcm.
evcm        vcmb    0       vcm     0   1

* ---- trim bus, reset code 64 ----------------------------------------------------
vtrim0      trimb0  0       {vdd}
vtrim1      trimb1  0       {vdd}
vtrim2      trimb2  0       {vdd}
vtrim3      trimb3  0       {vdd}
vtrim4      trimb4  0       {vdd}
vtrim5      trimb5  0       {vdd}
vtrim6      trimb6  0       0

* ---- Gm, outputs held -----------------------------------------------------------
vac         vac     0       dc 0 ac 1
eacp        acp     vcmb    vac     0   0.5
eacn        acn     vcmb    vac     0   -0.5
xheld       vdd 0 acp acn hp hn pbias nbias pbias pcas ncas trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 lavbiq_gm
vheldp      hp      vcmb    dc 0 ac 0
vheldn      hn      vcmb    dc 0 ac 0

.control
set num_threads=1
let supply = @vdd[dc]
set high = "$&supply"

* ---- every code ----
* Bit i of the code is 1 while trimb<i> is low. The Gm of each code is
* kept in the const plot, because every ac makes a plot of its own.
setplot const
let gm = vector(128)
let code = 0
while code < 128
  let i = 0
  while i < 7
    let bit = floor(code / 2^i) - 2 * floor(code / 2^(i + 1))
    let level = $high * (1 - bit)
    alter vtrim$&i dc = $&level
    let i = i + 1
  end
  ac lin 1 1k 1k
  let held = real(i(vheldp) - i(vheldn)) / 2
  set run = $curplot
  setplot const
  let gm[code] = {$run}.held
  let code = code + 1
end

* ---- monotonicity ----
let steps_down = 0
let step_min = 1
let step_max = 0
let code = 1
while code < 128
  let step = 1 - gm[code] / gm[code - 1]
  if step <= 0
    let steps_down = steps_down + 1
  end
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let gm_code_us = 1e6 * gm[code]
  echo "code $&code gm $&gm_code_us uS"
  let code = code + 1
end

let gm_reset_us      = 1e6 * gm[64]
let gm_code0_ratio   = gm[0] / gm[64]
let gm_code127_ratio = gm[127] / gm[64]
let step_min_pct     = 100 * step_min
let step_max_pct     = 100 * step_max
echo "gm_reset_us      = $&gm_reset_us"
echo "gm_code0_ratio   = $&gm_code0_ratio"
echo "gm_code127_ratio = $&gm_code127_ratio"
echo "steps_down       = $&steps_down"
echo "step_min_pct     = $&step_min_pct"
echo "step_max_pct     = $&step_max_pct"

* ---- on-resistance of segment 0 ----
let i = 0
while i < 7
  alter vtrim$&i dc = $high
  let i = i + 1
end
op
let ron_lsb = 1 / @n.xheld.xm_sw0p.nsg13_lv_nmos[gds] + 1 / @n.xheld.xm_sw0n.nsg13_lv_nmos[gds]
let ron_lsb_ohm     = ron_lsb
let segment_lsb_ohm = @n.xheld.xr_seg0p.nr1[r_dc] + @n.xheld.xr_seg0n.nr1[r_dc]
let ron_lsb_share   = ron_lsb_ohm / segment_lsb_ohm
echo "ron_lsb_ohm      = $&ron_lsb_ohm"
echo "segment_lsb_ohm  = $&segment_lsb_ohm"
echo "ron_lsb_share    = $&ron_lsb_share"
.endc

.end
