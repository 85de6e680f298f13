Lavbiq capacitor bank short bench
* ----------------------------------------------------------------------
* capbank.sp  Bank alone, on and off, at 100 kHz
* ----------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../cells/lavbiq_capbank.spice

.param lostate=1
.param cmphase=180
.param vswing=0

* ---------------- supply and range pin ----------------
vsupply vdd 0 {vdd}
vlo     lo  0 {lostate*vdd}

* ---------------- common mode ----------------
* vcm comes from the bias cell, buffered so the drives do not load it.
.include ../../cells/lavbiq_bias.spice
xbias   vdd   0  nbias pbias pcas ncas vcm  lavbiq_bias
ecm     cm    0  vcm   0  1

* ---------------- largest bank, biquad A at n1 ----------------
vpl   pl  cm  dc {-vswing}  ac 0.5  0
vnl   nl  cm  dc {vswing}   ac 0.5  {cmphase}
xlarge  vdd 0 pl nl lo  lavbiq_capbank  wc=78.4u  lc=78.4u

* ---------------- smallest bank, biquad A at the output ----------------
vps   ps  cm  dc {-vswing}  ac 0.5  0
vns   ns  cm  dc {vswing}   ac 0.5  {cmphase}
xsmall  vdd 0 ps ns lo  lavbiq_capbank  wc=43.8u  lc=43.8u

* ---------------- bare MIM references ----------------
vrl   rl  0  dc 0  ac 1
xcrl1 rl  0  cap_cmim  w=78.4u  l=78.4u
xcrl2 0   rl cap_cmim  w=78.4u  l=78.4u
vrs   rs  0  dc 0  ac 1
xcrs1 rs  0  cap_cmim  w=43.8u  l=43.8u
xcrs2 0   rs cap_cmim  w=43.8u  l=43.8u

.control
set num_threads=1
let omega = 2*pi*100e3

* reference values
ac lin 1 100k 100k
let c = imag(-vrl#branch)/omega
set cref_large = "$&c"
let c = imag(-vrs#branch)/omega
set cref_small = "$&c"

* Pass 1 is on, 2 off, 3 on with p 95 mV below vcm and n 95 mV above.
* Each pass runs a 0.5 V common-mode drive first, whose admittance is
* taken out of the differential one.
foreach pass 1 2 3
  if $pass = 2
    alterparam lostate=0
  else
    alterparam lostate=1
  end
  if $pass = 3
    alterparam vswing=0.095
  else
    alterparam vswing=0
  end

  alterparam cmphase=0
  reset
  op
  let ipl = -vpl#branch*1e12
  let ipn = -vnl#branch*1e12
  let ips = -vps#branch*1e12
  let vcmdc = v(cm)
  set ileak_p_large = "$&ipl"
  set ileak_n_large = "$&ipn"
  set ileak_p_small = "$&ips"
  set vcm = "$&vcmdc"
  ac lin 1 100k 100k
  let yl = -vpl#branch
  let ys = -vps#branch
  let a = real(yl)
  set gcl = "$&a"
  let a = imag(yl)
  set bcl = "$&a"
  let a = real(ys)
  set gcs = "$&a"
  let a = imag(ys)
  set bcs = "$&a"

  alterparam cmphase=180
  reset
  ac lin 1 100k 100k
  let yfl_re = real(-vpl#branch) - $gcl
  let yfl_im = imag(-vpl#branch) - $bcl
  let yfs_re = real(-vps#branch) - $gcs
  let yfs_im = imag(-vps#branch) - $bcs
  let cdl = yfl_im/omega*1e12
  let cds = yfs_im/omega*1e12
  let phl = 180/pi*atan(yfl_re/yfl_im)
  let phs = 180/pi*atan(yfs_re/yfs_im)
  let cgl = 2*$bcl/omega*1e15
  let cgs = 2*$bcs/omega*1e15

  * echo drops the spaces around = in text holding gnd, so those names
  * go through a variable
  if $pass = 1
    let rl = $cref_large*1e12
    let rs = $cref_small*1e12
    let el = 100*(cdl/rl - 1)
    let es = 100*(cds/rs - 1)
    echo "vcm_v = $vcm"
    echo "cmim_pf_large = $&rl"
    echo "cmim_pf_small = $&rs"
    echo "cdiff_on_pf_large = $&cdl"
    echo "cdiff_on_pf_small = $&cds"
    echo "cdiff_err_pct_large = $&el"
    echo "cdiff_err_pct_small = $&es"
    echo "phase_on_deg_large = $&phl"
    echo "phase_on_deg_small = $&phs"
    set name = "cgnd_on_ff_large"
    echo "$name = $&cgl"
    set name = "cgnd_on_ff_small"
    echo "$name = $&cgs"
    echo "ileak_p_on_pa_large = $ileak_p_large"
    echo "ileak_n_on_pa_large = $ileak_n_large"
    echo "ileak_p_on_pa_small = $ileak_p_small"
    set con_large = "$&cdl"
    set con_small = "$&cds"
  end
  if $pass = 2
    let ol = 100*cdl/$con_large
    let os = 100*cds/$con_small
    echo "cdiff_off_pf_large = $&cdl"
    echo "cdiff_off_pf_small = $&cds"
    echo "off_ratio_pct_large = $&ol"
    echo "off_ratio_pct_small = $&os"
    set name = "cgnd_off_ff_large"
    echo "$name = $&cgl"
    set name = "cgnd_off_ff_small"
    echo "$name = $&cgs"
    echo "ileak_p_off_pa_large = $ileak_p_large"
    echo "ileak_n_off_pa_large = $ileak_n_large"
    echo "ileak_p_off_pa_small = $ileak_p_small"
  end
  if $pass = 3
    echo "phase_swing_deg_large = $&phl"
    echo "phase_swing_deg_small = $&phs"
  end
end
.endc

.end
