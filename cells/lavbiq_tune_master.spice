* ----------------------------------------------------------------------
* lavbiq_tune_master.spice  Replica integrator and comparator for tuning
* ----------------------------------------------------------------------

.subckt lavbiq_tune_master vdd vss nbias pbias pcas ncas vcm trimb0 trimb1 trimb2
+ trimb3 trimb4 trimb5 trimb6 en reset chop strobe ready cmp

* ======================================================================
* Control
* ======================================================================

* ---- input buffers -------------------------------------------------------------
xen_b      en_b     en       vdd vss  sg13g2_inv_1
xen_i      en_i     en_b     vdd vss  sg13g2_inv_1
xrst_b     rst_b    reset    vdd vss  sg13g2_inv_1
xrst_i     rst_i    rst_b    vdd vss  sg13g2_inv_2
xstb_b     stb_b    strobe   vdd vss  sg13g2_inv_1
xstb_i     stb_i    stb_b    vdd vss  sg13g2_inv_1
xchop_b    chop_b   chop     vdd vss  sg13g2_inv_1

* ---- integration window --------------------------------------------------------
* The logic holds reset low through its start-up wait, so a window opens
* only once a reset has armed it. Without the latch the replica integrated
* for the whole wait, ran into its rails, and the first step (the MSB) began
* with the output common mode 50 mV off.
xarm       armed    stb_i    en_b    armb  vdd vss  sg13g2_nor3_1
xarm_b     armb     rst_i    armed   vdd vss  sg13g2_nor2_1
xwin       win      rst_i    stb_i   armb  vdd vss  sg13g2_nor3_1
xshort     short    win      en_b  vdd vss  sg13g2_nor2_1
xshort_b   short_b  short    vdd vss  sg13g2_inv_1

* ---- resets that also hold the idle and powered-down nodes ---------------------
* The comparator's stages stay in reset until a step arms the master. Left
* free through the start-up wait, they took more than the first reset to
* store their offsets, and the first decision (the MSB at code 64) was
* wrong with the plates 0.26 mV above V_th. With en low the plates stay on
* mid and the stage inputs on rest, both of which fall to vss, and cmfbr is
* pulled to vdd. Left floating, these nodes stopped the tuned filter's
* operating point at -40 C (gmin and source stepping failed).
xprst      prst     win      stb_i   vdd vss  sg13g2_nor2_1
xidle      idle_b   armb     stb_b   vdd vss  sg13g2_nand2_1
xgrst      grst     rst_b    idle_b  vdd vss  sg13g2_nand2_1

* ---- chopping phases, break before make ----------------------------------------
xph1       ph1      chop     ph2d    en_b  vdd vss  sg13g2_nor3_1
xph2       ph2      chop_b   ph1d    en_b  vdd vss  sg13g2_nor3_1
xph1x      ph1x     ph1      vdd vss  sg13g2_inv_1
xph1d      ph1d     ph1x     vdd vss  sg13g2_inv_1
xph2x      ph2x     ph2      vdd vss  sg13g2_inv_1
xph2d      ph2d     ph2x     vdd vss  sg13g2_inv_1
xout1      out1     ph1      win     vdd vss  sg13g2_and2_1
xout2      out2     ph2      win     vdd vss  sg13g2_and2_1

* ---- comparator input phases, break before make --------------------------------
* ref holds the input capacitors on the thresholds through reset and the
* window, sense puts them on the plates once strobe has ended the window.
xref       ref      stb_i    sensed  vdd vss  sg13g2_nor2_1
xsense     sense    stb_b    refd    vdd vss  sg13g2_nor2_1
xrefx      refx     ref      vdd vss  sg13g2_inv_1
xrefd      refd     refx     vdd vss  sg13g2_inv_1
xsensex    sensex   sense    vdd vss  sg13g2_inv_1
xsensed    sensed   sensex   vdd vss  sg13g2_inv_1

* ======================================================================
* Local bias
* ======================================================================

