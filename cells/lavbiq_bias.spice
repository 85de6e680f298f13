* ----------------------------------------------------------------------
* lavbiq_bias.spice  Constant-gm bias, start-up, cascode and vcm lines
* ----------------------------------------------------------------------

.subckt lavbiq_bias vdd vss nbias pbias pcas ncas vcm

* ---------------------------------------------------------------------------
* Constant-gm core
* ---------------------------------------------------------------------------
* xgm1 runs at the input pair's current density and finger width (6 um
* fingers at 1.2 uA each), so the pair's MOS term is tied to Rb. The
* partner is made of the same fingers, because a wide finger has a lower
* threshold in this kit. Both sides are cascoded from the core itself, which
* holds the partner's drain at xgm1's and keeps gm Rb off the supply. A
* cascode gated by vcm did the same, but with the start-up also watching vcm
* the DC operating point failed to converge at slow_cold.
xgm1     ng  ng  vss vss  sg13_lv_nmos w=12u  l=3u ng=2      $ two of the pair's six fingers
xgm1_c   nc  nc  ng  vss  sg13_lv_nmos w=12u  l=3u ng=2
xgm2     d2  ng  rb  vss  sg13_lv_nmos w=96u  l=3u ng=16     $ K = 8
xgm2_c   pg  nc  d2  vss  sg13_lv_nmos w=12u  l=3u ng=2
xrb      rb  vss vss      rppd         w=2u   l=228u         $ tuned for 2.4 uA at tt 27 C
xmir1    nc  pg  vdd vdd  sg13_lv_pmos w=28u  l=5u ng=2      $ two P units
xmir2    pg  pg  vdd vdd  sg13_lv_pmos w=28u  l=5u ng=2

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------
* run is pulled high by one P unit of the core mirror against a weak pull-down,
* so it is at 0 V while the core is off and near vdd once it runs. The pull-up
* chain watches run, which cuts its static current to leakage after start.
* It watched vcm before, which left 1.5 % of the core current in the leg at
* fast, where vcm is 0.45 V.
xsu_run  run pg  vdd vdd  sg13_lv_pmos w=14u  l=5u           $ one P unit
xsu_rdn  run vdd vss vss  sg13_lv_nmos w=0.3u l=120u         $ weaker than the P unit
xsu_up1  su1 run vdd vdd  sg13_lv_pmos w=0.3u l=50u
xsu_up2  su2 run su1 vdd  sg13_lv_pmos w=0.3u l=50u
xsu_up3  su3 run su2 vdd  sg13_lv_pmos w=0.3u l=50u
xsu_up4  su  run su3 vdd  sg13_lv_pmos w=0.3u l=50u
xsu_dn   su  ng  vss vss  sg13_lv_nmos w=2u   l=1u           $ overpowers pull-up once ng is up
xsu_kick pg  su  vss vss  sg13_lv_nmos w=1u   l=1u           $ pulls mirror gate low while su is high
xcsu     su  vdd          cap_cmim     w=5u   l=5u           $ lifts su with a fast supply ramp

* ---------------------------------------------------------------------------
* nbias
* ---------------------------------------------------------------------------
* Five P units into one tail of the transconductor, diode connected. The
* N unit is 10u/15u at 1.2 uA and the P unit 14u/5u at 1.2 uA.
xnb_p    nbias  pg     vdd  vdd  sg13_lv_pmos w=70u  l=5u ng=5
xnb_n    nbias  nbias  vss  vss  sg13_lv_nmos w=50u  l=15u ng=5

* ---------------------------------------------------------------------------
* pbias, folding source reference
* ---------------------------------------------------------------------------
* A copy of one output column. One N unit sits at a tail's drain voltage
* under a pair device on vcm, one at a sink's under a cascode on ncas, and
* the P units see the folding sources' Vds under a cascode on pcas. With a
* plain N unit the P units ran 1 % short and the CMFB loops held every node
* up to 9 mV below vcm.
xpb_t    pbt    nbias  vss  vss  sg13_lv_nmos w=10u   l=15u
xpb_tc   pbias  vcm    pbt  vss  sg13_lv_nmos w=6u   l=3u
xpb_s    pbs    nbias  vss  vss  sg13_lv_nmos w=10u   l=15u
xpb_sc   pbias  ncas   pbs  vss  sg13_lv_nmos w=15u  l=3u
xpb_pc   pbias  pcas   pbf  vdd  sg13_lv_pmos w=10u  l=1u
xpb_p    pbf    pbias  vdd  vdd  sg13_lv_pmos w=28u  l=5u ng=2

* ---------------------------------------------------------------------------
* Cascode gates
* ---------------------------------------------------------------------------
* pcas is a folding source replica, diode connected, less an rppd drop that
* leaves the folding sources their Vdsat and a margin at every corner. The
* ncas diode has the length of the cascode it biases, so thresholds cancel.
xpc_n    pcas   nbias  vss  vss  sg13_lv_nmos w=20u  l=15u ng=2
xpc_r    pca    pcas   vss       rppd         w=1u   l=280u
xpc_p    pca    pca    vdd  vdd  sg13_lv_pmos w=28u  l=5u ng=2
xnc_p    ncas   pg     vdd  vdd  sg13_lv_pmos w=28u  l=5u ng=2
xnc_n    ncas   ncas   vss  vss  sg13_lv_nmos w=1.15u l=3u

* ---------------------------------------------------------------------------
* vcm replica
* ---------------------------------------------------------------------------
* A pair device at the pair's current density over an rppd resistor. The
* resistor sets the tails' drain voltage, which follows the bias current
* and so rises with temperature together with the tails' Vdsat.
xvcm_p   vcm    pg     vdd    vdd  sg13_lv_pmos w=28u  l=5u ng=2
xvcm_pr  vcm    vcm    tdrain vss  sg13_lv_nmos w=12u  l=3u ng=2
xvcm_r   tdrain vss    vss         rppd         w=1u   l=395u
xcvcm    vcm    vss                cap_cmim     w=26u  l=26u      $ 1 pF decoupling

.ends lavbiq_bias
