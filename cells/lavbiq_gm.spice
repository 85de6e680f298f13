* ----------------------------------------------------------------------
* lavbiq_gm.spice  Degenerated NMOS transconductor, folded cascode output
* ----------------------------------------------------------------------

.subckt lavbiq_gm vdd vss inp inn outp outn cmfb nbias pbias pcas ncas trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6

* ---- input pair --------------------------------------------------------------
* Six of the bias core's 6 um fingers at its current density, so the MOS
* term of Gm is tied to the core's resistor.
xm_inp      foldn  inp    sp     vss  sg13_lv_nmos w=36u l=3u ng=6
xm_inn      foldp  inn    sn     vss  sg13_lv_nmos w=36u l=3u ng=6

* ---- degeneration string ----------------------------------------------------
* A fixed part at each end and seven binary segments toward the midpoint,
* each segment halved about it. Every strip is one drawn rppd, so the
* schematic carries the drawn heads. A bit adds 400 ohm times its weight
* at tt: each half is longer by the 39 ohm of its closed switch, which
* sits in parallel with it.
* The fixed strips make code 64 equal to the former eight 31 um strips at
* tt, with the six closed segments counted (443 ohm). That remainder follows
* the switches, not rppd: 852 ohm at slow, 550 at slow_cold, 292 at fast
* and 625 at fast_hot, so the reset Gm is 0.36 % below the former cell's at
* slow and within 0.12 % elsewhere.
xr_fixp1    sp     fp1    vss         rppd         w=1u  l=24.47u
xr_fixp2    fp1    fp2    vss         rppd         w=1u  l=24.48u
xr_fixp3    fp2    tp7    vss         rppd         w=1u  l=24.48u
xr_seg6p1   tp7    s6p    vss         rppd         w=1u  l=24.715u
xr_seg6p2   s6p    tp6    vss         rppd         w=1u  l=24.715u
xr_seg5p    tp6    tp5    vss         rppd         w=1u  l=24.79u
xr_seg4p    tp5    tp4    vss         rppd         w=1u  l=12.335u
xr_seg3p    tp4    tp3    vss         rppd         w=1u  l=6.105u
xr_seg2p    tp3    tp2    vss         rppd         w=1u  l=2.985u
xr_seg1p    tp2    tp1    vss         rppd         w=1u  l=1.425u
xr_seg0p    tp1    mid    vss         rppd         w=1u  l=0.635u
xr_seg0n    mid    tn1    vss         rppd         w=1u  l=0.635u
xr_seg1n    tn1    tn2    vss         rppd         w=1u  l=1.425u
xr_seg2n    tn2    tn3    vss         rppd         w=1u  l=2.985u
xr_seg3n    tn3    tn4    vss         rppd         w=1u  l=6.105u
xr_seg4n    tn4    tn5    vss         rppd         w=1u  l=12.335u
xr_seg5n    tn5    tn6    vss         rppd         w=1u  l=24.79u
xr_seg6n2   tn6    s6n    vss         rppd         w=1u  l=24.715u
xr_seg6n1   s6n    tn7    vss         rppd         w=1u  l=24.715u
xr_fixn3    tn7    fn2    vss         rppd         w=1u  l=24.48u
xr_fixn2    fn2    fn1    vss         rppd         w=1u  l=24.48u
xr_fixn1    fn1    sn     vss         rppd         w=1u  l=24.47u

* ---- trim switches ---------------------------------------------------------------
* One switch a half segment, closed while its trimb line is high (code bit
* at 0), with its drain on the outer node on both sides. The two across
* segment 0 stay under a third of it at every corner (156 of 495 ohm at
* slow), and the width keeps the reset remainder small.
xm_sw6p     tp7    trimb6 tp6    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw5p     tp6    trimb5 tp5    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw4p     tp5    trimb4 tp4    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw3p     tp4    trimb3 tp3    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw2p     tp3    trimb2 tp2    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw1p     tp2    trimb1 tp1    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw0p     tp1    trimb0 mid    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw0n     tn1    trimb0 mid    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw1n     tn2    trimb1 tn1    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw2n     tn3    trimb2 tn2    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw3n     tn4    trimb3 tn3    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw4n     tn5    trimb4 tn4    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw5n     tn6    trimb5 tn5    vss  sg13_lv_nmos w=24u l=0.13u ng=2
xm_sw6n     tn7    trimb6 tn6    vss  sg13_lv_nmos w=24u l=0.13u ng=2

* ---- excess-phase cancellation -------------------------------------------------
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
