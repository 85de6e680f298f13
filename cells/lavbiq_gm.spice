* ----------------------------------------------------------------------
* lavbiq_gm.spice  Degenerated NMOS transconductor, folded cascode output
* ----------------------------------------------------------------------

.subckt lavbiq_gm vdd vss inp inn outp outn cmfb nbias pbias pcas ncas

* ---- input pair --------------------------------------------------------------
* Six of the bias core's 6 um fingers at its current density, so the MOS
* term of Gm is tied to the core's resistor.
xm_inp      foldn  inp    sp     vss  sg13_lv_nmos w=36u l=3u ng=6
xm_inn      foldp  inn    sn     vss  sg13_lv_nmos w=36u l=3u ng=6

* ---- degeneration --------------------------------------------------------------
* Eight equal segments, as drawn, so the schematic carries the same heads.
xr_deg1     sp     deg1   vss         rppd         w=1u  l=31u
xr_deg2     deg1   deg2   vss         rppd         w=1u  l=31u
xr_deg3     deg2   deg3   vss         rppd         w=1u  l=31u
xr_deg4     deg3   deg4   vss         rppd         w=1u  l=31u
xr_deg5     deg4   deg5   vss         rppd         w=1u  l=31u
xr_deg6     deg5   deg6   vss         rppd         w=1u  l=31u
xr_deg7     deg6   deg7   vss         rppd         w=1u  l=31u
xr_deg8     deg7   sn     vss         rppd         w=1u  l=31u

* Two antiparallel halves of about 37.5 fF across the resistor. Their lead
* cancels the lag of the pair and the folding node to within 0.1 deg at
* 1 MHz at every corner, because R C of the kit passives grows where the
* MOS poles slow.
xc_degp     sp     sn                 cap_cmim     w=4.95u l=4.95u
xc_degn     sn     sp                 cap_cmim     w=4.95u l=4.95u

* ---- split tails, 6 N units ----------------------------------------------------
xm_tailp    sp     nbias  vss    vss  sg13_lv_nmos w=60u l=15u ng=6
xm_tailn    sn     nbias  vss    vss  sg13_lv_nmos w=60u l=15u ng=6

* ---- folding sources, 10 P units a side -----------------------------------------
* Pair current plus branch current. One unit of each side is on cmfb, which
* keeps the gate load of the cmfb line, and so its pole, low.
xm_foldp    foldp  pbias  vdd    vdd  sg13_lv_pmos w=126u l=5u ng=9
xm_foldn    foldn  pbias  vdd    vdd  sg13_lv_pmos w=126u l=5u ng=9
xm_foldcp   foldp  cmfb   vdd    vdd  sg13_lv_pmos w=14u l=5u
xm_foldcn   foldn  cmfb   vdd    vdd  sg13_lv_pmos w=14u l=5u

* ---- cascodes ------------------------------------------------------------------
xm_pcasp    outp   pcas   foldp  vdd  sg13_lv_pmos w=20u l=1u ng=2
xm_pcasn    outn   pcas   foldn  vdd  sg13_lv_pmos w=20u l=1u ng=2
xm_ncasp    outp   ncas   xp     vss  sg13_lv_nmos w=30u l=3u ng=2
xm_ncasn    outn   ncas   xn     vss  sg13_lv_nmos w=30u l=3u ng=2

* ---- sinks, 4 N units ----------------------------------------------------------
xm_sinkp    xp     nbias  vss    vss  sg13_lv_nmos w=40u l=15u ng=4
xm_sinkn    xn     nbias  vss    vss  sg13_lv_nmos w=40u l=15u ng=4

.ends lavbiq_gm