* One N unit of the filter's on nbias feeds the master's own P line, so the
* shared lines carry one gate each and power-down never touches them.
xlb_n      lbn      nbias    vss   vss  sg13_lv_nmos w=10u  l=15u
xlb_sw     pm       en_i     lbn   vss  sg13_lv_nmos w=2u   l=0.5u
xlb_p      pm       pm       vdd   vdd  sg13_lv_pmos w=4u   l=2u
xlb_off    pm       en_i     vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

* N line for the comparator, from one P copy
xln_p      nm       pm       vdd   vdd  sg13_lv_pmos w=4u   l=2u
xln_n      nm       nm       vss   vss  sg13_lv_nmos w=2u   l=2u
xln_off    nm       en_b     vss   vss  sg13_lv_nmos w=1u   l=0.13u

* ======================================================================
* Replica
* ======================================================================

* ---- power-down --------------------------------------------------------------
* The replica keeps vdd on its wells and its gates on nbias and pbias, so
* turning it on moves no well or gate of the shared lines. It is turned off
* by its inputs and by its own NMOS cascode gate. A header on its supply
* swung 1.4 nm2 of folding-source gate between accumulation and inversion,
* which kicked pbias by 50 mV and the filter's tails by 50 %.
xrep       vdd vss rinp rinn routp routn cmfbr nbias pbias pcr ncas trimb0 trimb1 trimb2
+          trimb3 trimb4 trimb5 trimb6 lavbiq_gm
xpcr_on    pcr      en_b     pcas  vdd  sg13_lv_pmos w=2u   l=0.5u
xpcr_off   pcr      en_i     vdd   vdd  sg13_lv_pmos w=1u   l=0.5u
xrin_offp  rinp     en_b     vss   vss  sg13_lv_nmos w=1u   l=0.5u
xrin_offn  rinn     en_b     vss   vss  sg13_lv_nmos w=1u   l=0.5u

* ---- input chopping ------------------------------------------------------------
xin1p      rinp     ph1      inrefp  vss  sg13_lv_nmos w=4u   l=0.5u
xin1n      rinn     ph1      inrefn  vss  sg13_lv_nmos w=4u   l=0.5u
xin2p      rinp     ph2      inrefn  vss  sg13_lv_nmos w=4u   l=0.5u
xin2n      rinn     ph2      inrefp  vss  sg13_lv_nmos w=4u   l=0.5u

* ---- output chopping -----------------------------------------------------------
* The replica is a current source, so these carry no settling and are small.
xout1p     routp    out1     platep  vss  sg13_lv_nmos w=1u   l=0.5u
xout1n     routn    out1     platen  vss  sg13_lv_nmos w=1u   l=0.5u
xout2p     routp    out2     platen  vss  sg13_lv_nmos w=1u   l=0.5u
xout2n     routn    out2     platep  vss  sg13_lv_nmos w=1u   l=0.5u

* Outside the window the outputs are shorted, so the replica stays in its
* linear range and its common mode can be settled.
xoshort    routp    short    routn   vss  sg13_lv_nmos w=2u   l=0.5u

* ---- common-mode loop outside the window ----------------------------------------
* The filter's own amplifier senses the shorted outputs and drives cmfbr
* whenever the window is closed. With the loop open during strobe the
* outputs ran to the rail in 250 ns and took most of the next reset to
* return. Its sensing resistors would leak the integrated charge, so they
* are switched off the outputs during the window. Its reference is mid, not
* vcm, so that its start does not kick the filter's vcm, and it is turned
* off by its inputs, which keeps its wells on vdd.
xsensp     routp    short    ampp    vss  sg13_lv_nmos w=1u   l=0.5u
xsensn     routn    short    ampn    vss  sg13_lv_nmos w=1u   l=0.5u
xamp_offp  ampp     en_b     vss   vss  sg13_lv_nmos w=1u   l=0.5u
xamp_offn  ampn     en_b     vss   vss  sg13_lv_nmos w=1u   l=0.5u
xcmfb      vdd vss ampp ampn mid ampo nbias pcas lavbiq_cmfb
xholdn     ampo     short    cmfbr   vss  sg13_lv_nmos w=0.5u l=0.5u
xholdp     ampo     short_b  cmfbr   vdd  sg13_lv_pmos w=0.5u l=0.5u
xhold_off  cmfbr    en_i     vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

* ======================================================================
* Integrating array
* ======================================================================

