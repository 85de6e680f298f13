* ----------------------------------------------------------------------
* lavbiq_capbank.spice  Switched MIM bank for the low range
* ----------------------------------------------------------------------

* The bank value is two cap_cmim of wc x lc, placed antiparallel so that each
* side carries one bottom plate. lo = 1 connects the bank between p and n.
.subckt lavbiq_capbank vdd vss p n lo wc=50u lc=50u

* ---------------- sizes ----------------
* Switch width follows the MIM area so that Ron C stays constant. 1 um per
* 170 um2 was tuned for a loss angle of 0.27 deg at 100 kHz at slow_cold
* (vcm 0.65 V), 0.41 deg if vcm falls to 0.60 V.
.param wsw = {2*wc*lc/85u}
.param ngsw = {max(2, 2*floor(wsw/10u + 0.5))}

* ---------------- switch driver ----------------
xmdrvp  lob  lo   vdd  vdd  sg13_lv_pmos  w=2u   l=1u
xmdrvn  lob  lo   vss  vss  sg13_lv_nmos  w=1u   l=1u

* ---------------- series switches ----------------
* The wells are tied to p and n, not vdd. With the body at vdd the switch is
* nearly off at the bottom of the swing at slow_cold (240 kohm for 10 um).
xmswp   plate_p  lob  p  p  sg13_lv_pmos  w={wsw}  l=0.2u  ng={ngsw}
xmswn   plate_n  lob  n  n  sg13_lv_pmos  w={wsw}  l=0.2u  ng={ngsw}

* ---------------- bank capacitors ----------------
xcbankp plate_p  plate_n  cap_cmim  w={wc}  l={lc}
xcbankn plate_n  plate_p  cap_cmim  w={wc}  l={lc}

* ---------------- plate clamps ----------------
* Long and narrow, because their subthreshold current at 85 C is the larger
* part of the on-state leakage of p and n (250 pA at 0.5u/1u, 120 pA now).
xmclp   plate_p  lob  vss  vss  sg13_lv_nmos  w=0.3u  l=3u
xmcln   plate_n  lob  vss  vss  sg13_lv_nmos  w=0.3u  l=3u

.ends lavbiq_capbank
