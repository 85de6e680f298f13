* ----------------------------------------------------------------------
* lavbiq_bias.spice  Constant-gm bias, start-up, vcm replica
* ----------------------------------------------------------------------

.subckt lavbiq_bias vdd vss nbias pbias vcm

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
* Both branches carry 5 uA at tt 27 C, so gm of xgm1 (and of every input pair
* device) is set by Rb. The partner is drawn as eight 15 um fingers because a
* single 120 um finger has a 37 mV lower threshold than the 15 um device.
* The partner drain is cascoded from vcm to about 0.30 V. Without it the
* partner output conductance made gm * Rb move 4 % from 1.08 V to 1.32 V.
xgm1     ng  ng  vss vss  sg13_lv_nmos w=15u  l=6u          $ input pair device, same current density
xgm2     d2  ng  rb  vss  sg13_lv_nmos w=120u l=6u ng=8     $ K = 8, margin against threshold offset
xgm2_c   pg  vcm d2  vss  sg13_lv_nmos w=15u  l=6u          $ input pair device as cascode
xrb      rb  vss vss      rppd         w=2u   l=144u        $ 19 kohm, tuned for 5.0 uA at tt 27 C
xmir1    ng  pg  vdd vdd  sg13_lv_pmos w=40u  l=6u ng=4     $ four load-unit fingers at 5 uA
xmir2    pg  pg  vdd vdd  sg13_lv_pmos w=40u  l=6u ng=4

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* The pull-up gate sits on vcm, which is 0 V while the core is off and rises
* with it, so the static pull-up current drops to a few nA once started.
xsu_up1  su1 vcm vdd vdd  sg13_lv_pmos w=0.3u l=50u         $ weak pull-up, under 50 nA at fast
xsu_up2  su2 vcm su1 vdd  sg13_lv_pmos w=0.3u l=50u
xsu_up3  su3 vcm su2 vdd  sg13_lv_pmos w=0.3u l=50u
xsu_up4  su  vcm su3 vdd  sg13_lv_pmos w=0.3u l=50u
xsu_dn   su  ng  vss vss  sg13_lv_nmos w=2u   l=1u          $ overpowers pull-up once ng is up
xsu_kick pg  su  vss vss  sg13_lv_nmos w=1u   l=1u          $ pulls mirror gate low while su is high
xcsu     su  vdd          cap_cmim     w=5u   l=5u          $ lifts su with a fast supply ramp

* ---------------------------------------------------------------------------
* nbias reference and vcm replica
* ---------------------------------------------------------------------------
* One 5 uA leg holds a diode tail unit, a resistor that lifts the replica
* tail drain to about 0.30 V, and a diode input pair device on top of it.
xref_p   vcm    pg    vdd    vdd  sg13_lv_pmos w=40u  l=6u ng=4  $ core copy, 5 uA
xref_pr  vcm    vcm   tdrain vss  sg13_lv_nmos w=15u  l=6u       $ input pair device, body at vss
xref_rs  tdrain nbias vss         rppd         w=1u   l=36u      $ 9 kohm, tuned for 0.30 V tail drain at tt
xref_t   nbias  nbias vss    vss  sg13_lv_nmos w=24u  l=12u      $ tail unit
xcvcm    vcm    vss               cap_cmim     w=26u  l=26u      $ 1 pF decoupling

* ---------------------------------------------------------------------------
* pbias reference
* ---------------------------------------------------------------------------
* The load stack is fed by a tail unit whose drain is cascoded to the same
* 0.30 V as the filter tails, so a load unit carries a quarter of a tail.
xpb_t    pbt    nbias vss    vss  sg13_lv_nmos w=24u  l=12u      $ tail unit
xpb_c    pbias  vcm   pbt    vss  sg13_lv_nmos w=15u  l=6u       $ input pair device as cascode
xpb_l    pbias  pbias vdd    vdd  sg13_lv_pmos w=40u  l=6u ng=4  $ four load units in parallel

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
cwire_nbias  nbias  vss  50f
cwire_pbias  pbias  vss  50f
cwire_vcm    vcm    vss  20f

.ends lavbiq_bias