* ---- main array, filter units --------------------------------------------------
* Two antiparallel halves of the filter's 16 um unit, so each plate carries
* one bottom plate.
xcrepa1   platep   platen   cap_cmim w=16u l=15.45u
xcrepa2   platep   platen   cap_cmim w=16u l=15.45u
xcrepa3   platep   platen   cap_cmim w=16u l=15.45u
xcrepa4   platep   platen   cap_cmim w=16u l=15.45u
xcrepa5   platep   platen   cap_cmim w=16u l=15.45u
xcrepa6   platep   platen   cap_cmim w=16u l=15.45u
xcrepa7   platep   platen   cap_cmim w=16u l=15.45u
xcrepa8   platep   platen   cap_cmim w=16u l=15.45u
xcrepa9   platep   platen   cap_cmim w=16u l=15.45u
xcrepa10  platep   platen   cap_cmim w=16u l=15.45u
xcrepa11  platep   platen   cap_cmim w=16u l=15.45u
xcrepa12  platep   platen   cap_cmim w=16u l=15.45u
xcrepa13  platep   platen   cap_cmim w=16u l=15.45u
xcrepa14  platep   platen   cap_cmim w=16u l=15.45u
xcrepa15  platep   platen   cap_cmim w=16u l=15.45u
xcrepa16  platep   platen   cap_cmim w=16u l=15.45u
xcrepa17  platep   platen   cap_cmim w=16u l=15.45u
xcrepa18  platep   platen   cap_cmim w=16u l=15.45u
xcrepa19  platep   platen   cap_cmim w=16u l=15.45u
xcrepa20  platep   platen   cap_cmim w=16u l=15.45u
xcrepb1   platen   platep   cap_cmim w=16u l=15.45u
xcrepb2   platen   platep   cap_cmim w=16u l=15.45u
xcrepb3   platen   platep   cap_cmim w=16u l=15.45u
xcrepb4   platen   platep   cap_cmim w=16u l=15.45u
xcrepb5   platen   platep   cap_cmim w=16u l=15.45u
xcrepb6   platen   platep   cap_cmim w=16u l=15.45u
xcrepb7   platen   platep   cap_cmim w=16u l=15.45u
xcrepb8   platen   platep   cap_cmim w=16u l=15.45u
xcrepb9   platen   platep   cap_cmim w=16u l=15.45u
xcrepb10  platen   platep   cap_cmim w=16u l=15.45u
xcrepb11  platen   platep   cap_cmim w=16u l=15.45u
xcrepb12  platen   platep   cap_cmim w=16u l=15.45u
xcrepb13  platen   platep   cap_cmim w=16u l=15.45u
xcrepb14  platen   platep   cap_cmim w=16u l=15.45u
xcrepb15  platen   platep   cap_cmim w=16u l=15.45u
xcrepb16  platen   platep   cap_cmim w=16u l=15.45u
xcrepb17  platen   platep   cap_cmim w=16u l=15.45u
xcrepb18  platen   platep   cap_cmim w=16u l=15.45u
xcrepb19  platen   platep   cap_cmim w=16u l=15.45u
xcrepb20  platen   platep   cap_cmim w=16u l=15.45u

* ---- common-mode sensing -------------------------------------------------------
* In the window cmfbr floats on these, so a drift of the plates' common mode
* moves the replica's CMFB gate against it. Their series sum is part of C_rep.
xcsp1      platep   cmfbr    cap_cmim w=16u l=15.45u
xcsp2      platep   cmfbr    cap_cmim w=16u l=15.45u
xcsn1      platen   cmfbr    cap_cmim w=16u l=15.45u
xcsn2      platen   cmfbr    cap_cmim w=16u l=15.45u

* ---- reset ---------------------------------------------------------------------
* The plates are held at mid through the start-up wait too. Left floating
* there, they sank toward vss and pulled mid, and with it V_in, 160 mV low
* at the first reset.
xrs_short  platep   prst     platen  vss  sg13_lv_nmos w=8u   l=0.5u
xrs_p      platep   prst     mid     vss  sg13_lv_nmos w=2u   l=0.5u
xrs_n      platen   prst     mid     vss  sg13_lv_nmos w=2u   l=0.5u

