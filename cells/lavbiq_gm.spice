* ----------------------------------------------------------------------
* lavbiq_gm.spice  Degenerated NMOS transconductor, split loads
* ----------------------------------------------------------------------

.subckt lavbiq_gm vdd vss inp inn outp outn cmfb nbias pbias

* ---- input pair ----------------------------------------------------------------
* Same W and L as the bias core's gm device, so the MOS term tracks the core.
xm_inp      outn   inp    sp     vss  sg13_lv_nmos w=15u l=6u
xm_inn      outp   inn    sn     vss  sg13_lv_nmos w=15u l=6u

* ---- output conductance cancellation -----------------------------------------
* A sliver beside each pair device is gated by the opposite output, and its
* negative conductance takes back about half of the pair's output conductance
* (some 3 % of Gm from drain-induced threshold shift). Full cancellation needs
* twice the width, but the sliver then sets the filter's IM3 (-38.6 dBc at
* tt), because its gate carries the whole output swing. 0.5u is the balance
* between passband gain and IM3.
xm_crossp   outp   outn   sn     vss  sg13_lv_nmos w=0.5u l=7u
xm_crossn   outn   outp   sp     vss  sg13_lv_nmos w=0.5u l=7u

* ---- degeneration --------------------------------------------------------------
* 49.4 kohm, tuned for a differential Gm of 12.1 uS at tt.
xr_deg      sp     sn     vss         rppd         w=1u  l=192u

* ---- split tails ---------------------------------------------------------------
xm_tailp    sp     nbias  vss    vss  sg13_lv_nmos w=24u l=12u
xm_tailn    sn     nbias  vss    vss  sg13_lv_nmos w=24u l=12u

* ---- loads, fixed part ---------------------------------------------------------
xm_loadp1   outp   pbias  vdd    vdd  sg13_lv_pmos w=10u l=6u
xm_loadp2   outp   pbias  vdd    vdd  sg13_lv_pmos w=10u l=6u
xm_loadp3   outp   pbias  vdd    vdd  sg13_lv_pmos w=10u l=6u
xm_loadn1   outn   pbias  vdd    vdd  sg13_lv_pmos w=10u l=6u
xm_loadn2   outn   pbias  vdd    vdd  sg13_lv_pmos w=10u l=6u
xm_loadn3   outn   pbias  vdd    vdd  sg13_lv_pmos w=10u l=6u

* ---- loads, common-mode controlled part ----------------------------------------
xm_loadp4   outp   cmfb   vdd    vdd  sg13_lv_pmos w=10u l=6u
xm_loadn4   outn   cmfb   vdd    vdd  sg13_lv_pmos w=10u l=6u

* ---- wire loads ----------------------------------------------------------------
cwire_outp  outp   vss    20f
cwire_outn  outn   vss    20f
cwire_sp    sp     vss    10f
cwire_sn    sn     vss    10f

.ends lavbiq_gm
