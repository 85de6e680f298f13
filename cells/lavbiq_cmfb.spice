* ----------------------------------------------------------------------
* lavbiq_cmfb.spice  Resistive-sensing common-mode feedback amplifier
* ----------------------------------------------------------------------

.subckt lavbiq_cmfb vdd vss outp outn vcm cmfb nbias

* ---- common-mode sensing -----------------------------------------------------
* 2.0 Mohm a side at tt, a differential loss of 2.1 % of Gm, so that the
* two cells and the sensing together stay under 5 % at each node.
xr_sensep   outp   sense  vss     rppd     w=0.5u l=3900u
xr_sensen   outn   sense  vss     rppd     w=0.5u l=3900u
* 0.43 pF across each resistor swamps the end capacitance of the resistors and
* the amplifier gate at the sense node, so the divider stays flat.
xc_ffp      outp   sense          cap_cmim w=17u  l=17u
xc_ffn      outn   sense          cap_cmim w=17u  l=17u

* ---- error amplifier pair ----------------------------------------------------
* The source resistors (11.6 kohm) set the loop crossover below the cmfb node
* pole at the light nodes. Tuned for 60 deg phase margin at fast.
xm_sense    bal    sense  srcs   vss sg13_lv_nmos w=5u  l=6u
xm_ref      cmfb   vcm    srcr   vss sg13_lv_nmos w=5u  l=6u
xr_degs     srcs   tail   vss        rppd         w=1u  l=45u
xr_degr     srcr   tail   vss        rppd         w=1u  l=45u

* ---- tail --------------------------------------------------------------------
xm_tail     tail   nbias  vss    vss sg13_lv_nmos w=24u l=12u

* ---- loads -------------------------------------------------------------------
* Two diode-connected load units take half the tail, so the cmfb node sits where
* a load unit carries 1.25 uA.
xm_diode1   cmfb   cmfb   vdd    vdd sg13_lv_pmos w=10u l=6u
xm_diode2   cmfb   cmfb   vdd    vdd sg13_lv_pmos w=10u l=6u
xm_balance1 bal    bal    vdd    vdd sg13_lv_pmos w=10u l=6u
xm_balance2 bal    bal    vdd    vdd sg13_lv_pmos w=10u l=6u

* ---- wire loads --------------------------------------------------------------
cwire_sense sense  vss    5f
cwire_cmfb  cmfb   vss    20f

.ends lavbiq_cmfb