* ======================================================================
* Reference string
* ======================================================================

* Four P copies through the string into a diode that stands for the vcm
* replica of the bias, so mid sits near vcm. V_th is thp - thn and V_in is
* inrefp - inrefn. The guard strips set k = V_th / V_in = 3.277, which puts
* the threshold half a code step above the Gm of a 200.0 kHz filter at tt.
* The drawn filter's wiring lowers its cutoff by 4.2 % at a given code
* (192.4 against 200.8 kHz at code 64), and the replica and its array are
* schematic, so k is 4.4 % above the 3.139 that centres the schematic filter.
xst_p      thp      pm       vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=4
xst_g1     thp      inrefp   vss        rppd         w=2u   l=70.94u
xst_i1     inrefp   mid      vss        rppd         w=2u   l=31u
xst_i2     mid      inrefn   vss        rppd         w=2u   l=31u
xst_g2     inrefn   thn      vss        rppd         w=2u   l=70.94u
xst_a      thn      thn      asrc  vss  sg13_lv_nmos w=24u  l=3u   ng=4
xst_r      asrc     vss      vss        rppd         w=2u   l=246u

* ---- reset level of the comparator ----------------------------------------------
* One P copy into a quarter-current copy of the string's lower half, so rest
* sits near mid. The stages' inputs are reset here and not on mid, because
* their reset kicked mid by up to 70 mV, and V_in with it.
xrf_p      rest     pm       vdd   vdd  sg13_lv_pmos w=4u   l=2u
xrf_r1     rest     rf1      vss        rppd         w=0.5u l=97.62u
xrf_a      rf1      rf1      rf2   vss  sg13_lv_nmos w=6u   l=3u
xrf_r2     rf2      vss      vss        rppd         w=0.5u l=246u
xrf_c1     rest     vss      cap_cmim w=16u l=15.45u
xrf_c2     rest     vss      cap_cmim w=16u l=15.45u
xrf_c3     rest     vss      cap_cmim w=16u l=15.45u
xrf_c4     rest     vss      cap_cmim w=16u l=15.45u
xrf_c5     rest     vss      cap_cmim w=16u l=15.45u
xrf_c6     rest     vss      cap_cmim w=16u l=15.45u
xrf_c7     rest     vss      cap_cmim w=16u l=15.45u
xrf_c8     rest     vss      cap_cmim w=16u l=15.45u

* ======================================================================
* Comparator
* ======================================================================

* ---- input capacitors ----------------------------------------------------------
xc1_rp     c1p      ref      thp     vss  sg13_lv_nmos w=2u   l=0.5u
xc1_rn     c1n      ref      thn     vss  sg13_lv_nmos w=2u   l=0.5u
xc1_sp     c1p      sense    platep  vss  sg13_lv_nmos w=2u   l=0.5u
xc1_sn     c1n      sense    platen  vss  sg13_lv_nmos w=2u   l=0.5u
xcc1p      c1p      g1p      cap_cmim w=25.8u l=25.8u
xcc1n      c1n      g1n      cap_cmim w=25.8u l=25.8u

* ---- first stage ---------------------------------------------------------------
xs1_t      s1       nm       vss   vss  sg13_lv_nmos w=20u  l=2u   ng=10
xs1_p      o1n      g1p      s1    vss  sg13_lv_nmos w=16u  l=1u   ng=4
xs1_n      o1p      g1n      s1    vss  sg13_lv_nmos w=16u  l=1u   ng=4
xs1_dp     o1p      o1p      vdd   vdd  sg13_lv_pmos w=1u   l=2u
xs1_dn     o1n      o1n      vdd   vdd  sg13_lv_pmos w=1u   l=2u
xs1_sp     o1p      pm       vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=4
xs1_sn     o1n      pm       vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=4
xs1_cp     g1p      grst     rest    vss  sg13_lv_nmos w=1u   l=0.5u
xs1_cn     g1n      grst     rest    vss  sg13_lv_nmos w=1u   l=0.5u
xcc2p      o1p      g2p      cap_cmim w=13u l=13u
xcc2n      o1n      g2n      cap_cmim w=13u l=13u

