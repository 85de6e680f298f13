Lavbiq drawn filter, AC response in both ranges
* ----------------------------------------------------------------------
* filter_ac.sp  Cutoff of the drawn filter at the reset code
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
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* One part in both ranges, so that under mismatch the ratio compares the
* two ranges of the same devices
vlo   lo 0 dc 0
ecm   cm 0 vcm 0 1
vinp  sp cm dc 0 ac 0.5
vinn  sn cm dc 0 ac 0.5 180
rinp  sp inp 500
rinn  sn inn 500
* The trim bus is tied to the reset code (64), the code that the tuned top
* holds in the default mode.
xdut  vdd vss inp inn outp outn lo vcm vdd vdd vdd vdd vdd vdd vss
+     nbias pbias pcas ncas lavbiq
cldp  outp vss 2p
cldn  outn vss 2p

.control
set num_threads=1

* ----------------------------------------------------------------------
* High range
* ----------------------------------------------------------------------
ac dec 100 100 10meg
let hi = v(outp)-v(outn)
meas ac gain_dc_db find vdb(hi) at=100
let level_hi = gain_dc_db - 3
meas ac f3db_hi when vdb(hi)=$&level_hi fall=1
let f3db_hi_khz = f3db_hi / 1e3
print f3db_hi_khz
set plot_hi = $curplot

* ----------------------------------------------------------------------
* Low range
* ----------------------------------------------------------------------
let supply = @vdd[dc]
alter vlo dc = $&supply
ac dec 100 100 10meg
let lo = v(outp)-v(outn)
meas ac gain_dc_lo_db find vdb(lo) at=100
let level_lo = gain_dc_lo_db - 3
meas ac f3db_lo when vdb(lo)=$&level_lo fall=1
let f3db_lo_khz = f3db_lo / 1e3
let ratio = f3db_lo / {$plot_hi}.f3db_hi
print f3db_lo_khz ratio

wrdata ac_response.txt {$plot_hi}.hi lo
.endc
.end