* ---- second stage --------------------------------------------------------------
xs2_t      s2       nm       vss   vss  sg13_lv_nmos w=20u  l=2u   ng=10
xs2_p      o2n      g2p      s2    vss  sg13_lv_nmos w=16u  l=1u   ng=4
xs2_n      o2p      g2n      s2    vss  sg13_lv_nmos w=16u  l=1u   ng=4
xs2_dp     o2p      o2p      vdd   vdd  sg13_lv_pmos w=1u   l=2u
xs2_dn     o2n      o2n      vdd   vdd  sg13_lv_pmos w=1u   l=2u
xs2_sp     o2p      pm       vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=4
xs2_sn     o2n      pm       vdd   vdd  sg13_lv_pmos w=16u  l=2u   ng=4
xs2_cp     g2p      grst     rest    vss  sg13_lv_nmos w=1u   l=0.5u
xs2_cn     g2n      grst     rest    vss  sg13_lv_nmos w=1u   l=0.5u
xcc3p      o2p      g3p      cap_cmim w=13u l=13u
xcc3n      o2n      g3n      cap_cmim w=13u l=13u
xs3_cp     g3p      grst     rest    vss  sg13_lv_nmos w=1u   l=0.5u
xs3_cn     g3n      grst     rest    vss  sg13_lv_nmos w=1u   l=0.5u

* ---- latch clock ---------------------------------------------------------------
* The latch fires about 100 ns after strobe, once both stages have settled
* on the frozen plates.
xdl_r      stb_i    dl       vss        rppd         w=0.5u l=385u
xdl_c      vss      dl       vss   vss  sg13_lv_nmos w=8u   l=8u
xdl_dis    dl       stb_b    vss   vss  sg13_lv_nmos w=1u   l=0.13u
xdl_b      clkb     dl       vdd vss  sg13g2_inv_1
xdl_i      clk      clkb     vdd vss  sg13g2_inv_2

* ---- latch ---------------------------------------------------------------------
* The output on the side of the higher input falls.
xsa_t      tail     clk      vss   vss  sg13_lv_nmos w=4u   l=0.13u
xsa_ip     xp       g3p      tail  vss  sg13_lv_nmos w=4u   l=0.5u
xsa_in     xn       g3n      tail  vss  sg13_lv_nmos w=4u   l=0.5u
xsa_np     lowp     lown     xp    vss  sg13_lv_nmos w=2u   l=0.13u
xsa_nn     lown     lowp     xn    vss  sg13_lv_nmos w=2u   l=0.13u
xsa_pp     lowp     lown     vdd   vdd  sg13_lv_pmos w=2u   l=0.13u
xsa_pn     lown     lowp     vdd   vdd  sg13_lv_pmos w=2u   l=0.13u
xsa_rp     lowp     clk      vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xsa_rn     lown     clk      vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xsa_rxp    xp       clk      vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xsa_rxn    xn       clk      vdd   vdd  sg13_lv_pmos w=1u   l=0.13u

* ---- decision hold and output --------------------------------------------------
xsr_q      q        lowp     qb      vdd vss  sg13g2_nand2_1
xsr_qb     qb       lown     q       en_i  vdd vss  sg13g2_nand3_1
xcmp       cmp      q        en_i    vdd vss  sg13g2_and2_1

* ======================================================================
* Bias ready
* ======================================================================

* A weak P copy charges the timer from en. It runs only on the bias's own
* current, so a bias that is still starting holds ready low for longer.
xrd_i      tm       pm       vdd   vdd  sg13_lv_pmos w=0.5u l=60u
xrd_c      tm       vss      cap_cmim w=18.3u l=18.3u
xrd_dis    tm       en_b     vss   vss  sg13_lv_nmos w=1u   l=0.13u
xrd_n      rd       tm       vss   vss  sg13_lv_nmos w=1u   l=2u
xrd_fb     rd       ready    vss   vss  sg13_lv_nmos w=1u   l=2u
xrd_up     rd       pm       vdd   vdd  sg13_lv_pmos w=1u   l=10u
xrd_off    rd       en_i     vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
xrd_o      ready    rd       vdd vss  sg13g2_inv_1

.ends lavbiq_tune_master
